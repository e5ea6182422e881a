# Oscillator barely started at ss, 125 C, in the lowest band

With a cross-coupled pair of 32 um each, the vco bench at the ss_hot corner (schematic) found no frequency at code 31, and a 30 ns run of the same deck at code 31 and vctrl 0.9 V showed the differential amplitude creeping from 62 mV to 72 mV. At that corner and code the loaded tank is about 183 ohm differential at 4.5 GHz, so the pair needed 11 mS per device and had 11.7 mS. The tank also sat at 0.77 V, which left the tail 0.37 V of headroom at 1.14 V.

The pair was widened to 96 um (48 fingers of 2 um). It now has 19 mS at that point, the tank's DC level fell to about 0.6 V, and the same run reaches 0.59 V of amplitude within 5 ns. The extra 83 fF differential was taken out of the fixed tank capacitor.
