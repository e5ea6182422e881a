# Transient stopped at its first step at ff, -40 C

The vco bench at the ff_cold corner (schematic) lost one run, code 19 at vctrl 0.725 V, to "timestep too small" at 20 fs on vdd's branch, with the transient's print step at 2 ps. The operating point was sound and the same circuit ran at 0.625 V and 0.675 V, so it was a numerical failure of the first step, not a circuit fault. It repeated with gear integration and a tighter reltol but not with a print step of 1 ps or 5 ps.

The bench's transients use a 5 ps print step with the 4 ps maximum step unchanged, and every run at tt, ss_hot and ff_cold completes.
