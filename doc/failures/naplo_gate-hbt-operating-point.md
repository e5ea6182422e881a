# naplo_gate: HBT pairs stalled the operating point

With npn13G2 pairs in the latches, the first transient of one mismatch sample at tt (seed 2) stopped at its initial point with "timestep too small", naming the first latch's HBT (gate bench, development copy). With the kit's self-heating removed and 100 ohm in each base, the spur bench's oscillator run at tt converged, but the ten reference cycles that the loop bench starts in lock at ff_cold still failed at the initial point after gmin and source stepping (a deck written by benches/loop.py at code 11 and 0.62 V, run alone; the same deck converges with the previous gate).

Fix: each HBT is instantiated with selft=0 (model "npn13G2 selft=0"), which removes the model's thermal node; a device dissipates about 0.1 mW, which the model's 11 K/mW turns into about 1 K. Each base is fed through 100 ohm of rppd, which costs the pair about 1 ps of regeneration. And 170 ohm of rppd sits between each pair's emitters and its tail. It carries only the pair's common mode, so regeneration is unchanged, but it keeps Newton's steps on the junctions small. The loop bench's decks at tt, ss_hot and ff_cold, held and started in lock, the spur bench's oscillator and lock runs at tt, and 56 operating points of the gate and buffer (four corners, ten mismatch seeds, enable high and low) now all converge, none after a failed gmin step. Emitter degeneration of 50 ohm also converged, but slowed the pair to 24 ps at ss_hot and gave a 33% first pulse at the gating latch's decision instant there (gate bench, development run at ss_hot).
