# naplo_pfd: reset pulse of 470 ps from kit flip-flops

The first cut built the PFD from sg13g2_dfrbp_1 flip-flops with a nand2 and two buf_1 cells in the reset path. The kit flip-flop is slow from reset to Q (about 250 ps at tt) and the buffers added their own delay, so up and dn stayed high together for about 470 ps with aligned edges where about 150 ps was planned (pump_survey bench, tt, schematic). The cells also made up most of the 178 transistors that the closed-loop run simulates every cycle.

The fix is a custom tri-state PFD of 69 transistors. Each flip-flop is a ratioed static cell with D tied high, an armed node that reset pulls low, and weak keepers on both internal nodes. The reset is a nand2 and one driver. A first try that kept two delay inverters in the reset path still gave 365 ps because the reset pull-down and the state pull-up were too small, so both were widened and the delay inverters removed. The reset pulse is now about 180 ps at tt (pump_survey bench, tt, schematic).
