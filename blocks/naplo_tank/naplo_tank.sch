v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 250 -250 250 -215 {}
N 250 -10 250 0 {}
N 250 -155 250 -110 {}
N 250 -110 250 -70 {}
N 250 -70 250 -70 {}
N 290 -100 290 -70 {}
N 290 -70 290 -40 {}
N 290 -120 290 -100 {}
N 290 -120 320 -120 {}
N 250 215 250 250 {}
N 250 0 250 10 {}
N 250 110 250 155 {}
N 250 70 250 110 {}
N 250 70 250 70 {}
N 290 70 290 100 {}
N 290 40 290 70 {}
N 290 100 290 120 {}
N 290 120 320 120 {}
N 650 -250 650 -215 {}
N 650 -10 650 0 {}
N 650 -155 650 -110 {}
N 650 -110 650 -70 {}
N 650 -70 650 -70 {}
N 690 -100 690 -70 {}
N 690 -70 690 -40 {}
N 690 -120 690 -100 {}
N 690 -120 720 -120 {}
N 650 215 650 250 {}
N 650 0 650 10 {}
N 650 110 650 155 {}
N 650 70 650 110 {}
N 650 70 650 70 {}
N 690 70 690 100 {}
N 690 40 690 70 {}
N 690 100 690 120 {}
N 690 120 720 120 {}
N 60 0 250 0 {}
N 250 0 650 0 {}
N 980 -250 980 -30 {}
N 980 30 980 250 {}
N 1420 -250 1420 -215 {}
N 1320 -250 1320 -215 {}
N 1320 -155 1320 -130 {}
N 1200 -130 1200 -110 {}
N 1200 -130 1320 -130 {}
N 1320 -130 1390 -130 {}
N 1390 -130 1420 -130 {}
N 1420 -155 1420 -130 {}
N 1420 -130 1420 -30 {}
N 1200 -80 1200 -50 {}
N 1200 -50 1200 -30 {}
N 1420 215 1420 250 {}
N 1320 215 1320 250 {}
N 1320 130 1320 155 {}
N 1200 110 1200 130 {}
N 1200 130 1320 130 {}
N 1320 130 1390 130 {}
N 1390 130 1420 130 {}
N 1420 130 1420 155 {}
N 1420 30 1420 130 {}
N 1200 50 1200 80 {}
N 1200 30 1200 50 {}
N 1160 -80 1160 0 {}
N 1160 0 1160 80 {}
N 1160 80 1160 330 {}
N 1120 330 1160 330 {}
N 1160 0 1380 0 {}
N 1420 0 1427.5 0 {}
N 1427.5 -50 1427.5 0 {}
N 1427.5 -50 1460 -50 {}
N 1860 -250 1860 -215 {}
N 1760 -250 1760 -215 {}
N 1760 -155 1760 -130 {}
N 1640 -130 1640 -110 {}
N 1640 -130 1760 -130 {}
N 1760 -130 1830 -130 {}
N 1830 -130 1860 -130 {}
N 1860 -155 1860 -130 {}
N 1860 -130 1860 -30 {}
N 1640 -80 1640 -50 {}
N 1640 -50 1640 -30 {}
N 1860 215 1860 250 {}
N 1760 215 1760 250 {}
N 1760 130 1760 155 {}
N 1640 110 1640 130 {}
N 1640 130 1760 130 {}
N 1760 130 1830 130 {}
N 1830 130 1860 130 {}
N 1860 130 1860 155 {}
N 1860 30 1860 130 {}
N 1640 50 1640 80 {}
N 1640 30 1640 50 {}
N 1600 -80 1600 0 {}
N 1600 0 1600 80 {}
N 1600 80 1600 330 {}
N 1560 330 1600 330 {}
N 1600 0 1820 0 {}
N 1860 0 1867.5 0 {}
N 1867.5 -50 1867.5 0 {}
N 1867.5 -50 1900 -50 {}
N 2300 -250 2300 -215 {}
N 2200 -250 2200 -215 {}
N 2200 -155 2200 -130 {}
N 2080 -130 2080 -110 {}
N 2080 -130 2200 -130 {}
N 2200 -130 2270 -130 {}
N 2270 -130 2300 -130 {}
N 2300 -155 2300 -130 {}
N 2300 -130 2300 -30 {}
N 2080 -80 2080 -50 {}
N 2080 -50 2080 -30 {}
N 2300 215 2300 250 {}
N 2200 215 2200 250 {}
N 2200 130 2200 155 {}
N 2080 110 2080 130 {}
N 2080 130 2200 130 {}
N 2200 130 2270 130 {}
N 2270 130 2300 130 {}
N 2300 130 2300 155 {}
N 2300 30 2300 130 {}
N 2080 50 2080 80 {}
N 2080 30 2080 50 {}
N 2040 -80 2040 0 {}
N 2040 0 2040 80 {}
N 2040 80 2040 330 {}
N 2000 330 2040 330 {}
N 2040 0 2260 0 {}
N 2300 0 2307.5 0 {}
N 2307.5 -50 2307.5 0 {}
N 2307.5 -50 2340 -50 {}
N 2740 -250 2740 -215 {}
N 2640 -250 2640 -215 {}
N 2640 -155 2640 -130 {}
N 2520 -130 2520 -110 {}
N 2520 -130 2640 -130 {}
N 2640 -130 2710 -130 {}
N 2710 -130 2740 -130 {}
N 2740 -155 2740 -130 {}
N 2740 -130 2740 -30 {}
N 2520 -80 2520 -50 {}
N 2520 -50 2520 -30 {}
N 2740 215 2740 250 {}
N 2640 215 2640 250 {}
N 2640 130 2640 155 {}
N 2520 110 2520 130 {}
N 2520 130 2640 130 {}
N 2640 130 2710 130 {}
N 2710 130 2740 130 {}
N 2740 130 2740 155 {}
N 2740 30 2740 130 {}
N 2520 50 2520 80 {}
N 2520 30 2520 50 {}
N 2480 -80 2480 0 {}
N 2480 0 2480 80 {}
N 2480 80 2480 330 {}
N 2440 330 2480 330 {}
N 2480 0 2700 0 {}
N 2740 0 2747.5 0 {}
N 2747.5 -50 2747.5 0 {}
N 2747.5 -50 2780 -50 {}
N 3180 -250 3180 -215 {}
N 3080 -250 3080 -215 {}
N 3080 -155 3080 -130 {}
N 2960 -130 2960 -110 {}
N 2960 -130 3080 -130 {}
N 3080 -130 3150 -130 {}
N 3150 -130 3180 -130 {}
N 3180 -155 3180 -130 {}
N 3180 -130 3180 -30 {}
N 2960 -80 2960 -50 {}
N 2960 -50 2960 -30 {}
N 3180 215 3180 250 {}
N 3080 215 3080 250 {}
N 3080 130 3080 155 {}
N 2960 110 2960 130 {}
N 2960 130 3080 130 {}
N 3080 130 3150 130 {}
N 3150 130 3180 130 {}
N 3180 130 3180 155 {}
N 3180 30 3180 130 {}
N 2960 50 2960 80 {}
N 2960 30 2960 50 {}
N 2920 -80 2920 0 {}
N 2920 0 2920 80 {}
N 2920 80 2920 330 {}
N 2880 330 2920 330 {}
N 2920 0 3140 0 {}
N 3180 0 3187.5 0 {}
N 3187.5 -50 3187.5 0 {}
N 3187.5 -50 3220 -50 {}
N 250 -250 310 -250 {}
N 310 -250 650 -250 {}
N 650 -250 980 -250 {}
N 980 -250 1320 -250 {}
N 1320 -250 1420 -250 {}
N 1420 -250 1760 -250 {}
N 1760 -250 1860 -250 {}
N 1860 -250 2200 -250 {}
N 2200 -250 2300 -250 {}
N 2300 -250 2640 -250 {}
N 2640 -250 2740 -250 {}
N 2740 -250 3080 -250 {}
N 3080 -250 3180 -250 {}
N 3180 -250 3410 -250 {}
N 250 250 310 250 {}
N 310 250 650 250 {}
N 650 250 980 250 {}
N 980 250 1320 250 {}
N 1320 250 1420 250 {}
N 1420 250 1760 250 {}
N 1760 250 1860 250 {}
N 1860 250 2200 250 {}
N 2200 250 2300 250 {}
N 2300 250 2640 250 {}
N 2640 250 2740 250 {}
N 2740 250 3080 250 {}
N 3080 250 3180 250 {}
N 3180 250 3410 250 {}
T {0.82 pf coupling,
about 8x the varactor} 230 -152 0 1 0.2 0.2 {}
T {lv slice, 100 ff
in inversion, c-v step
near 0.35 v} 355 -100 0 0 0.2 0.2 {}
T {2.4 kohm gate bias} 230 -90 0 1 0.2 0.2 {}
T {0.82 pf coupling,
about 8x the varactor} 230 120 0 1 0.2 0.2 {}
T {lv slice, 100 ff
in inversion, c-v step
near 0.35 v} 355 64 0 0 0.2 0.2 {}
T {2.4 kohm gate bias} 230 80 0 1 0.2 0.2 {}
T {1.4 pf coupling,
about 8x the varactor} 630 -152 0 1 0.2 0.2 {}
T {hv slice, 180 ff
in inversion, c-v step
near 0.7 v} 755 -100 0 0 0.2 0.2 {}
T {2.4 kohm gate bias} 630 -90 0 1 0.2 0.2 {}
T {1.4 pf coupling,
about 8x the varactor} 630 120 0 1 0.2 0.2 {}
T {hv slice, 180 ff
in inversion, c-v step
near 0.7 v} 755 64 0 0 0.2 0.2 {}
T {2.4 kohm gate bias} 630 80 0 1 0.2 0.2 {}
T {varactor slices, gates on vctrl through rppd, junctions at vss} 220 -325 0 0 0.3 0.3 {}
T {lv} 250 -290 0 0 0.3 0.3 {}
T {hv} 650 -290 0 0 0.3 0.3 {}
T {0.45 pf fixed, sets
code 0 to 5.53 ghz
at mid window} 995 45 0 0 0.2 0.2 {}
T {fixed} 950 -290 0 0 0.3 0.3 {}
T {1 unit of 24 ff,
9.5 ff differential a unit} 1435 -145 0 0 0.2 0.2 {}
T {1 unit of 9 um, about
80 ohm a unit for q near 35} 1435 45 0 0 0.2 0.2 {}
T {bit 0} 1160 -290 0 0 0.3 0.3 {}
T {2 units of 24 ff,
9.5 ff differential a unit} 1875 -145 0 0 0.2 0.2 {}
T {2 units of 9 um, about
80 ohm a unit for q near 35} 1875 45 0 0 0.2 0.2 {}
T {bit 1} 1600 -290 0 0 0.3 0.3 {}
T {4 units of 24 ff,
9.5 ff differential a unit} 2315 -145 0 0 0.2 0.2 {}
T {4 units of 9 um, about
80 ohm a unit for q near 35} 2315 45 0 0 0.2 0.2 {}
T {bit 2} 2040 -290 0 0 0.3 0.3 {}
T {8 units of 24 ff,
9.5 ff differential a unit} 2755 -145 0 0 0.2 0.2 {}
T {8 units of 9 um, about
80 ohm a unit for q near 35} 2755 45 0 0 0.2 0.2 {}
T {bit 3} 2480 -290 0 0 0.3 0.3 {}
T {16 units of 24 ff,
9.5 ff differential a unit} 3195 -145 0 0 0.2 0.2 {}
T {16 units of 9 um, about
80 ohm a unit for q near 35} 3195 45 0 0 0.2 0.2 {}
T {bit 4} 2920 -290 0 0 0.3 0.3 {}
T {binary bank, a set bit closes the series switch and grounds both plates} 1160 -325 0 0 0.3 0.3 {}
T {in every bit the rppd of about 100 kohm holds the
open switch at the tank's dc level, and the grounding
switches ground the plates when the bit is on} 860 270 0 0 0.2 0.2 {}
C {iopin.sym} 3410 -250 0 0 {name=p0 lab=tankp}
C {iopin.sym} 3410 250 0 0 {name=p1 lab=tankn}
C {ipin.sym} 60 0 0 0 {name=p2 lab=vctrl}
C {ipin.sym} 1120 330 0 0 {name=p3 lab=b0}
C {ipin.sym} 1560 330 0 0 {name=p4 lab=b1}
C {ipin.sym} 2000 330 0 0 {name=p5 lab=b2}
C {ipin.sym} 2440 330 0 0 {name=p6 lab=b3}
C {ipin.sym} 2880 330 0 0 {name=p7 lab=b4}
C {iopin.sym} 60 330 0 1 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 250 -185 0 0 {name=Cclp model=cap_cmim w=23.3e-6 l=23.3e-6 m=1 spiceprefix=X
* 0.82 pf coupling, about 7.5x the varactor with its wiring}
C {sg13g2_pr/rppd.sym} 250 -40 2 0 {name=Rblp w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 2.4 kohm gate bias}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 270 -70 0 0 {name=Mvlp l=0.5u w=14u ng=7 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X
* lv slice, 100 ff in inversion, c-v step near 0.35 v}
C {sg13g2_pr/cap_cmim.sym} 250 185 2 1 {name=Ccln model=cap_cmim w=23.3e-6 l=23.3e-6 m=1 spiceprefix=X
* 0.82 pf coupling, about 7.5x the varactor with its wiring}
C {sg13g2_pr/rppd.sym} 250 40 0 1 {name=Rbln w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 2.4 kohm gate bias}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 270 70 2 1 {name=Mvln l=0.5u w=14u ng=7 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X
* lv slice, 100 ff in inversion, c-v step near 0.35 v}
C {sg13g2_pr/cap_cmim.sym} 650 -185 0 0 {name=Cchp model=cap_cmim w=30.8e-6 l=30.8e-6 m=1 spiceprefix=X
* 1.4 pf coupling, about 8x the varactor}
C {sg13g2_pr/rppd.sym} 650 -40 2 0 {name=Rbhp w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 2.4 kohm gate bias}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 670 -70 0 0 {name=Mvhp l=0.75u w=52u ng=26 m=1 model=sg13_hv_nmos rfmode=1 spiceprefix=X
* hv slice, 180 ff in inversion, c-v step near 0.7 v}
C {sg13g2_pr/cap_cmim.sym} 650 185 2 1 {name=Cchn model=cap_cmim w=30.8e-6 l=30.8e-6 m=1 spiceprefix=X
* 1.4 pf coupling, about 8x the varactor}
C {sg13g2_pr/rppd.sym} 650 40 0 1 {name=Rbhn w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 2.4 kohm gate bias}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 670 70 2 1 {name=Mvhn l=0.75u w=52u ng=26 m=1 model=sg13_hv_nmos rfmode=1 spiceprefix=X
* hv slice, 180 ff in inversion, c-v step near 0.7 v}
C {sg13g2_pr/cap_cmim.sym} 980 0 0 0 {name=Cf model=cap_cmim w=17.4e-6 l=17.4e-6 m=1 spiceprefix=X
* 0.45 pf fixed, sets code 0 to 5.53 ghz at mid window}
C {sg13g2_pr/cap_cmim.sym} 1420 -185 0 0 {name=C0p model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X
* 1 units of 24 ff, 9.5 ff differential a unit}
C {sg13g2_pr/rppd.sym} 1320 -185 0 1 {name=R0p w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* about 100 kohm, holds the open switch at the tank's dc level}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -80 0 0 {name=M0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {sg13g2_pr/cap_cmim.sym} 1420 185 2 1 {name=C0n model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X
* 1 units of 24 ff, 9.5 ff differential a unit}
C {sg13g2_pr/rppd.sym} 1320 185 2 0 {name=R0n w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* about 100 kohm, holds the open switch at the tank's dc level}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 80 2 1 {name=M0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M0s l=0.13u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
* 1 units of 9 um, about 80 ohm a unit for q near 35}
C {sg13g2_pr/cap_cmim.sym} 1860 -185 0 0 {name=C1p model=cap_cmim w=4.0e-6 l=4.0e-6 m=2 spiceprefix=X
* 2 units of 24 ff, 9.5 ff differential a unit}
C {sg13g2_pr/rppd.sym} 1760 -185 0 1 {name=R1p w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* about 100 kohm, holds the open switch at the tank's dc level}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -80 0 0 {name=M1p l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {sg13g2_pr/cap_cmim.sym} 1860 185 2 1 {name=C1n model=cap_cmim w=4.0e-6 l=4.0e-6 m=2 spiceprefix=X
* 2 units of 24 ff, 9.5 ff differential a unit}
C {sg13g2_pr/rppd.sym} 1760 185 2 0 {name=R1n w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* about 100 kohm, holds the open switch at the tank's dc level}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 80 2 1 {name=M1n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 0 0 0 {name=M1s l=0.13u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
* 2 units of 9 um, about 80 ohm a unit for q near 35}
C {sg13g2_pr/cap_cmim.sym} 2300 -185 0 0 {name=C2p model=cap_cmim w=4.0e-6 l=4.0e-6 m=4 spiceprefix=X
* 4 units of 24 ff, 9.5 ff differential a unit}
C {sg13g2_pr/rppd.sym} 2200 -185 0 1 {name=R2p w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* about 100 kohm, holds the open switch at the tank's dc level}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -80 0 0 {name=M2p l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {sg13g2_pr/cap_cmim.sym} 2300 185 2 1 {name=C2n model=cap_cmim w=4.0e-6 l=4.0e-6 m=4 spiceprefix=X
* 4 units of 24 ff, 9.5 ff differential a unit}
C {sg13g2_pr/rppd.sym} 2200 185 2 0 {name=R2n w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* about 100 kohm, holds the open switch at the tank's dc level}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 80 2 1 {name=M2n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 0 0 0 {name=M2s l=0.13u w=36u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X
* 4 units of 9 um, about 80 ohm a unit for q near 35}
C {sg13g2_pr/cap_cmim.sym} 2740 -185 0 0 {name=C3p model=cap_cmim w=4.0e-6 l=4.0e-6 m=8 spiceprefix=X
* 8 units of 24 ff, 9.5 ff differential a unit}
C {sg13g2_pr/rppd.sym} 2640 -185 0 1 {name=R3p w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* about 100 kohm, holds the open switch at the tank's dc level}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -80 0 0 {name=M3p l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {sg13g2_pr/cap_cmim.sym} 2740 185 2 1 {name=C3n model=cap_cmim w=4.0e-6 l=4.0e-6 m=8 spiceprefix=X
* 8 units of 24 ff, 9.5 ff differential a unit}
C {sg13g2_pr/rppd.sym} 2640 185 2 0 {name=R3n w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* about 100 kohm, holds the open switch at the tank's dc level}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 80 2 1 {name=M3n l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 0 0 0 {name=M3s l=0.13u w=72u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X
* 8 units of 9 um, about 80 ohm a unit for q near 35}
C {sg13g2_pr/cap_cmim.sym} 3180 -185 0 0 {name=C4p model=cap_cmim w=4.0e-6 l=4.0e-6 m=16 spiceprefix=X
* 16 units of 24 ff, 9.5 ff differential a unit}
C {sg13g2_pr/rppd.sym} 3080 -185 0 1 {name=R4p w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* about 100 kohm, holds the open switch at the tank's dc level}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 -80 0 0 {name=M4p l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {sg13g2_pr/cap_cmim.sym} 3180 185 2 1 {name=C4n model=cap_cmim w=4.0e-6 l=4.0e-6 m=16 spiceprefix=X
* 16 units of 24 ff, 9.5 ff differential a unit}
C {sg13g2_pr/rppd.sym} 3080 185 2 0 {name=R4n w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* about 100 kohm, holds the open switch at the tank's dc level}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 80 2 1 {name=M4n l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 0 0 0 {name=M4s l=0.13u w=144u ng=144 m=1 model=sg13_lv_nmos spiceprefix=X
* 16 units of 9 um, about 80 ohm a unit for q near 35}
C {lab_pin.sym} 320 -120 2 0 {name=l1 lab=vss}
C {lab_wire.sym} 250 -110 0 0 {name=l2 lab=glp}
C {lab_pin.sym} 320 120 2 0 {name=l3 lab=vss}
C {lab_wire.sym} 250 110 0 0 {name=l4 lab=gln}
C {lab_pin.sym} 720 -120 2 0 {name=l5 lab=vss}
C {lab_wire.sym} 650 -110 0 0 {name=l6 lab=ghp}
C {lab_pin.sym} 720 120 2 0 {name=l7 lab=vss}
C {lab_wire.sym} 650 110 0 0 {name=l8 lab=ghn}
C {lab_pin.sym} 1200 -30 2 0 {name=l9 lab=vss}
C {lab_wire.sym} 1390 -130 0 0 {name=l10 lab=s0p}
C {lab_pin.sym} 1200 30 2 0 {name=l11 lab=vss}
C {lab_wire.sym} 1390 130 0 0 {name=l12 lab=s0n}
C {lab_pin.sym} 1460 -50 2 0 {name=l13 lab=vss}
C {lab_pin.sym} 1640 -30 2 0 {name=l14 lab=vss}
C {lab_wire.sym} 1830 -130 0 0 {name=l15 lab=s1p}
C {lab_pin.sym} 1640 30 2 0 {name=l16 lab=vss}
C {lab_wire.sym} 1830 130 0 0 {name=l17 lab=s1n}
C {lab_pin.sym} 1900 -50 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 2080 -30 2 0 {name=l19 lab=vss}
C {lab_wire.sym} 2270 -130 0 0 {name=l20 lab=s2p}
C {lab_pin.sym} 2080 30 2 0 {name=l21 lab=vss}
C {lab_wire.sym} 2270 130 0 0 {name=l22 lab=s2n}
C {lab_pin.sym} 2340 -50 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 2520 -30 2 0 {name=l24 lab=vss}
C {lab_wire.sym} 2710 -130 0 0 {name=l25 lab=s3p}
C {lab_pin.sym} 2520 30 2 0 {name=l26 lab=vss}
C {lab_wire.sym} 2710 130 0 0 {name=l27 lab=s3n}
C {lab_pin.sym} 2780 -50 2 0 {name=l28 lab=vss}
C {lab_pin.sym} 2960 -30 2 0 {name=l29 lab=vss}
C {lab_wire.sym} 3150 -130 0 0 {name=l30 lab=s4p}
C {lab_pin.sym} 2960 30 2 0 {name=l31 lab=vss}
C {lab_wire.sym} 3150 130 0 0 {name=l32 lab=s4n}
C {lab_pin.sym} 3220 -50 2 0 {name=l33 lab=vss}
C {lab_wire.sym} 310 -250 0 0 {name=l34 lab=tankp}
C {lab_wire.sym} 310 250 0 0 {name=l35 lab=tankn}
