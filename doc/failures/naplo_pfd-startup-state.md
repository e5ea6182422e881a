# naplo_pfd: pump bench started in the wrong lead state

With the ratioed flip-flops the operating point before the transient put both state nodes at mid-rail. Both up and dn then looked high at the first ref edge, the reset swallowed that edge, and with ref leading fb by 1 ns the detector settled into the equivalent state of fb leading by 5.25 ns, so the up pulse was only 350 ps wide and the flag never set (PFD test deck at tt, schematic, fb delayed by 1 ns). This is legal tri-state behaviour for periodic inputs, but it made the bench read the wrong sign.

The fix is in the pump bench, where both state nodes start high (idle) with an initial condition, so the first ref edge sets up. Any other bench that checks the first cycles of the detector needs the same initial condition.
