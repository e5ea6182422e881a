# naplo_gate: enable still settling when the gate opened

The second latch turns transparent on the falling clock edge, and its output had to settle at the gate's enable pair within the same half period. At ss_hot the enable was still moving when the gate's clock rose, so even a cleanly captured enable gave a first pulse of about 43%, and an enable edge anywhere within 28 ps before the first latch's decision instant gave a pulse under 40% (output bench deck at ss_hot with a single enable edge bisected onto the decision instant, plain ngspice, naplo_gate with the level shift removed).

Fix: the gate's clock pair is fed through 800 ohm of rppd, which puts its clock about 15 ps behind the latches' clock, so the enable changes well inside the blocking phase and has 15 ps more to settle. The first latch runs at 1 mA into 500 ohm to halve its output time constant. The runt window fell to 17.6 ps at ss_hot and 2.4 ps at tt. A 1.6 kohm delay resistor gave a shorter window but cut the last pulse before disable to 42% at ff_cold, because the second latch's own delay is shortest there.
