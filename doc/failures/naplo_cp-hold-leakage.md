# naplo_cp: hold leakage above 1 nA at 125 C

With hold asserted the pump leaks 2.6 nA into vctrl at 0.3 V, 1.8 nA at
vdd/2 and 1.0 nA at 0.84 V at ss_hot (125 C), against the budget's 1 nA
(pump_survey bench, ss_hot, schematic; 33 pA worst at tt, 73 pA at ff_cold).
Almost all of it is the drain junction of the 30 um down switch, whose
n-well sits at vdd: 2.4 nA of the 2.6 nA at 0.3 V (operating point of the
pump at ss_hot with hold). It flows into the tuning line, so C1 drifts up by
11 to 16 mV in 1 ms of standby at 125 C.

Two changes were tried and not kept. Tying the down switches' n-well to their
common source ps cut the leakage to 1.85 nA at 0.3 V and moved the static
phase error by -1.5 ps at tt. Drawing the four switches with two fingers,
which halves the drain junction, cut it to 1.4 nA but halved the pump's
charge against delay slope and moved the static phase error to -13 ps at tt
and -20 ps at ss_hot (locked pump bench, schematic). The leakage stays open;
the standby rule that presets C1 after 1 ms bounds its effect.
