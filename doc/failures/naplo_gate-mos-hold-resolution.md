# naplo_gate: MOS hold pairs resolve too slowly for mismatch and ss_hot

With the npn13G2 hold pairs replaced by sg13_lv_nmos pairs
(naplo_gate-hbt-timestep-band-steps.md), the gate bench gives 46.61% at tt,
41.25% at ss_hot and 48.23% at ff_cold (`signoff sim signoff/naplo.toml gate`
at each corner, schematic, extracted tank). Its 10 mismatch samples at tt
give 22.42% at worst (samples 3, 5 and 7: 24.32, 22.42 and 23.27%) against
the row's 40%, and the same samples at ss_hot give 11.99% at worst (a
development run; the row takes them at tt only).

Every short pulse in the samples comes from an edge at one of the bench's
seeded offsets, not from the bisected instants, which give 46 to 48%. In
sample 5 at tt the first latch's outputs cross only as its track ends, the
middle latch leaves its track 0.07 V from balanced, and the gating latch is
0.06 V from balanced when the output gate opens, so the output gives a 22%
pulse (the bench's offsets deck rerun with the latch nodes saved). The MOS pair's gain over a half period of hold is too small
to finish a decision that the first latch only just takes.

Sizes tried at ss_hot on the same bench (development runs on netlist copies):

| change | shortest pulse at ss_hot |
|---|---|
| 8 um pairs, 300 uA hold, 500 uA track (chosen) | 41.25% |
| 6 um pairs | 39.45% |
| 10 um pairs | 15.41% |
| 12 um pairs | 13.81% |
| 16 um pairs | no result: the gating latch's bracket held no decision |
| 250 uA hold | 40.15% (17.54 and 20.38% in samples 5 and 7 at tt) |
| 400 uA hold, 650 uA track | 30.33% |
| 600 uA track | 17.90% |
| 170 ohm common-mode resistors taken out | 14.50% |
| hold tails steered by the clock (8 um, 300 or 500 uA; 12 um, 500 uA; 6 um, 400 uA) | 20.27, 37.11, 25.10, 26.98% |
| five latches, two more between the middle and the gating latch | 15.06% (34.39% in sample 7 at tt) |

The output bench, whose eight enable edges are placed without bisection,
gives 43.1% at tt, 21.7% at ss_hot, 48.5% at ff_cold and 23.1% at ss_cold
(`signoff sim ... output` at each corner, outside CI, schematic).

The 41.25% at ss_hot is therefore not a margin: small changes move the
shortest pulse by 30 points, and the rows are met only on the edges that
the bench places. The 170 ohm common-mode resistors stay under the pairs
because the figures above were made with them.

Not fixed. output_pulse_mismatch stays in signoff/pending with 22.42%. The
next step is to give the decision far more time than a half period of a
5.12 GHz latch: synchronise the enable in a divided clock of the oscillator,
where CMOS flip-flops have hundreds of picoseconds to settle, and retime it
onto the 5.12 GHz gate at a phase planned away from the gating latch's
decision instant.

The gate bench's oscillator deck of the CI run on 29fa49f, rerun with the
dividers' outputs and the gate's clock saved, gives the phases that such a
synchroniser would hand over at. Counted from the first latch's decision
instant (the gate's clock pair crossing as kp rises), the CML divide-by-two's
outputs cross 109.6, 114.0 and 105.2 ps later at tt, ss_hot and ff_cold, in
a period of 199.5, 205.3 and 194.9 ps, so within 5 ps of half a period at
every corner. The TSPC divide-by-four's rising edge comes 156.8, 55.9 and
85.4 ps later, a spread of half a period. A signal retimed by latches on the
divide-by-two's outputs therefore reaches the gate's first latch far from
its decision instant at every corner, while one launched from the
divide-by-four's edge does not.

A plan that follows from these phases, not built or simulated yet: a CML
divide-by-two inside the gate on its own clock pair, the first latch and the
middle latch clocked by its two outputs so that each holds for a full
5.12 GHz period, a third latch on the same phase as the first so that it
changes only while the middle latch holds, and the present gating latch on
the 5.12 GHz clock behind it. A decision would then have two full periods
(390 ps) of hold before it is sampled at 5.12 GHz, against half of that now,
for about 2.4 mA more. The gate bench would have to read the first latch at
the end of its hold on the divided clock.

A first trial of that plan on netlist copies, with the divider and the
third latch built as the gate's own latches and a copy of the gate bench that
reads the first latch at the end of its hold on the divided clock and
spaces the edges by two periods, gave 34.56% at ss_hot, 47.33% at ff_cold
and 32.83% in sample 5 at tt, each from an edge at a seeded offset, and at
tt an output that still moved with the enable low (development runs). It
was not taken further in this session.

The plan that was built in the end takes the decision out of the CML latches altogether: naplo_sync resolves the
enable in static CMOS flip-flops on the divider's 1.28 GHz clock and retimes it onto the converter's 2.56 GHz
clock, and naplo_gate takes it through a CML flip-flop on the divide-by-two's Q, so no CML latch decides on a
moving input (naplo_gate-handover-latch-phase.md). The gate bench then gives 45 to 47% at every corner, at 5.12
and 5.25 GHz, and in the mismatch samples at tt and ss_hot.
