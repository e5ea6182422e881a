# naplo_quad: the divide-by-two stopped dividing under the quadrature path's load at ss_hot

With the quadrature gates' CML flip-flops clocked by the divider's Q, and the load balanced by a converter copy
on Q and 20 fF more of wire on I, the divide-by-two's outputs at ss_hot swung only 35 mV around 0.88 V at the
tank's frequency, so the dividers and the synchroniser stood still and the quad bench found no output (quad
bench, ss_hot, rerun with the divider's nodes saved). Without the quadrature path the same deck divided
correctly with a 0.46 V swing. At tt, 13.5 fF more on I alone had made the divider count by three. The same
balance that gave 0.43 degrees at tt gave 3.62 degrees at ff_cold.

Fix: naplo_qbuf, a CML buffer for each of I and Q, carries the quadrature path's gates and flip-flops, so the
divider sees two 4 um input pairs where it saw two gates' clock inputs, four flip-flop clock pairs and a
converter copy.
