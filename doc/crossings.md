# Corner crossings of the blocks

The sign-off corners move process, supply, temperature and passives together (tt, ss_hot and ff_cold). Every block was also run once, outside CI, at the crossings that the specification's ranges allow: slow and cold, fast and hot at low supply, and passives against transistors. Each block ran on its shortest bench, on the schematics with junction areas and estimated wire loads. The configuration is `signoff/naplo.toml` with four more corners. `make crossings` writes it and runs the seven benches at each crossing with `signoff sim`.

| crossing | process | vdd (V) | temp (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.14 | -40 | wcs |
| ff_hot_low | ff | 1.14 | 125 | bcs |
| ss_bcs | ss | 1.14 | 125 | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs |

| block | bench | what it shows |
|---|---|---|
| naplo_vco_core, naplo_tank, naplo_coil | vco | range, band overlap, gain and smallest tank swing, loaded by the divider and the output path |
| naplo_div2cml, naplo_div2tspc, naplo_div8 | divider | division to fb and fb2, delays, and the smallest input swing that still divides at 4.5 and 6 GHz, with the synchroniser, the output gate and its buffer on the divided clocks and Q as in naplo_pll |
| naplo_div2cml, naplo_div2tspc, naplo_div8 | divider_band | the highest input, in 150 MHz steps from 4.95 to 5.85 GHz at 0.5 V differential peak, up to which d4 and fb count right, with the same loads |
| naplo_gate, naplo_obuf | output | output swing, shortest pulse over eight enable edges, with a 0.8 V differential peak clock at 5.12 GHz |
| naplo_bias | bias | output currents and start-up from a 100 ns supply ramp |
| naplo_pfd, naplo_cp, naplo_lpf, naplo_div8 (output stage), naplo_tank (gate nodes) | pump | static phase error, locked on the divider's feedback |
| naplo_cp | pump_survey | up and down currents over the window and their mismatch, hold leakage |

## Results

Every figure is from the schematic. Each run is `signoff sim build/crossings/crossings.toml BENCH --corner CROSSING`, which `make crossings` does for every bench and crossing. The divider and divider_band rows, and the gate and output rows at ss_cold, come from runs on commit 5007da8; the other rows come from earlier commits and were not rerun.

| block | crossing | figure | value | run |
|---|---|---|---|---|
| oscillator | ss_cold | lowest and highest frequency (range_low at most 4.99 GHz, range_high at least 5.25 GHz) | 4.548 and 5.546 GHz | vco, ss_cold |
| oscillator | ss_cold | smallest band overlap (band_overlap at least 10%) | 69.1% (bands 15 and 16) | vco, ss_cold |
| oscillator | ss_cold | smallest tank swing, differential peak | 0.549 V (code 31, 0.84 V) | vco, ss_cold |
| oscillator | ss_cold | gain over quarter windows, codes 0, 8, 12, 14, 15, 31 | -380 to -178 MHz/V | vco, ss_cold |
| oscillator | ff_hot_low | lowest and highest frequency | 4.840 and 5.740 GHz | vco, ff_hot_low |
| oscillator | ff_hot_low | smallest band overlap | 68.6% (bands 15 and 16) | vco, ff_hot_low |
| oscillator | ff_hot_low | smallest tank swing | 0.629 V (code 31, 0.84 V) | vco, ff_hot_low |
| oscillator | ff_hot_low | gain over quarter windows | -368 to -166 MHz/V | vco, ff_hot_low |
| oscillator | ss_bcs | lowest and highest frequency | 4.901 and 5.848 GHz | vco, ss_bcs |
| oscillator | ss_bcs | smallest band overlap | 68.2% (bands 15 and 16) | vco, ss_bcs |
| oscillator | ss_bcs | smallest tank swing | 0.645 V (code 31, 0.84 V) | vco, ss_bcs |
| oscillator | ss_bcs | gain over quarter windows | -365 to -217 MHz/V | vco, ss_bcs |
| oscillator | ff_wcs | lowest and highest frequency | 4.486 and 5.450 GHz | vco, ff_wcs |
| oscillator | ff_wcs | smallest band overlap | 73.4% (bands 15 and 16) | vco, ff_wcs |
| oscillator | ff_wcs | smallest tank swing | 0.627 V (code 31, 0.96 V) | vco, ff_wcs |
| oscillator | ff_wcs | gain over quarter windows | -364 to -138 MHz/V | vco, ff_wcs |
| dividers | ss_cold | fb and fb2 at 5.12 GHz, tank to fb delay | 160.0 and 80.0 MHz, 1.000 ns | divider, ss_cold |
| dividers | ss_cold | smallest swing that divides at 4.5 and 6 GHz, differential peak | 0.16 and 0.60 V | divider, ss_cold |
| dividers | ss_cold | highest input that divides from 4.95 GHz (divider_fmax at least 5.7 GHz) | 5.70 GHz, the divide-by-8 stopping first | divider_band, ss_cold |
| dividers | ff_hot_low | fb and fb2, tank to fb delay | 160.0 and 80.0 MHz, 0.645 ns | divider, ff_hot_low |
| dividers | ff_hot_low | smallest swing that divides at 4.5 and 6 GHz | 0.34 and 0.16 V | divider, ff_hot_low |
| dividers | ff_hot_low | highest input that divides from 4.95 GHz | 5.85 GHz | divider_band, ff_hot_low |
| dividers | ss_bcs | fb and fb2, tank to fb delay | 160.0 and 80.0 MHz, 0.968 ns | divider, ss_bcs |
| dividers | ss_bcs | smallest swing that divides at 4.5 and 6 GHz | 0.34 and 0.28 V | divider, ss_bcs |
| dividers | ss_bcs | highest input that divides from 4.95 GHz | 5.85 GHz; 5.40 GHz at -40 C | divider_band, ss_bcs, and with `--at temp=-40` |
| dividers | ff_wcs | fb and fb2, tank to fb delay | 160.0 and 80.0 MHz, 0.537 ns | divider, ff_wcs |
| dividers | ff_wcs | smallest swing that divides at 4.5 and 6 GHz | 0.16 and 0.20 V | divider, ff_wcs |
| dividers | ff_wcs | highest input that divides from 4.95 GHz | 5.85 GHz | divider_band, ff_wcs |
| gate and buffer | ss_cold | output swing, peak to peak differential, and shortest pulse | 0.309 V, 35.0% (two-latch gate); 0.27 V, 45.5% (three latches holding with npn13G2 pairs); 42.1% with the enable bisected onto the decision instants; 0.286 V, 23.1% (three latches holding with MOS pairs) | output, ss_cold; gate, ss_cold |
| gate and buffer | ff_hot_low | output swing and shortest pulse | 0.740 V, 44.6% | output, ff_hot_low |
| synchroniser, gate and buffer | ss_cold, ff_hot_low | output swing and shortest pulse over the output bench's eight enable edges, with naplo_sync and the CML flip-flop | 0.329 V, 45.76% (ss_cold); 0.786 V, 47.9% (ff_hot_low) | output, ss_cold and ff_hot_low |
| synchroniser, gate and buffer | ss_cold | shortest pulse with the enable bisected onto the synchroniser's decision, at 5.12 and 5.25 GHz (output_pulse at least 40%) | 45.16% | gate, ss_cold |
| gate and buffer | ss_bcs | output swing and shortest pulse | 0.501 V, 41.5% | output, ss_bcs |
| gate and buffer | ff_wcs | output swing and shortest pulse | 0.492 V, 44.1% | output, ff_wcs |
| bias | ss_cold | CML, tail and pump currents, start-up after the ramp begins | 31.7, 86.6 and 43.3 uA, 113 ns | bias, ss_cold |
| bias | ff_hot_low | CML, tail and pump currents, start-up | 74.8, 103.6 and 52.0 uA, 107 ns | bias, ff_hot_low |
| bias | ss_bcs | CML, tail and pump currents, start-up | 62.6, 100.6 and 50.6 uA, 119 ns | bias, ss_bcs |
| bias | ff_wcs | CML, tail and pump currents, start-up | 36.2, 96.4 and 48.2 uA, 98 ns | bias, ff_wcs |
| PFD, pump and filter | ss_cold | static phase error (at most 40 ps) | -21.1 ps | pump, ss_cold |
| PFD, pump and filter | ff_hot_low | static phase error | +4.3 ps | pump, ff_hot_low |
| PFD, pump and filter | ss_bcs | static phase error | -7.1 ps | pump, ss_bcs |
| PFD, pump and filter | ff_wcs | static phase error | -3.8 ps | pump, ff_wcs |
| pump | ss_cold | up and down mismatch over the window, hold leakage | -0.2% to +7.8%, 6 pA | pump_survey, ss_cold |
| pump | ff_hot_low | up and down mismatch over the window, hold leakage | -6.6% to +4.8%, 3.2 nA | pump_survey, ff_hot_low |
| pump | ss_bcs | up and down mismatch over the window, hold leakage | -2.4% to +13.7%, 2.6 nA | pump_survey, ss_bcs |
| pump | ff_wcs | up and down mismatch over the window, hold leakage | -6.2% to +2.7%, 71 pA | pump_survey, ff_wcs |

The vco bench checks its stepped band codes against code 30 run alone at the top of the window. They agreed within 1.8 MHz at every crossing.

## Divider input margin

The tank swings least at code 31 at the top of the window, the lowest frequency of each corner. The divider bench drives the CML divider from a 30 ohm source at 4.5 and 6 GHz and lowers the swing in steps (0.8, 0.6, 0.5, 0.4, 0.34, 0.28, 0.24, 0.2 and 0.16 V differential peak). It reports the smallest step that still gives a full-swing divide-by-4 at the right count, and the next step down failed. Every corner except ff_wcs runs above 4.5 GHz, where the divider needs less swing, so the margins at 4.5 GHz are pessimistic. The swing that divides comes from the divider bench on commit 5007da8, with the output path's loads (`signoff sim signoff/naplo.toml divider --corner CORNER` for tt, ss_hot and ff_cold), and the tank's swing from earlier runs of the vco bench, before the tank was drawn.

| corner | smallest tank swing (vco) | lowest frequency | smallest swing that divides at 4.5 GHz | margin |
|---|---|---|---|---|
| tt | 0.657 V | 4.684 GHz | 0.20 V | 3.3 |
| ss_hot | 0.453 V | 4.531 GHz | 0.16 V | 2.8 |
| ff_cold | 0.799 V | 4.827 GHz | 0.34 V | 2.4 |
| ss_cold | 0.549 V | 4.548 GHz | 0.16 V | 3.4 |
| ff_hot_low | 0.629 V | 4.840 GHz | 0.34 V | 1.9 |
| ss_bcs | 0.645 V | 4.901 GHz | 0.34 V | 1.9 |
| ff_wcs | 0.627 V | 4.486 GHz | 0.16 V | 3.9 |

## What stopped working and what was mended

The CML and TSPC dividers stopped dividing at ss_cold twice, because their latches carry least current there and the CMOS converter then gets too little swing: with the first cut, and again once the synchroniser's flip-flop loaded the converter's clock and the gate's flip-flop loaded Q. The CML loads were raised, the converter's bias resistors narrowed and each latch's tail given 96 units (doc/failures/naplo_div2tspc-slow-converter-ss-cold.md, doc/failures/naplo_div2cml-swing-at-cold.md and doc/failures/naplo_div2cml-headroom-ss-cold.md). The figures above are from the mended blocks, and the project's row divider_fmax_cold holds the chain at ss_cold in CI.

These are listed, not mended:

- The output path at ss_cold gave a 0.309 V swing and a 35.0% pulse at an enable edge with the two-latch gate. The three-latch gate (RV-4) gives 45.5% on the output bench and 42.1% on the gate bench, whose enable is bisected onto the latches' decision instants (runs of both benches at ss_cold outside CI, schematic with the extracted tank). Its swing is 0.27 V, because the gate and the buffer run from the beta multiplier's 31.7 uA there. The other crossings on the output bench give 48.6% (ff_hot_low), 48.4% (ss_bcs) and 46.2% (ff_wcs) with the three-latch gate. Since the npn13G2 hold pairs were replaced by MOS pairs (they stop ngspice at band steps), the output bench at ss_cold gives 0.286 V and 23.1%, and at tt, ss_hot and ff_cold 43.1, 21.7 and 48.5% (runs outside CI, `signoff sim ... output`, schematic); the other crossings were not rerun on the MOS gate. The rows of this table above it are the three-latch gate with npn13G2 pairs.
- At ss_cold the output swings only 0.329 V peak to peak differential, because the gate and the buffer run from the beta multiplier's 31.7 uA there. Its shortest pulse is 45.76% on the output bench and 45.16% on the gate bench, whose enable is bisected onto the synchroniser's decision.
- At ss, 1.14 V, -40 C with bcs passives, a combination outside the four crossings, the divider band bench divides only up to 5.40 GHz (`signoff sim build/crossings/crossings.toml divider_band --corner ss_bcs --at temp=-40`, commit 5007da8), and in a development copy of the chain d4 ran at the tank over 6.2 at 5.55 GHz, a count that a band search reads as slow. The output band is covered, but not the oscillator's whole range there (signoff/pending, divider_ss_bcs_cold).
- The beta multiplier's CML current moves from 31.7 uA (ss_cold) to 74.8 uA (ff_hot_low), 2.4 to 1, and every CML stage's swing and speed follow it.
- The pump's up and down currents differ by up to 13.7% at the window's edges (ss_bcs, 0.84 V) against the 5% that the plan budgets; at the lock voltages they differ by 1 to 3%, and the static phase error stays inside its row at every crossing.
- The pump leaks up to 3.2 nA on hold at 125 C (ff_hot_low) against the plan's 1 nA, almost all of it the down switch's drain junction; the model's relock row carries the leakage that its own bench measures.
- fb is high for 63.9% of its period at ss_cold (50.6 to 52.8% at the other corners and crossings). Its count is right, and only its rising edge reaches the PFD.
