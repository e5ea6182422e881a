# naplo_gate: delayed clock of the output gate cut the last pulse

The output gate took its clock through 800 ohm of rppd, 15 ps behind the latches' clock, so that a half-resolved enable had longer to settle before the gate opened. With a third latch ahead of the gating latch the enable is settled long before, and the delay then let the gating latch start to change while the gate still passed the clock. Every last pulse before a disable came out at 44.7 to 45.8% at tt, and at 40.0% for an edge 1.25 ps before the first latch's decision instant (gate bench, development run at tt, three MOS latches).

Fix: the 800 ohm resistors were removed and the gate's clock pair takes kp and kn directly. The gating latch then changes only after its own delay into the blocking half. The shortest pulse after a falling enable is 48.9% at tt with the final latches (gate bench, tt).
