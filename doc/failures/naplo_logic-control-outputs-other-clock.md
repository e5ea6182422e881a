# naplo_logic: control outputs timed against the wrong clock

The first SDC gave hold, out_en and ready a second output delay against fb2, because the loss-of-reference flag reaches them from fb2. The bounds on the crossings between clk80, fb2 and pclk were written from clock to clock, so they also took the path from the clk80 register out_en to the fb2 output delay, and the fb2 flag was timed against the reference's output delay. The flow could not repair either, and the final report showed -1.67 ns at out_en and -1.17 ns at hold (slow corner, the flow's own final report of its first run).

Both were paths between asynchronous clocks. The controls now have one output delay, against refclk, and the path from the fb2 flag to them has a bound of its own from the fb2 clock edge (4 ns, the same budget). The worst slack at those ports is then 1.53 ns at the slow corner (`signoff sim signoff/naplo.toml flow`).
