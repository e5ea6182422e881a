# naplo_div2cml: no start from the symmetric state

With the track pair (8 um) wider than the hold pair (6 um), the divider ran only when its outputs were kicked. Started from the operating point, its outputs stayed equal at 4.5 GHz at tt and at 5.12 GHz at ff_cold, so the chain counted nothing for the first 18 ns (divider bench, ff_cold, output folder div_ff). The latch pair self-oscillated near 5.7 GHz with the clock stopped, far above the 2.56 GHz it must run at, and its hold phase did not regenerate fast enough to grow a small offset.

The hold pair was widened to 10 um and the track pair narrowed to 6 um, which brings the self-oscillation down to 3.7 GHz. One output wire load was also made 1 fF larger than the other, as the layout will be, which gives the simulator an offset to grow. The divider now starts from the operating point at tt, ss_hot and ff_cold from 4.5 to 6 GHz, also with a tank swing of 0.5 V differential peak.
