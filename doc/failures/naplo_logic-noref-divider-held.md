# naplo_logic: loss-of-reference flag never cleared

After the reference stopped for 3 us in lock and came back, the logic stayed in its waiting state for good: the flag in the fb2 domain never fell, the pump stayed held and ready never returned (logic bench, lor_lock case, Verilator).

The first waiting state raised div_rst as soon as clk80 saw the flag. div_rst stops the dividers, so fb2 stopped, and the flag, which falls only on fb2 edges that see the clk80/8 toggle change, could never clear.

The dividers now keep running while the logic waits for the flag to fall. div_rst is raised only when the wake starts and released on a reference edge after the start-up wait, as after standby. The return now relocks 2.1 us after the reference comes back, with no search.
