# Frequency count window too short below 4.67 GHz

The vco bench at ss_hot (schematic) returned no frequency for code 31 at vctrl 0.9 V once the oscillator started there. The count needs 21 rising zero crossings after 6 ns of settling, and a 10.5 ns transient holds only 20.7 periods at 4.6 GHz. The transient was lengthened to 11 ns.
