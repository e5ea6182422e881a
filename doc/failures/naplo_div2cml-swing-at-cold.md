# naplo_div2cml: too little swing and sensitivity at the crossings

The bias's beta multiplier gives 31.7 uA instead of 50 uA at ss, 1.14 V, -40 C (bias bench, crossing ss_cold). The latches then carried 1.10 mA together and their outputs swung 0.35 V peak to peak on each side, too little for the CMOS converter behind them (naplo_div2tspc-slow-converter-ss-cold.md). A higher mirror ratio alone did little, because the 24 tail units already sat near the edge of saturation: in copies of the divider bench with variants side by side, each from its own bias cell, 32 units gave 1.21 mA and 40 units 1.32 mA at ss_cold. The same copies showed the first cut short of sensitivity elsewhere. At ss_hot the divider bench found the chain dividing at 4.5 and 6 GHz only from 0.44 V differential peak, against 0.45 V of tank swing at code 31 at the top of the window (vco bench, ss_hot). At ff, 1.14 V, 125 C it counted 3 edges for 6.75 at 4.5 GHz with 0.36 V.

The tails were widened to 36 units and the loads raised to 770 ohm (rppd 2 um x 5.6 um). The divider bench now finds the chain dividing at 4.5 GHz from 0.28 V at tt, 0.24 V at ss_hot, 0.20 V at ss_cold and 0.40 V at ff_hot_low, and draws 2.04 mA at tt instead of 1.73 mA (divider bench, tt and ss_hot, and the crossing configuration).
