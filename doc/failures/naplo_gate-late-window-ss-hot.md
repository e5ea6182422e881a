# naplo_gate: narrow window of short first pulses at ss_hot (open)

With the HBT latches, the gate bench's edges give 46.37% or more at ss_hot, but a scan of rising and falling enables in 25 fs steps from 2 ps before the first latch's decision instant to 0.5 ps after it found first pulses of 44% down to 33% for edges 0.575 to 0.725 ps before the instant, and one last pulse of 28% at 0.7 ps (development run of the gate bench's offset run at ss_hot, schematic with a clock of the tank's 0.564 V and 0.518 V, final sizes). The gating latch's own decision instant, which the bench also bisects, lies 0.5 ps before the first latch's, and an edge there gave 47.6% in one run and 35.0% in another run of the same netlist, with the edge placed after 51 instead of 50 earlier edges. At tt and ff_cold the same kind of scan found nothing below 45%.

The window is about 0.15 ps wide, against 18 ps for the two-latch gate. Its cause is the middle latch: an edge that the first latch only just takes is resolved late in that latch's hold, and the middle latch, whose input must overpower the hold current of its HBT pair, then flips late in its own track and hands the gating latch a level that is still moving when the output gate opens. Stronger track currents, smaller hold currents in the later latches and emitter degeneration moved the window or deepened it (development runs at ss_hot and tt).

Not fixed. The output_pulse row is met by every edge that the bench places, but not by every edge in this window.

This scan was made on the npn13G2 latches, which were replaced by MOS hold
pairs when they stopped ngspice at band steps
(naplo_gate-hbt-timestep-band-steps.md). It was not rerun on the MOS gate,
whose windows are wider (naplo_gate-mos-hold-resolution.md).
