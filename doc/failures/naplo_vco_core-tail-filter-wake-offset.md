# naplo_vco_core: the oscillator runs off frequency while its tail returns after a wake

The tail's gate filter (5 kohm, 40 pF) gives the tail's channel charge when
pd falls, so the filtered gate sits a few mV above the mirror's diode and
returns with a time constant of 230 to 380 ns. In the whole transistor deck
woken from standby the tail current starts 3.6% low at tt, 2.8% at ss_hot
and 4.4% at ff_cold, and is still 2.1%, 1.9% and 2.2% low 0.17 us after
div_rst's release (wake bench, tail_deficit_pct and tail_deficit_end_pct,
schematic with the extracted tank). The swing, and with it the varactors'
averaged capacitance, follows the tail. The oscillator woken on a held tuning
line and compared with the same oscillator settled there runs off its settled
frequency by two terms: a fast one of -341, -635 and -110 ppm with 22, 17 and
25 ns, and the tail's of +110, -503 and +1086 ppm with the gate's own 309, 376
and 232 ns at tt, ss_hot and ff_cold (wake bench, wake_oscillator and
wake_steady runs). At ff_cold the tail's term alone integrates to about
250 ps of phase, which the loop has to take out during the relock.

The model did not carry either term, and its phase error after a wake drifted
from the transistors' by 63 ps at ss_hot over 20 reference cycles (wake bench,
the model without the wake parameters). The model now takes both terms as
wake_offset, wake_tau, tail_offset and tail_tau, measured by the model bench at
the 160 MHz lock point and by the wake bench at the wake's own point, and the
difference fell to 21 ps at ss_hot and from 29 to 21 ps at ff_cold. The filter
stays: it is what keeps the mirror's noise out of the jitter budget
(naplo_vco_core-tail-mirror-noise.md), and the relock row now sees its cost.
