# naplo_div2cml: latches too weak to hold a state

The first cut had 450 ohm loads, a 0.85 V clock bias and tails meant for 1 mA, sized as for a 0.4 V threshold. The lv NMOS threshold is nearer 0.55 V, so the tail nodes sat at 0.06 to 0.12 V and each latch carried about 0.75 mA. With a swing of 0.1 V the latch gain was about 1.5, and a 0.3 V kick set by `.ic` on the outputs died away within 1 ns instead of dividing (plain ngspice run of a deck with the CML divider alone, tt, 5.12 GHz, first-cut schematic).

The loads were raised to 700 ohm (rppd 2u x 5.1u), the tails to 24:1 with l = 0.3 um, and the clock bias to 0.91 V, which gives a 0.5 V swing and a divider that holds its state from 4.5 to 6 GHz.
