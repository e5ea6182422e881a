v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p3 lab=pd_bias}
C {opin.sym} -400 160 0 0 {name=p4 lab=ib_cml}
C {opin.sym} -400 200 0 0 {name=p5 lab=ib_gate}
C {opin.sym} -400 240 0 0 {name=p6 lab=ib_obuf}
C {opin.sym} -400 280 0 0 {name=p7 lab=ib_tail}
C {opin.sym} -400 320 0 0 {name=p8 lab=icp_ref}
C {opin.sym} -400 360 0 0 {name=p9 lab=vpreset}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* beta multiplier unit}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} 20 330 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
* four units, sets the delta vgs}
C {lab_pin.sym} 420 270 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 420 330 0 0 {name=l6 lab=bs}
C {lab_pin.sym} 380 300 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 420 300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R1 w=1u l=19.5u model=rppd body=vss spiceprefix=X b=0 m=1
* sets 25 uA a branch}
C {lab_pin.sym} 800 270 0 0 {name=l9 lab=bs}
C {lab_pin.sym} 800 330 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* diode, 25 uA at moderate inversion}
C {lab_pin.sym} 1220 330 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 1220 270 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 1220 300 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* matches m3}
C {lab_pin.sym} 1620 330 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 1620 270 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 1620 300 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M7 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* weak pull-up}
C {lab_pin.sym} 2020 330 0 0 {name=l19 lab=su}
C {lab_pin.sym} 2020 270 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l21 lab=pd_bias}
C {lab_pin.sym} 2020 300 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* overpowers m7 once nbias is up}
C {lab_pin.sym} 2420 270 0 0 {name=l23 lab=su}
C {lab_pin.sym} 2420 330 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 2380 300 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 2420 300 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M9 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* kicks pbias low at start}
C {lab_pin.sym} 2820 270 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 2820 330 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 2780 300 0 0 {name=l29 lab=su}
C {lab_pin.sym} 2820 300 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* keeps start-up off in power-down}
C {lab_pin.sym} 20 570 0 0 {name=l31 lab=su}
C {lab_pin.sym} 20 630 0 0 {name=l32 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=pd_bias}
C {lab_pin.sym} 20 600 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pd inverter}
C {lab_pin.sym} 420 630 0 0 {name=l35 lab=pdb}
C {lab_pin.sym} 420 570 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l37 lab=pd_bias}
C {lab_pin.sym} 420 600 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pd inverter}
C {lab_pin.sym} 820 570 0 0 {name=l39 lab=pdb}
C {lab_pin.sym} 820 630 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l41 lab=pd_bias}
C {lab_pin.sym} 820 600 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pbias off}
C {lab_pin.sym} 1220 630 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 1220 570 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l45 lab=pdb}
C {lab_pin.sym} 1220 600 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* nbias off}
C {lab_pin.sym} 1620 570 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 1620 630 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l49 lab=pd_bias}
C {lab_pin.sym} 1620 600 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* reference off}
C {lab_pin.sym} 2020 570 0 0 {name=l51 lab=ngate}
C {lab_pin.sym} 2020 630 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l53 lab=pd_bias}
C {lab_pin.sym} 2020 600 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=M16 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
* 50 uA out}
C {lab_pin.sym} 2420 630 0 0 {name=l55 lab=ib_cml}
C {lab_pin.sym} 2420 570 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l57 lab=pbias}
C {lab_pin.sym} 2420 600 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=M17 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
* 50 uA out}
C {lab_pin.sym} 2820 630 0 0 {name=l59 lab=ib_gate}
C {lab_pin.sym} 2820 570 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2780 600 0 0 {name=l61 lab=pbias}
C {lab_pin.sym} 2820 600 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M18 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
* 50 uA out}
C {lab_pin.sym} 20 930 0 0 {name=l63 lab=ib_obuf}
C {lab_pin.sym} 20 870 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l65 lab=pbias}
C {lab_pin.sym} 20 900 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* divider off in power-down}
C {lab_pin.sym} 420 930 0 0 {name=l67 lab=vtop}
C {lab_pin.sym} 420 870 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l69 lab=pd_bias}
C {lab_pin.sym} 420 900 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R2 w=0.5u l=180u model=rppd body=vss spiceprefix=X b=0 m=1
* four units of r3 in length}
C {lab_pin.sym} 800 870 0 0 {name=l71 lab=vtop}
C {lab_pin.sym} 800 930 0 0 {name=l72 lab=vref}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R3 w=0.5u l=45u model=rppd body=vss spiceprefix=X b=0 m=1
* vref at a fifth of vdd, 5 uA}
C {lab_pin.sym} 1200 870 0 0 {name=l73 lab=vref}
C {lab_pin.sym} 1200 930 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* 25 uA tail}
C {lab_pin.sym} 1620 930 0 0 {name=l75 lab=tail}
C {lab_pin.sym} 1620 870 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l77 lab=pbias}
C {lab_pin.sym} 1620 900 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M21 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* input pair}
C {lab_pin.sym} 2020 930 0 0 {name=l79 lab=oa}
C {lab_pin.sym} 2020 870 0 0 {name=l80 lab=tail}
C {lab_pin.sym} 1980 900 0 0 {name=l81 lab=vref}
C {lab_pin.sym} 2020 900 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=M22 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* input pair}
C {lab_pin.sym} 2420 930 0 0 {name=l83 lab=ngate}
C {lab_pin.sym} 2420 870 0 0 {name=l84 lab=tail}
C {lab_pin.sym} 2380 900 0 0 {name=l85 lab=xr}
C {lab_pin.sym} 2420 900 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* load mirror}
C {lab_pin.sym} 2820 870 0 0 {name=l87 lab=oa}
C {lab_pin.sym} 2820 930 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 2780 900 0 0 {name=l89 lab=oa}
C {lab_pin.sym} 2820 900 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M24 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* load mirror}
C {lab_pin.sym} 20 1170 0 0 {name=l91 lab=ngate}
C {lab_pin.sym} 20 1230 0 0 {name=l92 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l93 lab=oa}
C {lab_pin.sym} 20 1200 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M25 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* 50 uA at vdd/5 over r4}
C {lab_pin.sym} 420 1170 0 0 {name=l95 lab=dr}
C {lab_pin.sym} 420 1230 0 0 {name=l96 lab=xr}
C {lab_pin.sym} 380 1200 0 0 {name=l97 lab=ngate}
C {lab_pin.sym} 420 1200 0 0 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R4 w=2u l=35.4u model=rppd body=vss spiceprefix=X b=0 m=1
* same kind as the filter resistor}
C {lab_pin.sym} 800 1170 0 0 {name=l99 lab=xr}
C {lab_pin.sym} 800 1230 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M26 l=0.5u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X
* replica of the pump reference diode}
C {lab_pin.sym} 1220 1230 0 0 {name=l101 lab=dr}
C {lab_pin.sym} 1220 1170 0 0 {name=l102 lab=rr}
C {lab_pin.sym} 1180 1200 0 0 {name=l103 lab=dr}
C {lab_pin.sym} 1220 1200 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R9 w=0.5u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=10
* replica of the pump degeneration}
C {lab_pin.sym} 1600 1170 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1600 1230 0 0 {name=l106 lab=rr}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X
* dominant pole of the loop}
C {lab_pin.sym} 2000 1170 0 0 {name=l107 lab=ngate}
C {lab_pin.sym} 2000 1230 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M27 l=1u w=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
* 100 uA, twice m25}
C {lab_pin.sym} 2420 1170 0 0 {name=l109 lab=ib_tail}
C {lab_pin.sym} 2420 1230 0 0 {name=l110 lab=xt}
C {lab_pin.sym} 2380 1200 0 0 {name=l111 lab=ngate}
C {lab_pin.sym} 2420 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=R5 w=2u l=35.4u model=rppd body=vss spiceprefix=X b=0 m=2
* half of r4}
C {lab_pin.sym} 2800 1170 0 0 {name=l113 lab=xt}
C {lab_pin.sym} 2800 1230 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M28 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* 50 uA, copy of m25}
C {lab_pin.sym} 20 1470 0 0 {name=l115 lab=icp_ref}
C {lab_pin.sym} 20 1530 0 0 {name=l116 lab=xc}
C {lab_pin.sym} -20 1500 0 0 {name=l117 lab=ngate}
C {lab_pin.sym} 20 1500 0 0 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=R6 w=2u l=35.4u model=rppd body=vss spiceprefix=X b=0 m=1
* copy of r4}
C {lab_pin.sym} 400 1470 0 0 {name=l119 lab=xc}
C {lab_pin.sym} 400 1530 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M29 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* wide, 5 mV drop at 50 uA}
C {lab_pin.sym} 820 1530 0 0 {name=l121 lab=ptop}
C {lab_pin.sym} 820 1470 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 780 1500 0 0 {name=l123 lab=pd_bias}
C {lab_pin.sym} 820 1500 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=R7 w=1u l=46u model=rppd body=vss spiceprefix=X b=0 m=1
* 12 kohm, 50 uA divider}
C {lab_pin.sym} 1200 1470 0 0 {name=l125 lab=ptop}
C {lab_pin.sym} 1200 1530 0 0 {name=l126 lab=vpreset}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=R8 w=1u l=46u model=rppd body=vss spiceprefix=X b=0 m=1
* 12 kohm}
C {lab_pin.sym} 1600 1470 0 0 {name=l127 lab=vpreset}
C {lab_pin.sym} 1600 1530 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X
* route to the driven block}
C {lab_pin.sym} 2000 1470 0 0 {name=l129 lab=ib_cml}
C {lab_pin.sym} 2000 1530 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1500 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X
* route to the driven block}
C {lab_pin.sym} 2400 1470 0 0 {name=l131 lab=ib_gate}
C {lab_pin.sym} 2400 1530 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 1500 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X
* route to the driven block}
C {lab_pin.sym} 2800 1470 0 0 {name=l133 lab=ib_obuf}
C {lab_pin.sym} 2800 1530 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X
* route to the driven block}
C {lab_pin.sym} 0 1770 0 0 {name=l135 lab=ib_tail}
C {lab_pin.sym} 0 1830 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X
* route to the driven block}
C {lab_pin.sym} 400 1770 0 0 {name=l137 lab=icp_ref}
C {lab_pin.sym} 400 1830 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1800 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X
* route to the driven block}
C {lab_pin.sym} 800 1770 0 0 {name=l139 lab=vpreset}
C {lab_pin.sym} 800 1830 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X
* gate line of the pmos mirrors}
C {lab_pin.sym} 1200 1770 0 0 {name=l141 lab=pbias}
C {lab_pin.sym} 1200 1830 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1800 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X
* gate line of the nmos outputs}
C {lab_pin.sym} 1600 1770 0 0 {name=l143 lab=ngate}
C {lab_pin.sym} 1600 1830 0 0 {name=l144 lab=vss}
