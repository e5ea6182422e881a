# naplo_gate: retiming latches too weak to regenerate

The first retiming latches (300 uA, 2 um cross-coupled pair, 1.33 kohm loads) had a hold loop gain near one. An enable edge that reached the first latch near its closing took about 120 ps to resolve, and the second latch held a 0.15 V difference through its whole hold phase instead of regenerating it. The gate then passed a half-enabled clock, and the first output pulse after enable was 35% of a period (output bench, tt, naplo_gate with the clock buffer, plain ngspice copy of the deck).

Fix: wider cross-coupled pairs, a 0.5 V latch swing, and a mirror unit of 8 um by 0.5 um so that the tails keep saturation. The first latch, whose output time constant sets the resolution, runs at 1 mA into 500 ohm with an 8 um cross-coupled pair, and the second at 500 uA into 1 kohm with 6 um.
