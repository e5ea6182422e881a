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
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
C {ipin.sym} -400 200 0 0 {name=p6 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
* supply switch, wide so the first trip point stays with the second}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=vsw}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X
* coupling, the cml common mode is far above the trip point}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X
* as c1}
C {lab_pin.sym} 0 370 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 0 430 0 0 {name=l8 lab=an}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1
* 20 kohm, biases the input at the trip point; narrow, for less capacitance on ap and bp}
C {lab_pin.sym} 0 570 0 0 {name=l9 lab=ap}
C {lab_pin.sym} 0 630 0 0 {name=l10 lab=bp}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1
* as r1}
C {lab_pin.sym} 0 770 0 0 {name=l11 lab=an}
C {lab_pin.sym} 0 830 0 0 {name=l12 lab=bn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* first gain stage, 2:1 puts the trip point mid-supply}
C {lab_pin.sym} 20 1030 0 0 {name=l13 lab=bp}
C {lab_pin.sym} -20 1000 0 0 {name=l14 lab=ap}
C {lab_pin.sym} 20 970 0 0 {name=l15 lab=vsw}
C {lab_pin.sym} 20 1000 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m2}
C {lab_pin.sym} 20 1170 0 0 {name=l17 lab=bp}
C {lab_pin.sym} -20 1200 0 0 {name=l18 lab=ap}
C {lab_pin.sym} 20 1230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* dummy, loads outin as outip is loaded}
C {lab_pin.sym} 20 1430 0 0 {name=l21 lab=bn}
C {lab_pin.sym} -20 1400 0 0 {name=l22 lab=an}
C {lab_pin.sym} 20 1370 0 0 {name=l23 lab=vsw}
C {lab_pin.sym} 20 1400 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m4}
C {lab_pin.sym} 20 1570 0 0 {name=l25 lab=bn}
C {lab_pin.sym} -20 1600 0 0 {name=l26 lab=an}
C {lab_pin.sym} 20 1630 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* holds the clock low in power-down}
C {lab_pin.sym} 20 1770 0 0 {name=l29 lab=bp}
C {lab_pin.sym} -20 1800 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 20 1830 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m6}
C {lab_pin.sym} 20 1970 0 0 {name=l33 lab=bn}
C {lab_pin.sym} -20 2000 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 20 2030 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* second gain stage, sized as the first}
C {lab_pin.sym} 20 2230 0 0 {name=l37 lab=cp}
C {lab_pin.sym} -20 2200 0 0 {name=l38 lab=bp}
C {lab_pin.sym} 20 2170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m8}
C {lab_pin.sym} 20 2370 0 0 {name=l41 lab=cp}
C {lab_pin.sym} -20 2400 0 0 {name=l42 lab=bp}
C {lab_pin.sym} 20 2430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* drives the four clock gates, full swing at ss_hot}
C {lab_pin.sym} 320 30 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 280 0 0 0 {name=l46 lab=cp}
C {lab_pin.sym} 320 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m10}
C {lab_pin.sym} 320 170 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 280 200 0 0 {name=l50 lab=cp}
C {lab_pin.sym} 320 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* tspc stages, twice the nmos for the slower holes}
C {lab_pin.sym} 320 430 0 0 {name=l53 lab=n1}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 320 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 320 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m12}
C {lab_pin.sym} 320 630 0 0 {name=l57 lab=x}
C {lab_pin.sym} 280 600 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 320 570 0 0 {name=l59 lab=n1}
C {lab_pin.sym} 320 600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* tspc stages, small for the 1.3 GHz toggle}
C {lab_pin.sym} 320 770 0 0 {name=l61 lab=x}
C {lab_pin.sym} 280 800 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 320 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m12}
C {lab_pin.sym} 320 1030 0 0 {name=l65 lab=y}
C {lab_pin.sym} 280 1000 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 320 970 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 320 1170 0 0 {name=l69 lab=y}
C {lab_pin.sym} 280 1200 0 0 {name=l70 lab=x}
C {lab_pin.sym} 320 1230 0 0 {name=l71 lab=n2}
C {lab_pin.sym} 320 1200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 320 1370 0 0 {name=l73 lab=n2}
C {lab_pin.sym} 280 1400 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 320 1430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m12}
C {lab_pin.sym} 320 1630 0 0 {name=l77 lab=qb}
C {lab_pin.sym} 280 1600 0 0 {name=l78 lab=y}
C {lab_pin.sym} 320 1570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 320 1600 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 320 1770 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 280 1800 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 320 1830 0 0 {name=l83 lab=n3}
C {lab_pin.sym} 320 1800 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 320 1970 0 0 {name=l85 lab=n3}
C {lab_pin.sym} 280 2000 0 0 {name=l86 lab=y}
C {lab_pin.sym} 320 2030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 320 2000 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* power-down, gives qb a level while the clock stands still}
C {lab_pin.sym} 320 2170 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 280 2200 0 0 {name=l90 lab=pd}
C {lab_pin.sym} 320 2230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 320 2200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=M22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* drives the seven clock pins of the static divider}
C {lab_pin.sym} 320 2430 0 0 {name=l93 lab=out}
C {lab_pin.sym} 280 2400 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 320 2370 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 320 2400 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m22}
C {lab_pin.sym} 620 -30 0 0 {name=l97 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 620 30 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X
* local wiring}
C {lab_pin.sym} 600 170 0 0 {name=l101 lab=clk}
C {lab_pin.sym} 600 230 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X
* local wiring}
C {lab_pin.sym} 600 370 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 600 430 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X
* wire to the static divider}
C {lab_pin.sym} 600 570 0 0 {name=l105 lab=out}
C {lab_pin.sym} 600 630 0 0 {name=l106 lab=vss}
