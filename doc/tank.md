# Tank network benches

The varactors of naplo_tank keep their source, drain and bulk at vss. Each gate node (glp, gln, ghp, ghn) reaches its tank rail through a cap_cmim coupling capacitor and vctrl through a 1 by 9 um rppd, so charge collected by a varactor junction flows to ground and not onto the tuning line. Two benches check this network. The tank bench measures how strongly each varactor is coupled to the tank, and the charge bench measures what one ionizing strike does to the running oscillator. Both run on whichever tank netlist signoff supplies, the schematic or the extraction of the drawn tank, because they only use its ports, the gate node names and the kit's device names.

## Coupling ratio

The tank bench (`benches/coupling.py`, bench `tank` of `signoff/naplo_tank.toml`, row coupling_ratio) runs an AC analysis at 5.12 GHz on three copies of the tank alone. In the first copy only vctrl carries the AC source, in the second only tankp, and in the third only tankn. With a = Vg/Vctrl and b = Vg/Vrail at a gate node, the node's equation gives b/(1-a-b) = Yc/Yg whatever the bias resistor is. Yc is the admittance of the coupling capacitor and Yg that of everything from the gate node to ground. The bench reports Cc/Cg = 1/Re((1-a-b)/b), which takes Cg as the imaginary part of Yg over ω and treats the cap_cmim as lossless (its 55 mohm moves the ratio by less than 0.2%).

| item | setting |
|---|---|
| tuning voltage | 0.3 V to vdd-0.3 V in 25 steps, the smallest ratio of each slice is printed |
| tank rails | 0.49 V DC, the tank's common level in oscillation at tt from the model bench (the coupling capacitors block it from the gate nodes) |
| band code | 16 (the bank sits between the driven rails and does not enter the ratio) |
| varactor side (Cg) | the varactor, the rppd's capacitance to the substrate, wiring to vss, to the other rail and to the other gate nodes |
| bias side | the rppd and any capacitance from the gate node to vctrl (0.8 fF on each high gate node in the extraction) |

