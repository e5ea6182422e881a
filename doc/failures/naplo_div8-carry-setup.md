# naplo_div8: carry path too slow at ss_hot

The first divide-by-8 was a synchronous binary counter with an and2 and an xor2 before the last flip-flop. At ss_hot with a 6 GHz input (1.5 GHz at in), the path from clock through q0, the and2 and the xor2 took about 0.5 ns, so the last stage missed its setup time and fb never rose (plain ngspice run of a copy of the divider bench, ss_hot, fin = 6 GHz).

It was replaced by a four-stage Johnson counter whose only gate is an a21oi in the feedback to the first stage. The a21oi also steers any state off the main cycle back onto it within a few clock periods. The longest path is now 0.26 ns at tt and 0.38 ns at ss_hot with 1.5 GHz at in.

The custom flip-flop version keeps this counter and its gate, and its longest path is 0.28 ns at tt and 0.40 ns at ss_hot with 1.5 GHz at in.
