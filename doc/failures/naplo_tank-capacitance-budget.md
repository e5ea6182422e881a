# First tank ran at 6.4 to 10.5 GHz

The first draft of the tank had only the bank, the two varactor slices and the pair, with 25 fF of divider and gate load a side. A draft copy of the vco deck at tt gave 9.9 GHz at code 0 and 6.6 GHz at code 31 (0.26 to 0.58 pF differential), because the bank, the varactors and the core together hold far less than the 0.83 pF that the 1.0 nH coil needs at 5.53 GHz.

A fixed cap_cmim across the tank was added (0.45 pF differential after the pair was widened) and the bank unit was scaled to 24 fF a side, so the bank's own span is about 0.29 pF. Code 0 now runs at 5.54 GHz and code 31 at 4.75 GHz at vctrl 0.6 V (vco bench, tt, schematic).
