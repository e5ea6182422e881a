v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=tankp}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=tankn}
C {ipin.sym} -300 -320 0 0 {name=p2 lab=vctrl}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=b0}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=b1}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=b2}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=b3}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=b4}
C {iopin.sym} -300 -80 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0p model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X
* 1 units of 24 ff, 9.5 ff differential a unit}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=s0p}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C0n model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X
* 1 units of 24 ff, 9.5 ff differential a unit}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=tankn}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=s0n}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R0p w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* about 100 kohm, holds the open switch at the tank's dc level}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=tankp}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=s0p}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R0n w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* about 100 kohm, holds the open switch at the tank's dc level}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=tankn}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=s0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M0s l=0.13u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
* 1 units of 9 um, about 80 ohm a unit for q near 35}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=s0p}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=b0}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=s0n}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {lab_pin.sym} 1020 -30 0 0 {name=l13 lab=s0p}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=b0}
C {lab_pin.sym} 1020 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=s0n}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=b0}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1p model=cap_cmim w=4.0e-6 l=4.0e-6 m=2 spiceprefix=X
* 2 units of 24 ff, 9.5 ff differential a unit}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=tankp}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=s1p}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C1n model=cap_cmim w=4.0e-6 l=4.0e-6 m=2 spiceprefix=X
* 2 units of 24 ff, 9.5 ff differential a unit}
C {lab_pin.sym} 200 170 0 0 {name=l23 lab=tankn}
C {lab_pin.sym} 200 230 0 0 {name=l24 lab=s1n}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R1p w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* about 100 kohm, holds the open switch at the tank's dc level}
C {lab_pin.sym} 400 170 0 0 {name=l25 lab=tankp}
C {lab_pin.sym} 400 230 0 0 {name=l26 lab=s1p}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R1n w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* about 100 kohm, holds the open switch at the tank's dc level}
C {lab_pin.sym} 600 170 0 0 {name=l27 lab=tankn}
C {lab_pin.sym} 600 230 0 0 {name=l28 lab=s1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M1s l=0.13u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
* 2 units of 9 um, about 80 ohm a unit for q near 35}
C {lab_pin.sym} 820 170 0 0 {name=l29 lab=s1p}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=b1}
C {lab_pin.sym} 820 230 0 0 {name=l31 lab=s1n}
C {lab_pin.sym} 820 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M1p l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {lab_pin.sym} 1020 170 0 0 {name=l33 lab=s1p}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 1020 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M1n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=s1n}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=b1}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2p model=cap_cmim w=4.0e-6 l=4.0e-6 m=4 spiceprefix=X
* 4 units of 24 ff, 9.5 ff differential a unit}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=tankp}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=s2p}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C2n model=cap_cmim w=4.0e-6 l=4.0e-6 m=4 spiceprefix=X
* 4 units of 24 ff, 9.5 ff differential a unit}
C {lab_pin.sym} 200 370 0 0 {name=l43 lab=tankn}
C {lab_pin.sym} 200 430 0 0 {name=l44 lab=s2n}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R2p w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* about 100 kohm, holds the open switch at the tank's dc level}
C {lab_pin.sym} 400 370 0 0 {name=l45 lab=tankp}
C {lab_pin.sym} 400 430 0 0 {name=l46 lab=s2p}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R2n w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* about 100 kohm, holds the open switch at the tank's dc level}
C {lab_pin.sym} 600 370 0 0 {name=l47 lab=tankn}
C {lab_pin.sym} 600 430 0 0 {name=l48 lab=s2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M2s l=0.13u w=36u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X
* 4 units of 9 um, about 80 ohm a unit for q near 35}
C {lab_pin.sym} 820 370 0 0 {name=l49 lab=s2p}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 820 430 0 0 {name=l51 lab=s2n}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M2p l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {lab_pin.sym} 1020 370 0 0 {name=l53 lab=s2p}
C {lab_pin.sym} 980 400 0 0 {name=l54 lab=b2}
C {lab_pin.sym} 1020 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M2n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=s2n}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=b2}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C3p model=cap_cmim w=4.0e-6 l=4.0e-6 m=8 spiceprefix=X
* 8 units of 24 ff, 9.5 ff differential a unit}
C {lab_pin.sym} 0 570 0 0 {name=l61 lab=tankp}
C {lab_pin.sym} 0 630 0 0 {name=l62 lab=s3p}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C3n model=cap_cmim w=4.0e-6 l=4.0e-6 m=8 spiceprefix=X
* 8 units of 24 ff, 9.5 ff differential a unit}
C {lab_pin.sym} 200 570 0 0 {name=l63 lab=tankn}
C {lab_pin.sym} 200 630 0 0 {name=l64 lab=s3n}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R3p w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* about 100 kohm, holds the open switch at the tank's dc level}
C {lab_pin.sym} 400 570 0 0 {name=l65 lab=tankp}
C {lab_pin.sym} 400 630 0 0 {name=l66 lab=s3p}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R3n w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* about 100 kohm, holds the open switch at the tank's dc level}
C {lab_pin.sym} 600 570 0 0 {name=l67 lab=tankn}
C {lab_pin.sym} 600 630 0 0 {name=l68 lab=s3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M3s l=0.13u w=72u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X
* 8 units of 9 um, about 80 ohm a unit for q near 35}
C {lab_pin.sym} 820 570 0 0 {name=l69 lab=s3p}
C {lab_pin.sym} 780 600 0 0 {name=l70 lab=b3}
C {lab_pin.sym} 820 630 0 0 {name=l71 lab=s3n}
C {lab_pin.sym} 820 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M3p l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {lab_pin.sym} 1020 570 0 0 {name=l73 lab=s3p}
C {lab_pin.sym} 980 600 0 0 {name=l74 lab=b3}
C {lab_pin.sym} 1020 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M3n l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=s3n}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=b3}
C {lab_pin.sym} 1220 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C4p model=cap_cmim w=4.0e-6 l=4.0e-6 m=16 spiceprefix=X
* 16 units of 24 ff, 9.5 ff differential a unit}
C {lab_pin.sym} 0 770 0 0 {name=l81 lab=tankp}
C {lab_pin.sym} 0 830 0 0 {name=l82 lab=s4p}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=C4n model=cap_cmim w=4.0e-6 l=4.0e-6 m=16 spiceprefix=X
* 16 units of 24 ff, 9.5 ff differential a unit}
C {lab_pin.sym} 200 770 0 0 {name=l83 lab=tankn}
C {lab_pin.sym} 200 830 0 0 {name=l84 lab=s4n}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R4p w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* about 100 kohm, holds the open switch at the tank's dc level}
C {lab_pin.sym} 400 770 0 0 {name=l85 lab=tankp}
C {lab_pin.sym} 400 830 0 0 {name=l86 lab=s4p}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R4n w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* about 100 kohm, holds the open switch at the tank's dc level}
C {lab_pin.sym} 600 770 0 0 {name=l87 lab=tankn}
C {lab_pin.sym} 600 830 0 0 {name=l88 lab=s4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M4s l=0.13u w=144u ng=144 m=1 model=sg13_lv_nmos spiceprefix=X
* 16 units of 9 um, about 80 ohm a unit for q near 35}
C {lab_pin.sym} 820 770 0 0 {name=l89 lab=s4p}
C {lab_pin.sym} 780 800 0 0 {name=l90 lab=b4}
C {lab_pin.sym} 820 830 0 0 {name=l91 lab=s4n}
C {lab_pin.sym} 820 800 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M4p l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {lab_pin.sym} 1020 770 0 0 {name=l93 lab=s4p}
C {lab_pin.sym} 980 800 0 0 {name=l94 lab=b4}
C {lab_pin.sym} 1020 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M4n l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
* grounds the plate when the bit is on}
C {lab_pin.sym} 1220 770 0 0 {name=l97 lab=s4n}
C {lab_pin.sym} 1180 800 0 0 {name=l98 lab=b4}
C {lab_pin.sym} 1220 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Cf model=cap_cmim w=17.4e-6 l=17.4e-6 m=1 spiceprefix=X
* 0.45 pf fixed, sets code 0 to 5.53 ghz at mid window}
C {lab_pin.sym} 0 970 0 0 {name=l101 lab=tankp}
C {lab_pin.sym} 0 1030 0 0 {name=l102 lab=tankn}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cclp model=cap_cmim w=22.6e-6 l=22.6e-6 m=1 spiceprefix=X
* 0.77 pf coupling, about 8x the varactor}
C {lab_pin.sym} 0 1170 0 0 {name=l103 lab=tankp}
C {lab_pin.sym} 0 1230 0 0 {name=l104 lab=glp}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 1200 0 0 {name=Mvlp l=0.5u w=14u ng=7 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X
* lv slice, 100 ff in inversion, c-v step near 0.35 v}
C {lab_pin.sym} 220 1170 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 180 1200 0 0 {name=l106 lab=glp}
C {lab_pin.sym} 220 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=Rblp w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* 2.4 kohm gate bias}
C {lab_pin.sym} 400 1170 0 0 {name=l109 lab=vctrl}
C {lab_pin.sym} 400 1230 0 0 {name=l110 lab=glp}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=Ccln model=cap_cmim w=22.6e-6 l=22.6e-6 m=1 spiceprefix=X
* 0.77 pf coupling, about 8x the varactor}
C {lab_pin.sym} 800 1170 0 0 {name=l113 lab=tankn}
C {lab_pin.sym} 800 1230 0 0 {name=l114 lab=gln}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 1200 0 0 {name=Mvln l=0.5u w=14u ng=7 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X
* lv slice, 100 ff in inversion, c-v step near 0.35 v}
C {lab_pin.sym} 1020 1170 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 980 1200 0 0 {name=l116 lab=gln}
C {lab_pin.sym} 1020 1230 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=Rbln w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* 2.4 kohm gate bias}
C {lab_pin.sym} 1200 1170 0 0 {name=l119 lab=vctrl}
C {lab_pin.sym} 1200 1230 0 0 {name=l120 lab=gln}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=Cchp model=cap_cmim w=30.8e-6 l=30.8e-6 m=1 spiceprefix=X
* 1.4 pf coupling, about 8x the varactor}
C {lab_pin.sym} 0 1370 0 0 {name=l123 lab=tankp}
C {lab_pin.sym} 0 1430 0 0 {name=l124 lab=ghp}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 200 1400 0 0 {name=Mvhp l=0.75u w=52u ng=26 m=1 model=sg13_hv_nmos rfmode=1 spiceprefix=X
* hv slice, 180 ff in inversion, c-v step near 0.7 v}
C {lab_pin.sym} 220 1370 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 180 1400 0 0 {name=l126 lab=ghp}
C {lab_pin.sym} 220 1430 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 220 1400 0 0 {name=l128 lab=vss}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=Rbhp w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* 2.4 kohm gate bias}
C {lab_pin.sym} 400 1370 0 0 {name=l129 lab=vctrl}
C {lab_pin.sym} 400 1430 0 0 {name=l130 lab=ghp}
C {sg13g2_pr/cap_cmim.sym} 800 1400 0 0 {name=Cchn model=cap_cmim w=30.8e-6 l=30.8e-6 m=1 spiceprefix=X
* 1.4 pf coupling, about 8x the varactor}
C {lab_pin.sym} 800 1370 0 0 {name=l133 lab=tankn}
C {lab_pin.sym} 800 1430 0 0 {name=l134 lab=ghn}
C {sg13g2_pr/sg13_hv_rf_nmos.sym} 1000 1400 0 0 {name=Mvhn l=0.75u w=52u ng=26 m=1 model=sg13_hv_nmos rfmode=1 spiceprefix=X
* hv slice, 180 ff in inversion, c-v step near 0.7 v}
C {lab_pin.sym} 1020 1370 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 980 1400 0 0 {name=l136 lab=ghn}
C {lab_pin.sym} 1020 1430 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=Rbhn w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* 2.4 kohm gate bias}
C {lab_pin.sym} 1200 1370 0 0 {name=l139 lab=vctrl}
C {lab_pin.sym} 1200 1430 0 0 {name=l140 lab=ghn}
