# naplo_cp: switch pairs broke before they made

Each pair of steering switches (up and its dump switch, down and its dump
switch) was driven by gates with edges of about 150 ps that crossed near
mid-swing. The nmos pair's common source ns sits about 0.52 V above ground,
so its switches need about 1 V on the gate to conduct, and at each change of
state both were nearly off: ns fell by 120 mV and the pmos pair's ps rose by
50 mV (pump bench at tt, first-cut schematic, sharp feedback edge). Those two
nodes carry the output mirrors' drains, 576 um and 1728 um of device width,
so every transition borrowed tens of fC from the tuning line or from dump and
paid it back through whichever switch was on next. The two pairs did not pay
back equally, which left -5.7 fC a cycle with the edges aligned even with dump
held exactly at vctrl.

The fix makes every switch driver strong in the direction that turns its
switch on (twice the width) and weak in the other (0.3 times), so the switch
that is turning off still conducts when the other is on. ns now dips by
4 mV and ps rises by 0.1 mV at the same point. A first try that made all
the drivers three times wider gave -60 fC a cycle, because their heavier
inputs slowed the PFD's outputs and moved the two pairs apart in time.
