# Loop bench: the behavioural settling run started off lock at ff_cold

In the CI run on f8938e0, lock_corners failed at ff_cold (locked = 0): the behavioural settling run, the
PFD, pump, filter and tank's gate nodes on transistors around a fitted oscillator and divider, settled at
-341 ps with a drift of 161 ps and a frequency error of -1371 ppm. The transistor step run itself had settled
within 14 cycles. A rerun of the same deck showed why: its operating point failed (gmin and source stepping
both gave up), and the transient operating point that ngspice falls back on converged without the `.ic`
values, to vctrl 0.21 V and a phase state of 1175 cycles instead of 0.649 V and 0, so the run began far off
lock and did not lock in its 120 cycles. The synchroniser, added to naplo_pll since the last passing run, was
left in the behavioural top with its clocks unconnected, since the top was cut from naplo_pll by a list of
instances that predates it; the operating point failed with it taken out too.

Fix: the behavioural top leaves the synchroniser and its wires out with the rest of the output path, the run
adds `rshunt=1e9` (0.65 nA into C1, a few femtoseconds of phase against the pump), with which its operating
point converged by gmin stepping and started at the `.ic` values, and the bench now fails if the run starts
more than 1 mV or a thousandth of a cycle away from them, so that a start like this one can no longer pass
for a loop that does not lock.
