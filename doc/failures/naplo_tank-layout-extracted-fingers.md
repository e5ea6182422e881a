# naplo_tank layout: the extracted tank is too slow for the oscillator bench

Magic writes every gate finger of the drawn tank as a transistor of its own, so the tank's 19 transistors come back as 407 (`signoff extract signoff/naplo_tank.toml`). With that netlist in place of the schematic, the vco bench at tt (`signoff sim signoff/naplo.toml vco --corner tt --out build/layout/vco_tt`) used 1787 CPU seconds and was stopped at its 30-minute limit after 9 of its 16 runs, where the schematic takes about 545 s. Seven of those 9 runs also ended with "Timestep too small ... trouble with node vb4#branch", at the last edge of the run or where several bits switch at once.

With the fingers merged back into one device each (`python3 layout/merge_fingers.py`, 407 fingers into 19 devices) and the merged netlist named as the tank's `extracted` in a copy of the configuration, the same bench ran its 16 runs in 641 CPU seconds. Two runs still stopped at a multi-bit edge (vco_sweep_1_1 at 47 ns, code 15 to 30, and vco_gain_1 at its end). The extracted b lines carry wiring capacitance to each other and to the switch nodes (b4 has 62.9 fF in all, 15.2 fF of it to s4n), and the deck then drove them from ideal PWL sources. A copy of the deck with each bit source behind 200 ohm ran vco_sweep_1_1 to its end, and the benches now drive the band bits that way.

The hv varactor also simulates differently once it is written finger by finger. A single-device AC run at 5.12 GHz, tt, 27 C gives 68.5, 87.3 and 168.6 fF at 0.3, 0.6 and 0.9 V for 26 fingers of w=2u with Magic's areas, against 38.7, 69.1 and 160.1 fF for the schematic's w=52u ng=26 and 30.8, 62.2 and 154.3 fF for the merged device with summed areas. The lv varactor agrees within 2%.

Both configurations now name the merged netlist as the tank's `extracted` (`make build/merged/naplo_tank.spice` runs `signoff extract` and the merge), and the vco bench feeds the band bits through 200 ohm, as a logic output drives them. With both, the vco bench ran at tt, ss_hot and ff_cold to its end in about 11 minutes each on a shared machine. A merged varactor is written as the schematic writes it, because its drain, source and bulk are one net, Magic had given one of its fingers the whole vss net's diffusion, and pre_layout=0 stalled mismatch samples (doc/failures/naplo_tank-extracted-varactor-first-step.md).
