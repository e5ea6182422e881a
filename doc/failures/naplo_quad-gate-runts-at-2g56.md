# naplo_quad: runt pulses from naplo_gate clocked by the divider

With the naplo_gate of the committed schematics (two CML latches ahead of the output gate) clocked by the divider's 2.56 GHz outputs, enable edges at eight phases spread over a period gave the following shortest pulses. At tt one of sixteen falling edges (on Q) gave 35.9% of a period, and every rising edge gave 49% or more. At ss_hot a rising edge gave 21.0% on Q, and falling edges gave 26.9% and 38.3% on I and 33.1% on Q, with the falling edges on I under 40% over at least 60 degrees of enable phase (plain ngspice copies of the quad bench's main run with out_en_q pulsed eight times, tt and ss_hot, extracted tank).

In the tt case the level-shifted enable was still crossing when the first latch's clock crossed zero. The divider's clock takes about 110 ps from 10 to 90% of its swing, more than a quarter of its period, so the first latch's track and hold pairs conducted together for that long and left its output at 0.07 V of its 0.5 V. It reached only 0.13 V by the end of the hold phase. The second latch, transparent in that phase, passed 0.17 V to the output gate, which then let through a pulse of 36% at 0.27 V. The single enable edge of the first quad bench fell on a good phase at every corner and showed none of this.

Fix: the quad bench now pulses out_en_q five more times with its rising and its falling edges stepped by a sixth of a period, and judges the shortest pulse at every edge. naplo_gate has since been reworked for the main output's runts at ss_hot (RV-4) with three latches. With it, the shortest pulse over the six phases of each edge is 49.50% at tt, 48.15% at ss_hot and 49.64% at ff_cold (quad bench, every corner, extracted tank).
