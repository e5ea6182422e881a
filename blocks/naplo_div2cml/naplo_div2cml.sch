v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outip}
C {opin.sym} -400 200 0 0 {name=p6 lab=outin}
C {opin.sym} -400 240 0 0 {name=p7 lab=outqp}
C {opin.sym} -400 280 0 0 {name=p8 lab=outqn}
C {iopin.sym} -400 320 0 0 {name=p9 lab=ib}
C {ipin.sym} -400 360 0 0 {name=p10 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* bias diode, 50 uA at about 0.55 V}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* power-down, pulls the mirror gates to vss}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=ib}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.3u w=2u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X
* master tail, 36:1, wide so it keeps its current on little headroom at 1.14 V}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=tailm}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=0.3u w=2u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X
* slave tail, as m3}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=tails}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* divider switch, opens in power-down}
C {lab_pin.sym} 20 830 0 0 {name=l17 lab=vtop}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 20 770 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R1 w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1
* clock bias about 0.9 V at 45 uA}
C {lab_pin.sym} 0 970 0 0 {name=l21 lab=vtop}
C {lab_pin.sym} 0 1030 0 0 {name=l22 lab=vcm}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R2 w=1u l=76u model=rppd body=vss spiceprefix=X b=0 m=1
* lower leg of the clock bias}
C {lab_pin.sym} 0 1170 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 0 1230 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X
* clock bias decoupling}
C {lab_pin.sym} 0 1370 0 0 {name=l25 lab=vcm}
C {lab_pin.sym} 0 1430 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X
* input coupling, about 3x the clock node so the tank sees 20 fF}
C {lab_pin.sym} 0 1570 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 0 1630 0 0 {name=l28 lab=clkp}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C3 model=cap_cmim w=7u l=7u m=1 spiceprefix=X
* as c2}
C {lab_pin.sym} 0 1770 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 0 1830 0 0 {name=l30 lab=clkn}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=R3 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1
* 10 kohm, high-pass corner near 150 MHz}
C {lab_pin.sym} 0 1970 0 0 {name=l31 lab=clkp}
C {lab_pin.sym} 0 2030 0 0 {name=l32 lab=vcm}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=R4 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1
* as r3}
C {lab_pin.sym} 0 2170 0 0 {name=l33 lab=clkn}
C {lab_pin.sym} 0 2230 0 0 {name=l34 lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* clock switch, no wider to keep the tank load low}
C {lab_pin.sym} 20 2370 0 0 {name=l35 lab=srcm}
C {lab_pin.sym} -20 2400 0 0 {name=l36 lab=clkp}
C {lab_pin.sym} 20 2430 0 0 {name=l37 lab=tailm}
C {lab_pin.sym} 20 2400 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m6}
C {lab_pin.sym} 320 -30 0 0 {name=l39 lab=holdm}
C {lab_pin.sym} 280 0 0 0 {name=l40 lab=clkn}
C {lab_pin.sym} 320 30 0 0 {name=l41 lab=tailm}
C {lab_pin.sym} 320 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* track pair, narrower than the hold pair}
C {lab_pin.sym} 320 170 0 0 {name=l43 lab=outqn}
C {lab_pin.sym} 280 200 0 0 {name=l44 lab=outin}
C {lab_pin.sym} 320 230 0 0 {name=l45 lab=srcm}
C {lab_pin.sym} 320 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M9 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m8}
C {lab_pin.sym} 320 370 0 0 {name=l47 lab=outqp}
C {lab_pin.sym} 280 400 0 0 {name=l48 lab=outip}
C {lab_pin.sym} 320 430 0 0 {name=l49 lab=srcm}
C {lab_pin.sym} 320 400 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=M10 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair, regenerates so the divider starts from its symmetric state}
C {lab_pin.sym} 320 570 0 0 {name=l51 lab=outqn}
C {lab_pin.sym} 280 600 0 0 {name=l52 lab=outqp}
C {lab_pin.sym} 320 630 0 0 {name=l53 lab=holdm}
C {lab_pin.sym} 320 600 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M11 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m10}
C {lab_pin.sym} 320 770 0 0 {name=l55 lab=outqp}
C {lab_pin.sym} 280 800 0 0 {name=l56 lab=outqn}
C {lab_pin.sym} 320 830 0 0 {name=l57 lab=holdm}
C {lab_pin.sym} 320 800 0 0 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=R5 w=2u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1
* 770 ohm, swing for the cmos converter at ss, -40 C}
C {lab_pin.sym} 300 970 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 300 1030 0 0 {name=l60 lab=outqp}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=R6 w=2u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1
* as r5}
C {lab_pin.sym} 300 1170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 300 1230 0 0 {name=l62 lab=outqn}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=M12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m6}
C {lab_pin.sym} 320 1370 0 0 {name=l63 lab=srcs}
C {lab_pin.sym} 280 1400 0 0 {name=l64 lab=clkn}
C {lab_pin.sym} 320 1430 0 0 {name=l65 lab=tails}
C {lab_pin.sym} 320 1400 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m6}
C {lab_pin.sym} 320 1570 0 0 {name=l67 lab=holds}
C {lab_pin.sym} 280 1600 0 0 {name=l68 lab=clkp}
C {lab_pin.sym} 320 1630 0 0 {name=l69 lab=tails}
C {lab_pin.sym} 320 1600 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=M14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m8}
C {lab_pin.sym} 320 1770 0 0 {name=l71 lab=outin}
C {lab_pin.sym} 280 1800 0 0 {name=l72 lab=outqp}
C {lab_pin.sym} 320 1830 0 0 {name=l73 lab=srcs}
C {lab_pin.sym} 320 1800 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=M15 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m8}
C {lab_pin.sym} 320 1970 0 0 {name=l75 lab=outip}
C {lab_pin.sym} 280 2000 0 0 {name=l76 lab=outqn}
C {lab_pin.sym} 320 2030 0 0 {name=l77 lab=srcs}
C {lab_pin.sym} 320 2000 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=M16 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m10}
C {lab_pin.sym} 320 2170 0 0 {name=l79 lab=outin}
C {lab_pin.sym} 280 2200 0 0 {name=l80 lab=outip}
C {lab_pin.sym} 320 2230 0 0 {name=l81 lab=holds}
C {lab_pin.sym} 320 2200 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=M17 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m10}
C {lab_pin.sym} 320 2370 0 0 {name=l83 lab=outip}
C {lab_pin.sym} 280 2400 0 0 {name=l84 lab=outin}
C {lab_pin.sym} 320 2430 0 0 {name=l85 lab=holds}
C {lab_pin.sym} 320 2400 0 0 {name=l86 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R7 w=2u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1
* as r5}
C {lab_pin.sym} 600 -30 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l88 lab=outip}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R8 w=2u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1
* as r5}
C {lab_pin.sym} 600 170 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 600 230 0 0 {name=l90 lab=outin}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X
* coupling plate and wire to both latches}
C {lab_pin.sym} 600 370 0 0 {name=l91 lab=clkp}
C {lab_pin.sym} 600 430 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X
* as c4}
C {lab_pin.sym} 600 570 0 0 {name=l93 lab=clkn}
C {lab_pin.sym} 600 630 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X
* cross wiring between the latches}
C {lab_pin.sym} 600 770 0 0 {name=l95 lab=outqp}
C {lab_pin.sym} 600 830 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X
* as c6}
C {lab_pin.sym} 600 970 0 0 {name=l97 lab=outqn}
C {lab_pin.sym} 600 1030 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X
* as c6}
C {lab_pin.sym} 600 1170 0 0 {name=l99 lab=outip}
C {lab_pin.sym} 600 1230 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=C9 model=cparasitic C=4f spiceprefix=X
* routed round the latch, so one side is longer}
C {lab_pin.sym} 600 1370 0 0 {name=l101 lab=outin}
C {lab_pin.sym} 600 1430 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X
* tail wire}
C {lab_pin.sym} 600 1570 0 0 {name=l103 lab=tailm}
C {lab_pin.sym} 600 1630 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X
* tail wire}
C {lab_pin.sym} 600 1770 0 0 {name=l105 lab=tails}
C {lab_pin.sym} 600 1830 0 0 {name=l106 lab=vss}
