# naplo_div8: count of 10 and 9 at ss_hot with a 6 GHz input

With pass gates of 0.3 um and slave NOR gates of 0.3 um NMOS, a slave took about 250 ps to write its node against the keeper at ss_hot, so d0 came back too late for the next edge and the counter divided by 10 (plain ngspice run of a copy of the divider bench, ss_hot, fin = 6 GHz). Pass gates of 0.45 um, master gates of 0.4/0.6 um and NOR gates of 0.6/1.2 um fixed that.

The same run then divided by 9. The pass gates and the phase inverter loaded in directly, so the TSPC output edges took about 300 ps and clkb lagged far behind in. Both pass gates of a flip-flop conducted together, and the first stage's master settled mid-rail for one period. Two clock buffer inverters (1.0/2.0 um, then 1.2/2.4 um) now drive clk and clkb, which leaves a single inverter on in and gives every corner a count of exactly 8.
