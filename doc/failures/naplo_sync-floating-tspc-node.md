# naplo_sync: the TSPC stage's output node floated in the operating point

The quad bench's main run, with two synchronisers on the divider's clocks, stopped in its operating point
("Transient op failed, timestep too small", after gmin and source stepping failed), and the gate bench's
operating point failed at one corner. In a run that converged, the TSPC stage's output node qt sat at 0.81 V
with every device on it off: at DC the divider's converter clock rests low, so the stage's pull-down path is off,
and y rests high, so its pull-up is off (quad bench deck, tt, node voltages at the first time point).

Fix: a weak keeper (0.15 um by 1 um, from s back to qt) holds qt while the clock rests, as the divide-by-8's
flops hold theirs. The same deck's operating point then converged without gmin stepping. The keeper moved the
enable's arrival at the gate by 5 to 8 ps (naplo_gate-handover-latch-phase.md).
