# naplo_div2cml: too little latch current at ss, 1.14 V, -40 C under the output path's loads

Once the output enable was synchronised on the divided clocks, the converter's clock also drove the
synchroniser's TSPC flip-flop (about 12 fF with its wire) and Q drove the gate's CML flip-flop (24 fF). At ss,
1.14 V, -40 C with wcs passives the feedback chain then miscounted from 5.0 GHz up. The whole naplo_pll,
run open loop with vctrl held, gave d4 at the tank over 2.67 from 5.005 to 5.42 GHz, and the divider bench
with those loads as capacitances gave d4 at the tank over 6 at 5.12 GHz. The divider band bench, with the
synchroniser, the gate and its buffer as circuits, found no step from 4.95 GHz that divided at 0.5 V
differential peak (divider_fmax_ghz = 0), against 6.0 GHz at tt (`signoff sim signoff/naplo.toml divider_band`,
ss_hot with `--at temp=-40` and tt, schematic).

The tails of both latches sat in triode there, their drains near 0.1 V, so the latch current was set by the
stack's headroom and not by the mirror. The two latches carried 0.93 mA, against 2.01 mA at tt, and swung
0.40 V on each side. The converter's self-biased inverters, whose devices are close to threshold at half the
supply at that corner, gave a gain of about one a stage at 2.6 GHz, so the TSPC clock swung only 0.22 to
1.01 V at 5.12 GHz with 0.8 V differential peak, and the TSPC stage lost edges.

What was tried, in development runs of a copy of the chain with its loads (plain ngspice, ss, 1.14 V,
-40 C, 0.5 V differential peak unless stated):

| change | result |
|---|---|
| CML bias from the vdd/rppd reference, 44 uA in place of the beta multiplier's 31.7 uA (0.8 V) | 0.97 mA instead of 0.96 mA, no change, because the tails are in triode |
| a final inverter of its own for the synchroniser's clock | worse, the middle stage then drives two inverters; with it doubled the clock stuck |
| the converter's first stage doubled (0.8 V), or its NMOS 25% wider with 72 tail units | clock stuck, the stage loads the CML output or moves its trip point |
| load resistors 30% longer | 0.41 V of swing, still miscounts at 5.25 GHz (0.8 V) |
| tails at l = 0.13 um, 28 and 40 units | 0.16 to 0.21 mA and no division, because the short device conducts far less in the kit's model |
| mirror diode narrowed to 1 um and 0.6 um | 1.13 and 1.23 mA, miscounts at 5.7 GHz |
| tails of 48, 60, 72, 84 and 96 units | 1.16 to 1.43 mA (0.8 V); 72 units divide to 5.7 GHz and fail at 5.8, 96 units divide to 5.85 GHz |

Fix: each latch's tail has 96 units of 2 um by 0.3 um instead of 36, and an estimated 6 fF of wire. The
latches carry 1.51 mA at ss, 1.14 V, -40 C, 2.41 mA at tt and 3.16 mA at ff_cold, and the tank sees the same
37.8 fF at tt as before (divider bench). The divider band bench gives 5.85 GHz at tt, ss_hot and ff_cold and
5.7 GHz at ss, 1.14 V, -40 C, where the divide-by-8 then stops first (fb high for 5.3 ns at 5.85 GHz) while d4
still divides. The tails' gates grow to about 1.7 pF, so the mirror's gate reaches 95% of its voltage about 10 ns
after pd falls instead of 3 ns, well inside the 50 ns before div_rst is released.
