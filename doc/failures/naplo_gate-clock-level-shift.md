# naplo_gate: clock level shift starved the tails at the slow corner

The clock buffer's loads hung from a shared 100 ohm resistor that held the clock's high level 70 mV under vdd. At ss_hot (1.14 V, 125 C) the latch and gate clock pairs then needed most of the remaining headroom, the tails sat at about 0.11 V, and the first output pulse after several enable edges was 32 to 39% of a period (output bench, ss_hot, naplo_gate with 100 ohm level shift).

Fix: the shared resistor was removed, so the clock swings from vdd down, and the latch and gate pairs were widened to lower their gate-source voltage.
