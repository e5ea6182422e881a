# naplo_gate: clock pairs driven from the tank starved their tails

The first draft drove the clock pairs of both latches and of the gate straight from the AC-coupled tank nodes, biased at 0.75 V. The coupled swing at the gates was only about 0.32 V, so the pairs needed about 0.9 V of gate-source voltage and left the tails at 0.08 to 0.14 V, in triode. The gate drew 1.24 mA instead of about 1.9 mA and the output barely crossed zero (output bench, tt, naplo_gate first draft, plain ngspice copy of the deck). Raising the bias to 0.9 V and widening the pairs put 27 fF on each tank side, over the 25 fF allowed, and still gave runt pulses.

Fix: a single clock buffer pair is the only load on the tank, biased at 0.9 V through 20 kohm, and it drives the three clock pairs with a full CML swing. The input capacitance is 19.0 fF per side with the final 8 um buffer pair.
