# naplo_logic: railed loop declared locked

With the reference 450 ppm above the top of band 0 (179.63 MHz on the logic bench's band table), the search ends at code 0 and the loop rails near 0 V. The logic still declared lock 2.25 us after the hand-over, opened the gate, lost lock, searched again, declared lock again and only then set cal_fail through the 100 us relock rule. ready rose twice and the model's assertions fired four times (vctrl outside the window with out_en high, out_en held through 64 cycles of phase error), in both simulators (logic bench, railed case, `signoff sim signoff/naplo.toml logic`).

The cause is the PFD's phase-error flag, not the lock counter. The flag samples the pump states about 380 ps (model) after the first rising edge of ref or fb while the other is low, which is the NOR of ref and fb in naplo_pfd. With 50% duty on both, a feedback edge that lags by more than half a period rises while ref is low and is taken as the first edge, and by the time of the sample both states have already been reset. So every lag from about half a period (3 ns) up to a full period less the dead band reads clean. A trace of the railed run (Icarus, with the model's last phase error printed each clk80 cycle) showed pe low for 64 clk80 cycles while the lag moved from 2.9 to 4.0 ns, both times lock was declared. The slip passes through that half in about 7 us at 450 ppm, far longer than the 64 clean cycles that the lock rule asks.

Not fixed in the logic. The 64-cycle rule cannot see a slip that slow, and the logic has no other view of the phase. The flag must sample after every reference edge and after every feedback edge, as the architecture describes it, in naplo_pfd and in the model alike. With that sampler only errors within the dead band read clean, and 450 ppm crosses the 300 ps dead band in about 107 reference cycles, 53 clk80 cycles. The railed case stays in the bench as a failing case until then.
