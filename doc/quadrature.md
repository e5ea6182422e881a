# Quadrature output

The quadrature output gives interleaved channels two 2.56 GHz clocks a quarter period apart. Both come from
the CML divide-by-two (naplo_div2cml). I (outip, outin) is the slave latch's output, which also clocks the
feedback divider's converter, and Q (outqp, outqn) is the master latch's output, so Q leads I by 90 degrees.
One naplo_sync takes out_en_q, and its synchronised enable drives two naplo_gate instances, one clocked by
each phase, into their own naplo_obuf. The path runs on the quad bench behind the oscillator. It is not in
`naplo_pll` yet (signoff/pending, quadrature_in_top).

| port | direction | meaning |
|---|---|---|
| clk_ip, clk_in | out | I output, CML, 2.56 GHz, for 100 fF per side and 200 um of wire |
| clk_qp, clk_qn | out | Q output, 90 degrees ahead of I, same load |
| out_en_q | in | gate enable of both phases from the logic: out_en one clk80 cycle later while CTRL bit 5 (quad_en_req) is set, cleared at once by loss of reference |

## Enable

The synchroniser is the main output's (naplo_sync, on the divider's 1.28 GHz and 2.56 GHz clocks), so its
output reaches both gates at the same fixed time after Q's rise. Each gate's CML flip-flop is clocked by Q, as
the main gate's is, so both masters close on the same edge and take the same decision. Each gate's clock input
takes its phase inverted (I on clkn, Q on clkn), so the gating latches decide on I's and Q's falls, and Q's first
pulse comes a quarter period ahead of I's. The outputs are therefore the divider's phases inverted, and Q still
leads I by 90 degrees. The quad bench counts the enables after which Q does not start within half a period
ahead of I (misaligned_starts).

## Buffers and load balance

The divide-by-two is also the feedback divider, and its outputs stop dividing at ss_hot under the path's load
if the gates and their flip-flops hang on them (`doc/failures/naplo_quad-divider-load-ss-hot.md`). naplo_qbuf
therefore buffers I and Q for the path. A 500 uA buffer of each phase drives that phase's gate clock, so the
two gates see equal sources, and a 1 mA buffer of Q drives the flip-flops of both quadrature gates and of the
main gate. Its twin on I, whose output is only loaded by its own capacitors, gives I the same input load. Q
carries a running copy of naplo_div2tspc, its output on 6 fF of wire, for the converter that I drives. The
divider then sees on each phase one converter and two 4 um and 6 um input pairs. The buffers draw 3 mA and the
copy 0.33 mA at tt.

The balance was chosen from the error at the outputs, in copies of the quad bench on the netlists of the tree
with only the loads changed (development runs).

| loads | I/Q error at the outputs, tt / ss_hot / ff_cold (degrees) |
|---|---|
| gates and flip-flops on the divider, converter copy on Q, 20 fF of wire on I | 0.43 / divider stopped / 3.62 |
| a buffer for the flip-flops only, gates' clocks on the divider, no copy | 7.30 / divider stopped / 8.83 |
| three buffers (I, Q, flip-flops), no copy | 10.93 / 5.48 / 10.69 |
| three buffers, converter copy on Q, main flip-flop on the buffer | 4.34 / 1.51 / 4.13 |
| four buffers with the flip-flops' twin on I, converter copy on Q, as built | 1.31 / 0.17 / 1.09 |

## Bias and power-down

Every output of naplo_bias feeds one block, so the quadrature path has a naplo_bias of its own for each
phase. Its ib_gate output feeds the phase's gate and its ib_obuf output the phase's buffer, and its other
outputs are unused. Its pd_bias is pd, so with pd high the biases, gates, buffers and converter copy are off.
The path then draws 0.85 uA at tt, 10.3 uA at ss_hot and 0.11 uA at ff_cold (quad bench, CI run on 663e558, not itemized by block). It drew 21 to 29 uA until naplo_gate's clock bias divider got a switch on pd (`doc/failures/naplo_quad-power-down-current.md`). After pd falls the biases reach
their current within 25 to 45 ns, well before out_en_q can rise, because out_en_q follows lock.

With out_en_q low the gates and buffers stay biased and draw what they draw when enabled. The whole path,
with naplo_qbuf's 3 mA, draws 19.1 mW at tt (power_mw below), 19.3 mW with out_en_q low.

## Toward naplo_pll (RV-12)

