# High-threshold varactor slices coupled 11 times their capacitance at ss_hot

The tank bench on the schematic (`signoff sim signoff/naplo_tank.toml tank --corner ss_hot`) gave a coupling ratio of 11.02 for ghp and ghn, above the specification's 10. The low-threshold slices gave 9.02. At tt the ratios are 7.64 (glp, gln) and 8.87 (ghp, ghn), and at ff_cold 6.47 and 7.25, all at the top of the window.

Two spreads add at ss_hot because the corners move passives with the transistors. The cap_cmim is 10% larger at wcs (1.571 pF against 1.428 pF at tt for the 30.8 um coupling capacitor). The sg13_hv_nmos varactor is still short of full inversion at the window's top of 0.84 V (142 fF against 160 fF at tt and 0.9 V, and 169 fF at 1.5 V), as its threshold is high and ss raises it further. Both figures are from a single-device AC run at 5.12 GHz with the corner's models. The high slices therefore spread 1.52 to 1 over the corners (7.25 to 11.02), while the row allows 1.67 to 1, so the slice fits only when its ratio is centred near 7.75 at tt.

A fix is to shrink the high slices' coupling capacitors by about 13% in area (30.8 um to about 28.7 um square). Taken alone, that scales the ratios to about 9.6 at ss_hot, 7.7 at tt and 6.3 at ff_cold, but it also lowers the high slices' share of the tuning gain and raises the band frequencies a little, so the vco and model benches must be run again. The tank is being drawn, so the change is left to the drawn tank and is not yet made. The low slices stay inside the row at every corner.

On the drawn tank, extracted and with the fingers merged, the high slices give 7.88, 9.63 and 6.52 at tt, ss_hot and ff_cold, because the gate node's wiring adds to the varactor's side. Shrinking the high couplers would now fail ff_cold, so their size is kept (doc/failures/naplo_tank-layout-gate-node-load.md).
