# naplo_pll: the first whole loop settled too slowly to simulate

The first whole-loop run at typical (loop bench, schematic) closed its 200 ps
phase step by only about 3.7 ps a reference cycle, and simulated at about
3.4 ns of loop time a CPU minute, so settling would have needed several CPU
hours. Standard cells made up about 600 of its 850 transistors: two kit
flip-flop PFDs with a 470 ps reset pulse, kit and2 and or2 cells gating the
pump switches with about 25 ps of skew, and a divide-by-8 of eight kit
flip-flops.

The PFD, the pump's gating and the divide-by-8 were redrawn as custom
transistor logic (69, 26 and 134 transistors), with a 180 ps reset pulse and
matched switch gating. The loop then closed about 10 ps a cycle and
simulated about three times faster. Both changes went in together, so the
share of each in the faster settling was not measured.
