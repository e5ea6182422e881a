# naplo_bias: icp_ref 6% low from the reference loop's offset

The loop that holds a fifth of vdd across the reference rppd first used a pmos pair of 4/0.5 um and an nmos load of 2/1 um. Its output (about 0.63 V) and the load diode (about 0.43 V) sit far apart, and with the low gain of those devices that gave 15 mV of systematic offset, so icp_ref came out at 47 uA instead of 50 uA (a copy of the bias bench run at tt on the schematic, first version). Longer devices (pair 8/1 um, load 2/2 um) cut the offset to 8 mV, and the reference rppd was shortened to 35.4 um to land on 50 uA. The remaining offset does not scale with vdd, which slightly weakens the vdd/rppd proportionality.
