# naplo_tank: the tank's common mode reaches the tuning line

The varactor gate nodes follow the tank through their coupling capacitors, and
the four 2.4 kohm bias resistors bring the tank's common mode at twice the
oscillator frequency onto vctrl: 16.7 mV peak to peak at about 10.3 GHz with
the tank oscillating at typical. The pump's switches and the dump followers
rectify part of it. With the tank oscillating on its core in place of the
held coil, the locked pump bench at tt gave +0.7 fC a cycle with the edges
aligned and moved the zero-charge delay from -5.4 ps to -4.0 ps (pump_paths
bench, tt, schematic; the first-cut pump gave +1.0 fC).

This is under a tenth of the static phase error budget, so the tuning line is
not filtered at the tank's entry: an RC there would add a node to the loop
filter that the model must carry, and change the drawn tank. The path is
listed in doc/static_phase_error.md and is measured again whenever the pump
or the tank's bias network changes.
