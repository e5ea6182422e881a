# naplo_gate: MOS latches too slow to resolve a decision at ss_hot

The gate bench bisects the enable's delay onto the first latch's decision instant and adds edges at offsets from it. On the two-latch gate it found a 35.5% last pulse at tt for a falling enable 1.25 ps before the instant (gate bench, development run at tt on the schematic, extracted tank). A third MOS latch ahead of the gating latch, so that the decision had a full period, still gave 42.3% at tt for the same edge and 17.5% at ss_hot for a rising enable 1 ps after the instant.

Two causes were measured. A stacked CML latch with 0.5 V of swing regenerated with a time constant of 39 ps at tt and 74 ps at ss_hot (one latch with a static clock in hold, growth from 4 mV to 30 mV), because its cross-coupled pair ran at a loop gain of 1.7 with 0.25 V of overdrive and its tail near the edge of saturation. And the clock from the buffer is close to a sine of 0.42 V differential peak, so the track pair still carried a tenth of the tail current at the clock's peak, and more on its edges, while its input was fully switched. The input then pushed a near-balanced latch through its hold, and each next latch sampled its predecessor while that was still moving. The bench saw this as a second decision instant 3 to 20 ps from the first latch's, where the gating latch held a half level when the output gate opened. Stronger clock buffers, wider clock switches, clock delays between stages and five MOS latches moved that window without closing it (16% at ss_hot in one of them).

Fix: every latch holds with an npn13G2 cross-coupled pair on its own 300 uA tail, never switched, and its 500 uA track current is steered by the clock into the input pair or dumped to vdd. With 100 ohm in each base (naplo_gate-hbt-operating-point.md) the pair regenerates with a time constant of 13 ps at tt, 19 ps at ss_hot, 9 ps at ff_cold and 12 ps at ss_cold, and its emitters keep 0.17 V of headroom even at 1.14 V and -40 C because no clock switch sits under them (one latch with a static clock in hold). The bench now finds the gating latch's decision instant within 0.6 ps of the first latch's at every corner, and the shortest pulse is 47.9% at tt, 46.37% at ss_hot and 48.43% at ff_cold (gate bench, `signoff sim signoff/naplo.toml gate`, schematic with the extracted tank).
