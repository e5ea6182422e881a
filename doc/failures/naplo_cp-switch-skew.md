# naplo_cp: down switch opened 25 ps after the up switch

The switch gates were driven by and2_1 cells for up and dn and or2_2 cells for upb and dnb. The or2 path was slower than the and2 path, so the down switch opened about 25 ps after the up switch. Together with the dump node sitting about 20 mV below vctrl this gave a static phase error of -48.8 ps (pump_survey bench, tt, schematic).

The fix drives each of the four switch gates from one transistor-level gate that also takes hold (nor2 for the nmos switches, nand2 for the pmos switches). Each gate is strong in the direction that turns its switch on, so the nmos pair crosses at about 0.71 V and the pmos pair at about 0.40 V and each pair makes before it breaks. A first sizing with a 1.5 um pull-up in the down nand left the down switch opening 41 ps late, and the pull-up was doubled to 3 um. The steering crossings of the two pairs now agree within 2.5 ps at both edges, and the static phase error is -14.1 ps (pump_survey bench, tt, schematic). A faster buffer tail (three times the nmos tail and twice the pmos tail) cut the dump offset from 19 mV to 14 mV but moved the aligned charge by only 0.5 fC, so the buffer was left as it was and the remaining error is not from the dump offset.
