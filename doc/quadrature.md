# Quadrature output

The quadrature output gives interleaved channels two 2.56 GHz clocks a quarter period apart. Both come from
the CML divide-by-two (naplo_div2cml). I (outip, outin) is the slave latch's output, which also clocks the
feedback divider's converter, and Q (outqp, outqn) is the master latch's output, so clk_q leads clk_i by
90 degrees. Each phase passes through its own naplo_gate, clocked by that phase and enabled by out_en_q,
into its own naplo_obuf. The path is written into `naplo_pll` after the main output path.

| port | direction | meaning |
|---|---|---|
| clk_ip, clk_in | out | I output, CML, 2.56 GHz, for 100 fF per side and 200 um of wire |
| clk_qp, clk_qn | out | Q output, 90 degrees ahead of I, same load |
| out_en_q | in | gate enable of both phases from the logic: out_en one clk80 cycle later while CTRL bit 5 (quad_en_req) is set, cleared at once by loss of reference |

The ports follow pe_clr at the end of naplo_pll's port list. Both gates take out_en_q at once, and each
output starts and stops on its own clock. The two gates decide on instants a quarter period apart, so an
enable edge that falls between them starts Q one cycle away from I. The quad bench counts such starts
(misaligned_starts), and a channel that needs I and Q to start in the same cycle must not rely on it.

## Load balance

The I side also drives naplo_div2tspc. Q carries a second naplo_div2tspc, running, with its output on 6 fF
of wire and nothing else. Both divider outputs therefore see one converter, one gate, 4 fF of wire to the
converter and 8 fF (about 80 um of shielded wire) to the gate. A load on either latch's output moves both
latches' timing, so the balance was chosen from the error at the outputs. The runs are copies of the quad
bench's first main run at tt (band 11, vctrl at vdd/2, one enable edge) with only the Q load changed, on
naplo_gate and naplo_div2cml as committed in beb3d41.

| load on Q | I/Q error at the outputs (degrees) |
|---|---|
| gate alone | 1.42 |
| converter copy held in power-down | 2.58 |
| cap_cmim 3 um square | 4.99 |
| cap_cmim 4 um square | 6.68 |
| running converter copy | 0.49 |

With the three-latch naplo_gate the same comparison gives 1.48 degrees for the gate alone and 0.53 degrees
with the running copy. The running copy draws 0.33 mA at tt (0.40 mW). At tt the quadrature path adds about
16 ps to the divider's delay from the tank to its outputs and brings its differential swing from 1.19 V (I)
and 1.34 V (Q) peak to peak to 1.06 V on both, against naplo_pll without the path (same copies of the main
run). The feedback divider's delay grows by the same amount.

## Bias and power-down

Every output of naplo_bias feeds one block, so the quadrature path has a naplo_bias of its own for each
phase. Its ib_gate output feeds the phase's gate and its ib_obuf output the phase's buffer, and its other
outputs are unused. Its pd_bias is pd, so with pd high the biases, gates, buffers and converter copy are off.
The path then still draws 21 to 26 uA, all of it in the clock bias dividers of the two naplo_gate instances,
which pd does not switch (`doc/failures/naplo_quad-power-down-current.md`). After pd falls the biases reach
their current within 30 to 43 ns, well before out_en_q can rise, because out_en_q follows lock.

With out_en_q low the gates and buffers stay biased and draw what they draw when enabled. At tt that is
3.66 mA in each three-latch gate, 3.12 mA in each buffer, 0.29 mA in each bias and 0.33 mA in the converter
copy, or 17.4 mW in all (quad bench, power_disabled_mw, and a copy of its main run with a supply for each
block).

## Bench

`benches/quad.py` (bench `quad` of `signoff/naplo.toml`, a command bench at every corner) runs three
simulations.

| run | contents |
|---|---|
| codes | the oscillator (naplo_vco_core, the coil, the tank netlist that signoff supplies) with the tuning line on naplo_lpf held at vdd/2 through 670 Mohm as the pump on hold, the band bits through 200 ohm stepped over codes 0, 8, 16, 24 and 31, loaded as in naplo_pll by the feedback divider (naplo_div2cml, naplo_div2tspc, naplo_div8) and the main gate and buffer with its output load. The quadrature path is left out here, because it reaches the tank only through the divider's coupling capacitors. The band kept is the highest code whose frequency, interpolated between the swept codes, is at or above 5.12 GHz, as the logic's search keeps it |
| quadrature | the same circuit at that band from the tank's measured mean level, div_rst released at 2 ns and out_en enabled. out_en_q rises through 200 ohm with a 50 ps edge at 10 ns, once the tank's swing agrees within 3% over two 2 ns reads, and falls 22.5 periods of 2.56 GHz later. The 16 periods before it falls are measured. Five shorter pulses of out_en_q follow (4.5 periods high, 4.7 low), with their rising edges, and their falling edges, stepped by a sixth of a period. Trap, 50 steps a 5.12 GHz cycle |
| wake | the quadrature path behind the divider, pd high for 20 ns and then released, 400 ns in all. The divider and its converter stay powered down, because with their clock stopped the divider's latches start to run by themselves |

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
of out_en_q or still moves 4 periods after it falls, or when the biases' current does not settle. The
crossing, duty, pulse and start-up code is tested in `tests/test_quad.py` on the waveforms in
`tests/cases/quad_*`.

## Results

From `signoff sim signoff/naplo.toml quad --corner CORNER`, every block as its schematic (naplo_gate with
three latches) with the tank as its merged extraction.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band code, frequency | 11, 5.145 GHz | 6, 5.144 GHz | 16, 5.128 GHz |
| iq_error_deg (ps) | 0.528 (0.570) | 0.122 (0.131) | 0.380 (0.411) |
| iq_error_divider_deg | -1.247 | -0.613 | -0.536 |
| duty_min_pct, duty_max_pct | 50.12, 50.36 | 51.71, 51.74 | 50.06, 50.22 |
| first_pulse_pct | 49.63 | 48.24 | 49.77 |
| last_pulse_pct | 49.50 | 48.15 | 49.64 |
| misaligned_starts (of 6) | 1 | 2 | 1 |
| swing_v | 0.796 | 0.555 | 0.768 |
| power_mw (out_en_q low) | 17.19 (17.37) | 15.87 (16.23) | 18.41 (18.59) |
| power_down_ua | 21.3 | 26.9 | 24.3 |
| bias_start_ns | 34.0 | 42.8 | 26.8 |
| cpu_s | 214 | 229 | 223 |

The proposed rows are an I/Q error of at most 2 degrees, a duty cycle within 45 to 55% and a first pulse of
at least 40%.

## What the bench does not cover

The enable's edges land at six phases a sixth of a period apart, which finds a runt window of some tens of
picoseconds (`doc/failures/naplo_quad-gate-runts-at-2g56.md`) but not a narrower one. The gate's worst case,
an enable edge on its first latch's decision instant, is bisected by the gate bench at 5.12 GHz only. The
bench does not sweep mismatch, and the I/Q error is that of a noiseless transient, with no random jitter in
it.
