# naplo_sync: a static flop did not load on the converter's clock at ss_cold

The last flop was first a transmission-gate master-slave flop, like the two on the slow clock, clocked by the
divider's converter output and a local inverter. At ss_cold that clock swings only from 0.25 to 0.95 V, the
local inverter's output was high for 60 ps of each 390 ps period, and the master never took its input, so s
stayed high with the enable low (development run on netlist copies, ss_cold). Two restoring inverters did not
help, because the first one's threshold sits below the clock's middle at that corner.

Fix: the last flop is a TSPC stage of the same sizes as the divider's own divide-by-two on the same clock, which
divides correctly at ss_cold. Its output is cleared by a PMOS on pdb, because in power-down the divider holds
the clock low and the stage's pull-down path is then off.
