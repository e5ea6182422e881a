# naplo_pfd: phase-error flag missed a 1 ns error

The flag flip-flop was first clocked through or2_1 and dlygate4sd3_1, about 390 ps after the earlier of the ref and fb edges, and sampled up or dn. The kit flip-flops are slow at typical (clock to Q about 210 ps, reset to Q about 250 ps), so up and dn in lock stay high until about 750 ps after the edge and an OR of them would flag every cycle. The data path through the XOR and the sticky OR reached the flag's D input only 80 ps before its clock, inside the setup time, so even a 1 ns error was never flagged. This showed in a PFD test deck at tt (schematic of naplo_pfd, fb delayed by 0, 0.1, 0.2, 0.3 and 1 ns).

The fix samples the XOR of the two states (one of them high, the other not yet) and moves the sample clock to about 515 ps after the edge with two buf_1 after the delay gate. Errors of 200 ps and more are now flagged, 100 ps and aligned edges are not.
