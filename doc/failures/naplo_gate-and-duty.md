# naplo_gate: the gate's two clock edges saw different paths

With the clock pair below the enable pair, outp was pulled low straight through the clkn-side device, while the high state needed the current to pass the enable pair and charge its common source node first. The rising output edge came about 20 ps late, so the output duty cycle was 39% and every output pulse was shorter than 40% of a period (output bench, tt, naplo_gate with the clock buffer, plain ngspice copy of the deck).

Fix: a cascode device with its gate at vdd, the same size as the enable pair, sits between the clkn-side device and outp, so both clock edges pass one cascode. The duty cycle rose to 45%, and to 48% once the latches were made stronger.
