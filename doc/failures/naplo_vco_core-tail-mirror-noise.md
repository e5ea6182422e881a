# naplo_vco_core: tail mirror's noise led the jitter budget

The first jitter budget at tt gave 0.229 ps, of which 194 fs came from the tail mirror and the bias behind
it, three times the next source (model bench at tt on the schematics,
`doc/jitter.md`). The tail is 45 units of the diode that takes the bias's 100 uA, and its gate sat on the
diode with no filter, so the 1/f noise of the diode and of the bias's reference reached the tail current
multiplied by 45. The oscillator turns slow changes of the tail current into frequency (about
-10 MHz/mA at the lock point), and the loop suppresses that only below its 2 MHz crossover.

The tail's gate now goes through 5 kohm of rppd with 40 pF of cmim to vdd, a corner at 800 kHz. The budget
fell to 0.139 ps with the mirror at 62 fs in the same bench. The filtered gate dips when pd falls,
because the tail's channel charge comes from the capacitor: the tail current starts 3.8% low and recovers
within 0.25% in 0.8 us. A larger capacitor with a smaller resistor keeps that dip small for the same corner.
