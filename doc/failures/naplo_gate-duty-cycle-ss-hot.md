# naplo_gate: output duty cycle of 47% at ss_hot

Once the latches resolved every enable edge, the shortest pulse at ss_hot was the first one after an enable, at 44%, and the output ran high for 46.8% and low for 53.2% of each period (gate bench, development run at ss_hot, cascode of 8 um). The passing half of the output gate charges the source node of the enable pair, which carries two 8 um devices, while the blocking half charges the cascode's source, which carries one, so the output rose later than it fell. On top of that the first pulse starts from the full static low, which is deeper than the low of a running output, and loses about 4% more.

Fix: the cascode was narrowed from 8 um to 5 um. The output runs high for 51.7% at ss_hot, 50.4% at tt and 50.0% at ff_cold, and the first pulse after an enable is 47.1%, 47.8% and 48.4% (same bench and corners, 6 and 7 um gave 44% and 46%).
