# naplo_tank layout: gate-node wiring lowers the coupling ratio below 6 at ff_cold

On the extracted tank, `signoff run signoff/naplo_tank.toml` gave coupling ratios of 6.85 (glp, gln) and 7.31 (ghp, ghn) at tt, 8.03 and 8.85 at ss_hot, and 5.83 and 6.09 at ff_cold, so the low slices miss the row's 6 at ff_cold. On the schematic the same bench gives 6.47 and 7.25 at ff_cold (`signoff sim signoff/naplo_tank.toml tank --corner ff_cold --schematic`).

The drawn gate nodes carry wiring capacitance to ground that the schematic lacks: 9.9 fF from glp to vss (14.3 fF in all) and 26.0 fF from ghp to vss (31.0 fF in all), from Magic's extraction. The coupling capacitor's Metal5 bottom plate is the gate node, and by Magic's coefficients (7.1 aF/um2 and 27.5 aF/um to substrate) it accounts for about 7 fF of the low node and 11 fF of the high one. The rest is the gate poly and its bar, the gate line and the bias resistor's end.

A trial layout with the coupling capacitors turned over (top plate on the gate node, bottom plate on the rail, which needs the schematic to list the gate node first) passed DRC and LVS against a netlist changed to match, and raised the ff_cold ratios only to 5.99 and 6.30 (tank bench at the three corners on `build/layout/flip`). It is not adopted. The ratios must be centred by the coupling capacitors' sizes in the schematic, with the extracted figures above as the starting point.

Most of the drop was not the wiring but the way the varactors were simulated. Magic writes each finger as a device of w=2u and ng=1, and with rfmode=1 the kit's model adds a length and width correction to every device with fewer than three fingers, so 26 single fingers simulate a different varactor from one device of 26 fingers. The configurations now simulate Magic's extraction with each device's fingers merged (`layout/merge_fingers.py`, the file named as the tank's `extracted`), and the same tank bench gives 7.54, 8.84 and 6.43 for the low slices and 7.88, 9.63 and 6.52 for the high slices at tt, ss_hot and ff_cold (`signoff sim signoff/naplo_tank.toml tank --corner C`, extracted), all inside the row. The varactors were later written in the kit's pre-layout form, which raised the lv varactor's capacitance, and the low coupling capacitors grew from 22.6 to 23.3 um square (doc/failures/naplo_tank-extracted-varactor-first-step.md). The ratios are then 7.38, 8.65 and 6.29 (low) and 7.65, 9.32 and 6.33 (high).
