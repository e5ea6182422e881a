# naplo_logic: bias and settle waits short at 164 MHz

The waits were first 80 and 8 clk80 cycles, 1 us and 100 ns at 160 MHz. At 164 MHz the band steps settled for only 97.6 ns before the count window opened, and the bias wait lasted 0.976 us (logic bench, cold_164 case, Icarus; 87.9 ns at 182 MHz in the above_bands case).

Every time constant is counted in clk80 cycles, so each scales with the reference. For the limits (8 us, 100 us, 1 ms, 4 us) that is harmless, but the bias and the oscillator need their time whatever the reference.

BIAS_CYCLES is now 82 and SETTLE_CYCLES 9, which last at least 1 us and 100 ns up to 164 MHz. The bench checks the settle in clk80 cycles, so the 182 MHz case, outside the reference range, still passes with 98.9 ns.
