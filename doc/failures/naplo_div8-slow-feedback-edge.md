# naplo_div8: a slow feedback edge was timed late by the PFD

The retimed output fb was the last flip-flop's own output gate, a nor2 of two
stacked 2 um pmos and 1 um nmos, driving the 30 fF fb wire and the PFD's
input. fb rose in about 320 ps (10 to 90%) in the locked pump bench, against
about 45 ps for the reference through 200 ohm. The PFD's flip-flop sets only
once its input is well above mid-swing, so it saw fb late and the loop moved
fb ahead of the reference to make up for it. With the first-cut pump the
locked pump bench at tt held vctrl with fb 105 ps ahead when fb came from the
divider and 19.5 ps ahead when it came from a 50 ps source through 200 ohm,
so the slow edge alone cost about 85 ps (about 69 fC a cycle with the edges
aligned; charge-against-delay sweeps of the pump bench at tt on the
schematic, run while the bench was built).

The fix widens the nor2 to 4 um and 2 um, moves the flip-flop's keeper onto
the nor2's output (fbi) and drives fb through two inverters of 6/3 um and
24/12 um. fb now rises in about 38 ps at tt and 58 ps at ss_hot (20 to 80% of
vdd), about 20 ps later than before. A 12/6 um last stage gave nearly the same
result, and a two-inverter buffer at each of the PFD's inputs gave none: the
part of the divider's edge that still lags the reference is its top, which
an input inverter waits for as well. What is left of this path is in
doc/static_phase_error.md (pump_paths bench, tt).
