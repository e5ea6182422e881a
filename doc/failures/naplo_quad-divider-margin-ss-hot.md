# naplo_quad: the path in naplo_pll at half current stops the divide-by-two at ss_hot

RV-12 asks for the quadrature path in naplo_pll with a power-down of its own, its gates and buffers biased
for 2.56 GHz at about half the current of the 5.12 GHz path, and the power row at tt keeping 25% of margin
with the path enabled (about 8 mW for the path). Three attempts failed, all in development runs of the quad
bench on uncommitted trees (2026-12-22, transistors, tank extracted):

| attempt | path | power at tt | I/Q error tt / ss_hot / ff_cold (degrees) |
|---|---|---|---|
| 1 | naplo_gate and naplo_obuf copies at half the tail currents and twice the load resistance, straight on the divider's I and Q with a converter copy on Q, pd_q on every block and on two new branches of naplo_bias | 7.72 mW | 5.83 / divider stopped / not run |
| 2 | attempt 1 with a 15 fF cap_cmim on each side of I | not read | 2.30 / not run / not run |
| 3 | attempt 1 behind naplo_qbuf at 1.4 mA (I and Q buffers at 300 uA, the flip-flops' buffer and its twin on I at 400 uA), all on pd_q, the main gate's flip-flop left on the divider as in naplo_pll | 8.81 mW | 4.96 / divider stopped / 6.18 |

Cause: the divide-by-two has little load margin at ss_hot, where the tank swings 0.63 V differential peak.
In copies of the ss_hot deck of attempt 3 (plain ngspice, 20 ns, the bench's header), the divider's outputs
swung 0.446 V (I) and 0.390 V (Q) differential peak without the path, 0.305 V and 0.241 V with the path
present but powered down (pd_q high), and 0.06 V, the tank's feedthrough, with the path running. The same
deck without the path also shows the main path's own imbalance: Q crosses 9.9 degrees late at the divider,
because Q carries the main gate's flip-flop and 12 fF of wire and I the feedback converter and 4 fF. The
landed quad bench balances this only because, in its quadrature configuration, the main gate's flip-flop
hangs on naplo_qbuf's 1 mA buffer of Q with a twin on I, so the divider sees matched pairs; that buffer must
then run whenever the main path does, and naplo_qbuf draws 3 mA.

With the divider's two tails at m=45 and m=54 instead of 36 (25% and 50% more current, nothing else
changed), the same deck with attempt 3's path running divided again at ss_hot, but with only 0.178/0.139 V
and 0.224/0.174 V of swing on I/Q, and Q 1.7 and 1.6 degrees late at the divider (plain ngspice copies, 20 ns,
development runs). The running path costs the divider about half its swing even then.

Fix: not found. The path stays on its own bench behind the landed naplo_qbuf (signoff/pending,
quadrature_in_top and quadrature_power_down). Either the divide-by-two gets drive margin at ss_hot, or the
main gate's flip-flop moves onto a buffer in naplo_pll and the gate bench rechecks the output pulse rows at
every corner with it; both change the main path and come before the quadrature path goes into naplo_pll.
The logic's pd_q, which this work added, stays.
