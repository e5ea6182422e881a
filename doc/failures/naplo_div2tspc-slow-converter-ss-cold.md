# naplo_div2tspc: converter too slow at ss, 1.14 V, -40 C

At the slow and cold crossing (ss, 1.14 V, -40 C, wcs passives) the divider bench counted wrong. The divide-by-4 output ran at 1.2846 GHz instead of 1.28 GHz at a 5.12 GHz input, fb was high for 70% of its period, and at 6 GHz the chain did not divide at all, even with 0.8 V differential peak at the input (divider bench, crossing configuration, corner ss_cold). A copy of the bench that saved the converter's nodes showed the cause. The CML output swung only 0.35 V peak to peak on each side, the self-biased first inverter gave about unity gain at 2.56 GHz, and the TSPC clock reached only 0.15 to 1.0 V at 5.12 GHz and 0.24 to 0.96 V at 6 GHz.

Doubling the converter's inverters made it worse, because each stage then loaded the one before it as much as before while the CML output carried more capacitance. Stronger TSPC stacks also made it worse, by loading the clock. Two things helped. The 1 um x 76 um bias resistors (R1, R2) put several fF of poly capacitance on ap and bp, and the 0.5 um x 38 um form of the same 20 kohm carries about a quarter of it. A larger CML swing helped most, which is in naplo_div2cml-swing-at-cold.md.

With both changes the chain divides at ss_cold from 4.5 GHz at 0.20 V differential peak, and at 6 GHz from 0.5 V (divider bench, crossing configuration, ss_cold).