The bench prints `coupling_ratio` four times (glp, gln, ghp, ghn in that order), each judged, and the same values under `coupling_ratio_NODE` with the tuning voltage where each falls (`coupling_worst_vctrl_NODE`). Every slice has its largest capacitance at the top of the window. Its ngspice run takes about 2 CPU seconds on the schematic and 3 on the merged extraction (25 on Magic's finger-by-finger netlist).

| corner | schematic: lv / hv slices | extracted: lv / hv slices |
|---|---|---|
| tt | 7.638 / 8.875 | 7.377 / 7.646 |
| ss_hot | 9.016 / 11.017 | 8.647 / 9.322 |
| ff_cold | 6.474 / 7.251 | 6.288 / 6.330 |

The limits are 6 and 10. The p and n slices of each kind agree to the fourth digit. The schematic figures are of the first tank (low coupling capacitors of 22.6 um, `signoff sim signoff/naplo_tank.toml tank --corner CORNER --schematic`). The extracted figures are of the drawn tank with its low coupling capacitors at 23.3 um, from `signoff run signoff/naplo_tank.toml` on the netlist that both configurations simulate (Magic's extraction with each device's fingers merged and the varactors in the kit's pre-layout form). On the first schematic the high-threshold slices missed at ss_hot (`doc/failures/naplo_tank-hv-coupling-ss-hot.md`). The extraction adds wiring to every gate node (9.9 fF from each low gate node and 26 fF from each high one to vss), which brought the high slices inside the row at ss_hot and the low ones under it at ff_cold, so the low coupling capacitors grew (`doc/failures/naplo_tank-layout-gate-node-load.md`, `doc/failures/naplo_tank-extracted-varactor-first-step.md`). The narrowest margins are the low slices at ff_cold (4.8% over 6) and the high slices at ss_hot (6.8% under 10).

## Charge pulse

The charge bench (`benches/charge.py`, bench `charge` of `signoff/naplo.toml`, stretch row varactor_upset) runs the oscillator twice at the corner, once with the tank as drawn (grounded) and once with the same varactors in the conventional connection (tuning). Each run takes one charge pulse into a varactor junction at the first rising zero crossing of the tank voltage after 8 ns.

| part | in the bench |
|---|---|
| oscillator | naplo_bias, naplo_vco_core, naplo_coil, naplo_tank, with the tank wires of naplo_pll.spice, loaded by naplo_div2cml, naplo_div2tspc (its divide-by-8 input as 6 fF) and naplo_gate as in the model bench |
| operating point | band code 16, vctrl held at vdd/2, start at 0.5 V common level with 20 mV across the coil |
| tuning line | naplo_lpf and 20 fF of wire, held from vdd/2 through 670 Mohm, the incremental resistance of the pump on hold near the window's middle at tt (model bench, hold leakage against vctrl). The pump's own capacitance on vctrl is not included |
| ground | every block on one on-chip ground node, 0.5 ohm of grid to the pad and a bond wire of 1 nH and 0.1 ohm to the board's ground. The supply is the board's, with no added decoupling |
| strike | 0.5 pC, double exponential of 10 ps rise and 200 ps fall, a current source out of the struck junction's diffusion into the substrate under it, taken at the board's ground |

In the grounded run the diffusion is the tank's vss, so the whole pulse returns through the grid and the bond wire and shows as ground bounce. Taking the substrate at the board's ground is the pessimistic reading, because the substrate taps beside a drawn varactor would return most of the charge locally. In the tuning run the bench rewrites the tank from the netlist it is given. Each varactor's gate goes onto the rail that its coupling capacitor reached, and its source and drain go onto vctrl, so that a strike's charge lands on the tuning line. The coupling capacitors and bias resistors are removed and any other element on a gate node moves to that rail, while the bank, the fixed capacitor and everything outside the tank stay as they are. The moved varactors take the kit's junction estimate from w, l and ng, because an extraction gives one finger the diffusion of the whole vss net. The strike source and the return path are the same in both runs. The conventional tank runs at a higher frequency (its varactors sit near depletion with the rail at about 0.5 V and vctrl at 0.6 V) and by construction its gain has the opposite sign.

The ngspice control block stops at 8 ns, runs on to the next rising crossing of tankp-tankn, starts the pulse at that time step and runs to 11 ns. Both strikes therefore land within one 4 ps step of the same phase, and the bench prints the phase of each. The cycle frequency is taken from the rising crossings. The unstruck frequency is fitted to the 2.5 ns before the strike as a line plus one offset for each of four cycles, because the divide-by-4 of the divider's first two stages moves the tank's load cycle by cycle (0.4 to 0.6 MHz). The peak excursion is the largest difference between a cycle and that fit over the cycles that end after the strike, and the largest residual before the strike is printed as the floor.

| figure | meaning |
|---|---|
| excursion_ratio | peak excursion of the grounded run over that of the tuning run |
| excursion_grounded_mhz, excursion_tuning_mhz | the two peak excursions (`_signed_mhz` with their sign) |
| excursion_grounded_floor_mhz, excursion_tuning_floor_mhz | largest residual of the unstruck fit |
| frequency_grounded_ghz, frequency_tuning_ghz | unstruck frequency at the strike |
| strike_KIND_ns, strike_KIND_phase_deg | strike time, and its phase after the last rising crossing |
| cpu_s | CPU seconds of the two ngspice runs |

| corner | source | grounded (MHz) | tuning (MHz) | ratio | floor grounded / tuning (MHz) | frequency grounded / tuning (GHz) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | schematic | -0.313 | -222.4 | 0.00141 | 0.117 / 0.093 | 5.120 / 5.227 | 21 |
| ss_hot | schematic | -0.365 | -226.0 | 0.00162 | 0.076 / 0.049 | 4.956 / 5.074 | 20 |
| ff_cold | schematic | +0.388 | -214.5 | 0.00181 | 0.110 / 0.174 | 5.257 / 5.357 | 28 |
| tt | extracted | -0.149 | -202.3 | 0.00073 | 0.089 / 0.099 | 5.028 / 5.127 | 43 |
| ss_hot | extracted | +0.267 | -209.6 | 0.00127 | 0.057 / 0.080 | 4.867 / 4.977 | 35 |
| ff_cold | extracted | -0.505 | -194.2 | 0.00260 | 0.118 / 0.172 | 5.164 / 5.256 | 36 |

The row's limit is 0.1. The schematic rows come from `signoff sim signoff/naplo.toml charge --corner CORNER --schematic` on the first tank (low coupling capacitors of 22.6 um), with the tail gate filter in naplo_vco_core. The extracted rows come from the CI run on commit 47112dc, on the drawn tank as both configurations simulate it. CPU seconds vary with the machine's load. A first form of the bench compared each struck run with a separate unstruck run at 2 ps steps and gave -0.334 and -222.6 MHz (ratio 0.0015) on the schematic at tt, before the tail filter, in 176 CPU seconds.

The grounded run's excursion is the ground bounce of the pulse through the grid and the bond wire, and in the first form's run at tt it lasted two cycles. It stands three to five times above the floor, and its sign changes from corner to corner, so it is known to about 0.1 MHz. The tuning run's excursion comes from vctrl, which fell from 0.6 V to about -0.34 V within 0.4 ns in the first form's run and recovered through R1 in about 3 ns. The 0.5 pC then left on C1 (3 mV) kept the frequency about 0.15 MHz low for the rest of the first form's tuning run at tt. Neither run includes a strike on a bank switch, the core or the bias.
