# naplo_sync: a converter of its own was slow and failed at ss_cold

The first synchroniser had its own CML-to-CMOS converter on the divide-by-two's Q output, a copy of
naplo_div2tspc's self-biased inverter behind a 7 um coupling capacitor with an 8 um supply switch, and its own
TSPC divide-by-two for the slow clock. From Q's crossing to the converter's output took 139 ps at tt and 199 ps
at ss_hot, and at ss_cold (ss, 1.14 V, -40 C) the converter's output swung only from -0.02 to 0.38 V, so the
flops never clocked (development runs on netlist copies, the output path behind naplo_div2cml on a 5.12 GHz
sine through 200 ohm).

Fix: the synchroniser takes the feedback divider's own clocks, the divide-by-4 output for its two flops and the
converter's clock, brought out of naplo_div2tspc as the port clk, for its last flop. That removes a second
converter from the divide-by-two's outputs and 0.3 mA. The divider's clock is itself short of full swing at
ss_cold (0.25 to 0.95 V), which naplo_sync-static-flop-on-converter-clock.md deals with.