The design review asks for the path in naplo_pll with a power-down of its own and about half the current,
so that the power row at tt keeps 25% of margin with the path enabled. The logic's side is built: it drives
pd_q, high with pd and whenever quad_en_req is clear, and out_en_q rises only once pd_q has been low for
4 clk80 cycles and falls a clk80 cycle before pd_q rises (`doc/logic.md`, the logic bench's quad case). The
path does not take pd_q yet, because naplo_qbuf carries the main gate's flip-flop in the quadrature
configuration and must run whenever the main path does.

Three attempts to put the path in naplo_pll at about 8 mW failed on the divide-by-two at ss_hot, which stops
dividing under the path's load, and on the I/Q balance once the main gate's flip-flop is left on the divider
(`doc/failures/naplo_quad-divider-margin-ss-hot.md`, development runs of the quad bench on uncommitted
trees). The best figures were 7.72 mW with 5.83 degrees at tt and the divider stopped at ss_hot (gates and
buffers at half current straight on the divider), and 8.81 mW with 4.96 degrees at tt, 6.18 at ff_cold and
the divider stopped at ss_hot (naplo_qbuf at 1.4 mA in front of them). The path stays on its bench, as
landed, until the divide-by-two has drive margin at ss_hot or the main gate's flip-flop is moved onto a
buffer in naplo_pll (signoff/pending, quadrature_in_top and quadrature_power_down).

## Bench

`benches/quad.py` (bench `quad` of `signoff/naplo.toml`, a command bench at every corner) runs three
simulations.

| run | contents |
|---|---|
| codes | the oscillator (naplo_vco_core, the coil, the tank netlist that signoff supplies) with the tuning line on naplo_lpf held at vdd/2 through 670 Mohm as the pump on hold, the band bits through 200 ohm stepped over codes 0, 8, 16, 24 and 31, loaded as in naplo_pll by the feedback divider (naplo_div2cml, naplo_div2tspc, naplo_div8) and the main gate and buffer with its output load. The quadrature path is left out here, because it reaches the tank only through the divider's coupling capacitors. The band kept is the highest code whose frequency, interpolated between the swept codes, is at or above 5.12 GHz, as the logic's search keeps it |
| quadrature | the same circuit at that band from the tank's measured mean level, div_rst released at 2 ns and out_en enabled. out_en_q rises through 200 ohm with a 50 ps edge at 10 ns, once the tank's swing agrees within 3% over two 2 ns reads, and falls 28.5 periods of 2.56 GHz later. The 16 periods before it falls are measured. Five shorter pulses of out_en_q follow (12.5 periods high, 11.5 low, each longer than the synchroniser's latency), with their rising edges, and their falling edges, stepped by a sixth of a period. Trap, 50 steps a 5.12 GHz cycle |
| wake | the quadrature path behind the divider, pd high for 20 ns and then released, 400 ns in all. The divider and its converter stay powered down, because with their clock stopped the divider's latches start to run by themselves |

The three runs' raw files (codes.raw, quadrature.raw, wake.raw) stay in the bench's run folder for review.
The quadrature path sits on supplies of its own so that its current is read. Every logic input comes
through 200 ohm.

| figure | meaning |
|---|---|
| iq_error_deg, iq_error_ps | largest deviation from -90 degrees of Q's zero crossings against I's (differential), rising against rising and falling against falling, over the measured periods; each I crossing is paired with the Q crossing nearest to a quarter period before it, so an inverted Q reads near 180 degrees |
| iq_error_signed_deg | the same with its sign (positive: Q late) |
| duty_min_pct, duty_max_pct | shortest and longest high time of any measured period of either output, over that period |
| first_pulse_pct | shortest pulse, high or low, of either output that begins while out_en_q is high, up to half a period before it falls, over all six pulses of out_en_q, in percent of I's period; a transition must pass ±20 mV |
| last_pulse_pct | the same for the pulses that begin from half a period before each fall of out_en_q to its next rise |
| misaligned_starts | rises of out_en_q after which Q's first rising crossing does not come within half a period before I's |
| power_mw | mean power of the quadrature path (biases, gates, buffers, converter copy) over whole measured periods |
| power_disabled_mw | the same over the 8 periods before out_en_q rises |
| swing_v | the smaller differential peak-to-peak swing of the two outputs over the measured periods |
| iq_error_divider_deg | the signed I/Q error of the divider's own outputs |
| power_down_ua | current of the quadrature path with pd high |
| bias_start_ns | time from pd's fall until the two biases' supply current first comes within 2% of its final value |
| frequency_ghz, band_code, tank_swing_v | the tank's frequency over the measured periods, the band kept, the tank's differential peak-to-peak swing before the enable |
| cpu_s | CPU seconds of the three runs |

The bench exits non-zero when a run fails or stops early, when out_en_q does not cross where it should,
when the tank has not settled, when an output has fewer whole periods than expected, does not run in a pulse
of out_en_q or still moves 10 periods after it falls, or when the biases' current does not settle. The
crossing, duty, pulse and start-up code is tested in `tests/test_quad.py` on the waveforms in
`tests/cases/quad_*`.

## Results

From the quad bench in the CI run on 663e558, the run that the README's results come from (transistors,
every block as its schematic with the tank as its merged extraction). Noiseless transients.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band code, frequency | 11, 5.144 GHz | 6, 5.142 GHz | 16, 5.127 GHz |
| iq_error_deg (ps) | 1.359 (1.468) | 0.343 (0.370) | 0.843 (0.914) |
| iq_error_divider_deg | 2.133 | 1.023 | 1.330 |
| duty_min_pct, duty_max_pct | 51.01, 51.35 | 51.88, 51.95 | 50.83, 51.08 |
| first_pulse_pct | 48.65 | 48.05 | 48.92 |
| last_pulse_pct | 48.65 | 48.07 | 48.90 |
| misaligned_starts (of 6) | 0 | 0 | 0 |
| swing_v | 0.883 | 0.741 | 0.841 |
| power_mw (out_en_q low) | 19.06 (19.30) | 17.17 (17.53) | 20.50 (20.77) |
| power_down_ua | 0.85 | 10.3 | 0.11 |
| bias_start_ns | 36.1 | 45.1 | 24.5 |

The rows of the project's own are an I/Q error of at most 2 degrees, a duty cycle within 45 to 55% and a first
and last pulse of at least 40%.

## What the bench does not cover

The enable's edges land at six phases a sixth of a period apart. The synchroniser's worst case, an enable
edge on its first flip-flop's decision instant, is bisected by the gate bench on the main output, which shares
the synchroniser's design and clocks. The quad bench does not sweep mismatch, and the I/Q error is that of a
noiseless transient, with no random jitter in it.
