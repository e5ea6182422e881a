# naplo_pfd: phase-error flag window too short to set the latch

The flag latch is set by a series nmos stack that conducts while up or dn is high inside a window taken from two taps of the sample delay chain. With the window closed by the next short-channel inverter it lasted about 50 ps, the latch node only fell to 0.67 V and its keeper restored it, so even a 1 ns error left the flag low (PFD test deck at tt, schematic, fb delayed by 1 ns).

The fix gives the closing inverter a 1 um channel, so the window lasts about 190 to 400 ps over the corners, and widens the set stack to 1 um. The chain's 0.34 um channels put the sample about 480 ps after the ref edge at tt, at least 89 ps after the reset pulse ends at ff_cold.
