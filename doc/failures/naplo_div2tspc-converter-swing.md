# naplo_div2tspc: clock short of full swing at ss_hot

The converter had one self-biased inverter behind a 5 um coupling capacitor and a second inverter driving the TSPC clock. At ss_hot with a 6 GHz input, the TSPC clock swung only from 0.39 to 1.04 V and the divider lost edges (plain ngspice run of a copy of the divider bench, ss_hot, fin = 6 GHz).

The coupling capacitors were raised to 7 um x 7 um and a third inverter was added. That first left the clock stuck low, because the supply switch of the self-biased stage dropped enough to put its output below the trip point of the next stage. The switch was widened to 20 um, and the clock is now full swing at every corner.
