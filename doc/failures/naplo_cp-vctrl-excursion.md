# naplo_cp: charge per cycle with a 1 ns offset gave half the pump current

With fb 1 ns late (and then early) the pump moved about 310 uA x 1 ns of net charge a cycle instead of 630 uA x 1 ns (pump bench at tt on the schematics, an earlier version of the bench that read the currents this way). Vctrl has no capacitor of its own: the pump sees R1 in parallel with the 1.25 kohm of the gate-node stand-in, about 0.87 kohm, so 630 uA of net current moves vctrl by about 0.55 V within a few picoseconds and the sink or source leaves its window (vctrl at 0.2 V during an up pulse from 0.6 V).

The bench now reads the pump currents from dc runs with vctrl forced, and the zero-charge delay from small offsets. The same excursion happens for any skew between the up and down switches in lock, so a small capacitor drawn at vctrl (a C2 of a few pF) is worth weighing against the loop's phase margin.
