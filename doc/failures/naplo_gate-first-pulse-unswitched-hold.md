# naplo_gate: the first pulse was short at ss_hot with an unswitched hold pair

With the synchroniser in place, the gating latch kept its earlier form, a track pair on a switched 500 uA tail
against a hold pair on a never-switched 300 uA. The track pair had only the difference to slew the latch with,
and the latch's output crossed 57 ps after it opened, so the first output pulse after an enable was 45.0% at
ss_hot, and 41.9 to 44.9% in three mismatch samples there, against 46.5% in the steady state (development runs
on netlist copies, enable edges at 16 phases across the synchroniser's period).

Fix: the gating latch's whole 800 uA tail is switched between the track and the hold pair, as in an ordinary CML
latch. The first pulse then came to 46.5% at ss_hot (44.9% in the worst of the three samples), no shorter
than the steady state, for the same current as before.
