v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 160 0 0 {name=p4 lab=fb}
C {opin.sym} -400 200 0 0 {name=p5 lab=up}
C {opin.sym} -400 240 0 0 {name=p6 lab=upb}
C {opin.sym} -400 280 0 0 {name=p7 lab=dn}
C {opin.sym} -400 320 0 0 {name=p8 lab=dnb}
C {opin.sym} -400 360 0 0 {name=p9 lab=pe}
C {ipin.sym} -400 400 0 0 {name=p10 lab=pe_clr}
C {ipin.sym} -400 440 0 0 {name=p11 lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPRu l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* up flop, arm off in reset}
C {lab_pin.sym} 20 330 0 0 {name=l1 lab=n1u}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 20 270 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPAu l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* arm while the clock is low}
C {lab_pin.sym} 420 330 0 0 {name=l5 lab=au}
C {lab_pin.sym} 380 300 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 420 270 0 0 {name=l7 lab=n1u}
C {lab_pin.sym} 420 300 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNRu l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* reset}
C {lab_pin.sym} 820 270 0 0 {name=l9 lab=au}
C {lab_pin.sym} 780 300 0 0 {name=l10 lab=reset}
C {lab_pin.sym} 820 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPBu l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* state low side, reset pull-up}
C {lab_pin.sym} 1220 330 0 0 {name=l13 lab=bu}
C {lab_pin.sym} 1180 300 0 0 {name=l14 lab=au}
C {lab_pin.sym} 1220 270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNCu l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* clock edge sets the state}
C {lab_pin.sym} 1620 270 0 0 {name=l17 lab=bu}
C {lab_pin.sym} 1580 300 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1620 330 0 0 {name=l19 lab=n2u}
C {lab_pin.sym} 1620 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNBu l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* only when armed}
C {lab_pin.sym} 2020 270 0 0 {name=l21 lab=n2u}
C {lab_pin.sym} 1980 300 0 0 {name=l22 lab=au}
C {lab_pin.sym} 2020 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MPKAu l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* weak keeper, armed with the clock high}
C {lab_pin.sym} 2420 330 0 0 {name=l25 lab=au}
C {lab_pin.sym} 2380 300 0 0 {name=l26 lab=bu}
C {lab_pin.sym} 2420 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2420 300 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MNKAu l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* weak keeper, disarmed with the clock high}
C {lab_pin.sym} 2820 270 0 0 {name=l29 lab=au}
C {lab_pin.sym} 2780 300 0 0 {name=l30 lab=bu}
C {lab_pin.sym} 2820 330 0 0 {name=l31 lab=n3u}
C {lab_pin.sym} 2820 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNKCu l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* keeper off while arming}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=n3u}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPQu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* state, drives reset, flag and complement}
C {lab_pin.sym} 420 630 0 0 {name=l37 lab=qu}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=bu}
C {lab_pin.sym} 420 570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNQu l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* state, drives reset, flag and complement}
C {lab_pin.sym} 820 570 0 0 {name=l41 lab=qu}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=bu}
C {lab_pin.sym} 820 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPKBu l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* weak keeper of the idle state}
C {lab_pin.sym} 1220 630 0 0 {name=l45 lab=bu}
C {lab_pin.sym} 1180 600 0 0 {name=l46 lab=qu}
C {lab_pin.sym} 1220 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNKBu l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* weak keeper of the set state}
C {lab_pin.sym} 1620 570 0 0 {name=l49 lab=bu}
C {lab_pin.sym} 1580 600 0 0 {name=l50 lab=qu}
C {lab_pin.sym} 1620 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPOBu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* complement output, two stages from the state}
C {lab_pin.sym} 2020 630 0 0 {name=l53 lab=upb}
C {lab_pin.sym} 1980 600 0 0 {name=l54 lab=qu}
C {lab_pin.sym} 2020 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MNOBu l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* complement output, two stages from the state}
C {lab_pin.sym} 2420 570 0 0 {name=l57 lab=upb}
C {lab_pin.sym} 2380 600 0 0 {name=l58 lab=qu}
C {lab_pin.sym} 2420 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MNTu l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pass gate matches the state inverter}
C {lab_pin.sym} 2820 570 0 0 {name=l61 lab=bu}
C {lab_pin.sym} 2780 600 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2820 630 0 0 {name=l63 lab=tu}
C {lab_pin.sym} 2820 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPTu l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pass gate matches the state inverter}
C {lab_pin.sym} 20 930 0 0 {name=l65 lab=tu}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 20 870 0 0 {name=l67 lab=bu}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPOu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* true output, pass gate and one stage}
C {lab_pin.sym} 420 930 0 0 {name=l69 lab=up}
C {lab_pin.sym} 380 900 0 0 {name=l70 lab=tu}
C {lab_pin.sym} 420 870 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNOu l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* true output, pass gate and one stage}
C {lab_pin.sym} 820 870 0 0 {name=l73 lab=up}
C {lab_pin.sym} 780 900 0 0 {name=l74 lab=tu}
C {lab_pin.sym} 820 930 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPRd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* down flop, arm off in reset}
C {lab_pin.sym} 1220 930 0 0 {name=l77 lab=n1d}
C {lab_pin.sym} 1180 900 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 1220 870 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPAd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* arm while the clock is low}
C {lab_pin.sym} 1620 930 0 0 {name=l81 lab=ad}
C {lab_pin.sym} 1580 900 0 0 {name=l82 lab=fb}
C {lab_pin.sym} 1620 870 0 0 {name=l83 lab=n1d}
C {lab_pin.sym} 1620 900 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MNRd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* reset}
C {lab_pin.sym} 2020 870 0 0 {name=l85 lab=ad}
C {lab_pin.sym} 1980 900 0 0 {name=l86 lab=reset}
C {lab_pin.sym} 2020 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MPBd l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* state low side, reset pull-up}
C {lab_pin.sym} 2420 930 0 0 {name=l89 lab=bd}
C {lab_pin.sym} 2380 900 0 0 {name=l90 lab=ad}
C {lab_pin.sym} 2420 870 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2420 900 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MNCd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* clock edge sets the state}
C {lab_pin.sym} 2820 870 0 0 {name=l93 lab=bd}
C {lab_pin.sym} 2780 900 0 0 {name=l94 lab=fb}
C {lab_pin.sym} 2820 930 0 0 {name=l95 lab=n2d}
C {lab_pin.sym} 2820 900 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNBd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* only when armed}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=n2d}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=ad}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPKAd l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* weak keeper, armed with the clock high}
C {lab_pin.sym} 420 1230 0 0 {name=l101 lab=ad}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=bd}
C {lab_pin.sym} 420 1170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 420 1200 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNKAd l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* weak keeper, disarmed with the clock high}
C {lab_pin.sym} 820 1170 0 0 {name=l105 lab=ad}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=bd}
C {lab_pin.sym} 820 1230 0 0 {name=l107 lab=n3d}
C {lab_pin.sym} 820 1200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNKCd l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* keeper off while arming}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 lab=n3d}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=fb}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPQd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* state, drives reset, flag and complement}
C {lab_pin.sym} 1620 1230 0 0 {name=l113 lab=qd}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=bd}
C {lab_pin.sym} 1620 1170 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1620 1200 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNQd l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* state, drives reset, flag and complement}
C {lab_pin.sym} 2020 1170 0 0 {name=l117 lab=qd}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 lab=bd}
C {lab_pin.sym} 2020 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MPKBd l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* weak keeper of the idle state}
C {lab_pin.sym} 2420 1230 0 0 {name=l121 lab=bd}
C {lab_pin.sym} 2380 1200 0 0 {name=l122 lab=qd}
C {lab_pin.sym} 2420 1170 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2420 1200 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MNKBd l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* weak keeper of the set state}
C {lab_pin.sym} 2820 1170 0 0 {name=l125 lab=bd}
C {lab_pin.sym} 2780 1200 0 0 {name=l126 lab=qd}
C {lab_pin.sym} 2820 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2820 1200 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPOBd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* complement output, two stages from the state}
C {lab_pin.sym} 20 1530 0 0 {name=l129 lab=dnb}
C {lab_pin.sym} -20 1500 0 0 {name=l130 lab=qd}
C {lab_pin.sym} 20 1470 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MNOBd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* complement output, two stages from the state}
C {lab_pin.sym} 420 1470 0 0 {name=l133 lab=dnb}
C {lab_pin.sym} 380 1500 0 0 {name=l134 lab=qd}
C {lab_pin.sym} 420 1530 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MNTd l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pass gate matches the state inverter}
C {lab_pin.sym} 820 1470 0 0 {name=l137 lab=bd}
C {lab_pin.sym} 780 1500 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 820 1530 0 0 {name=l139 lab=td}
C {lab_pin.sym} 820 1500 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPTd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pass gate matches the state inverter}
C {lab_pin.sym} 1220 1530 0 0 {name=l141 lab=td}
C {lab_pin.sym} 1180 1500 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1220 1470 0 0 {name=l143 lab=bd}
C {lab_pin.sym} 1220 1500 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MPOd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* true output, pass gate and one stage}
C {lab_pin.sym} 1620 1530 0 0 {name=l145 lab=dn}
C {lab_pin.sym} 1580 1500 0 0 {name=l146 lab=td}
C {lab_pin.sym} 1620 1470 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1620 1500 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MNOd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* true output, pass gate and one stage}
C {lab_pin.sym} 2020 1470 0 0 {name=l149 lab=dn}
C {lab_pin.sym} 1980 1500 0 0 {name=l150 lab=td}
C {lab_pin.sym} 2020 1530 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2020 1500 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=MPN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* reset and}
C {lab_pin.sym} 2420 1530 0 0 {name=l153 lab=rn}
C {lab_pin.sym} 2380 1500 0 0 {name=l154 lab=qu}
C {lab_pin.sym} 2420 1470 0 0 {name=l155 lab=rp}
C {lab_pin.sym} 2420 1500 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=MPN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* reset and}
C {lab_pin.sym} 2820 1530 0 0 {name=l157 lab=rn}
C {lab_pin.sym} 2780 1500 0 0 {name=l158 lab=qd}
C {lab_pin.sym} 2820 1470 0 0 {name=l159 lab=rp}
C {lab_pin.sym} 2820 1500 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* reset and}
C {lab_pin.sym} 20 1770 0 0 {name=l161 lab=rn}
C {lab_pin.sym} -20 1800 0 0 {name=l162 lab=qu}
C {lab_pin.sym} 20 1830 0 0 {name=l163 lab=n4}
C {lab_pin.sym} 20 1800 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MNN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* reset and}
C {lab_pin.sym} 420 1770 0 0 {name=l165 lab=n4}
C {lab_pin.sym} 380 1800 0 0 {name=l166 lab=qd}
C {lab_pin.sym} 420 1830 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MPR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* reset driver, weak pull-up for a reset pulse of about 205 ps, so that the pump's currents settle in it}
C {lab_pin.sym} 820 1830 0 0 {name=l169 lab=reset}
C {lab_pin.sym} 780 1800 0 0 {name=l170 lab=rn}
C {lab_pin.sym} 820 1770 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 820 1800 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MNR3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* reset driver}
C {lab_pin.sym} 1220 1770 0 0 {name=l173 lab=reset}
C {lab_pin.sym} 1180 1800 0 0 {name=l174 lab=rn}
C {lab_pin.sym} 1220 1830 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* up or dn set: the window follows every pulse, so a lag past half a period is seen}
C {lab_pin.sym} 1620 1830 0 0 {name=l177 lab=n5}
C {lab_pin.sym} 1580 1800 0 0 {name=l178 lab=qu}
C {lab_pin.sym} 1620 1770 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1620 1800 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MPO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* up or dn set: the window follows every pulse, so a lag past half a period is seen}
C {lab_pin.sym} 2020 1830 0 0 {name=l181 lab=o0}
C {lab_pin.sym} 1980 1800 0 0 {name=l182 lab=qd}
C {lab_pin.sym} 2020 1770 0 0 {name=l183 lab=n5}
C {lab_pin.sym} 2020 1800 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* up or dn set: the window follows every pulse, so a lag past half a period is seen}
C {lab_pin.sym} 2420 1770 0 0 {name=l185 lab=o0}
C {lab_pin.sym} 2380 1800 0 0 {name=l186 lab=qu}
C {lab_pin.sym} 2420 1830 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2420 1800 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MNO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* up or dn set: the window follows every pulse, so a lag past half a period is seen}
C {lab_pin.sym} 2820 1770 0 0 {name=l189 lab=o0}
C {lab_pin.sym} 2780 1800 0 0 {name=l190 lab=qd}
C {lab_pin.sym} 2820 1830 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2820 1800 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPD1 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* sample delay, long channel}
C {lab_pin.sym} 20 2130 0 0 {name=l193 lab=d1}
C {lab_pin.sym} -20 2100 0 0 {name=l194 lab=o0}
C {lab_pin.sym} 20 2070 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MND1 l=0.34u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* sample delay, long channel}
C {lab_pin.sym} 420 2070 0 0 {name=l197 lab=d1}
C {lab_pin.sym} 380 2100 0 0 {name=l198 lab=o0}
C {lab_pin.sym} 420 2130 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 420 2100 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MPD2 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* sample delay, long channel}
C {lab_pin.sym} 820 2130 0 0 {name=l201 lab=d2}
C {lab_pin.sym} 780 2100 0 0 {name=l202 lab=d1}
C {lab_pin.sym} 820 2070 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 820 2100 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MND2 l=0.34u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* sample delay, long channel}
C {lab_pin.sym} 1220 2070 0 0 {name=l205 lab=d2}
C {lab_pin.sym} 1180 2100 0 0 {name=l206 lab=d1}
C {lab_pin.sym} 1220 2130 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=MPD3 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* sample delay, long channel}
C {lab_pin.sym} 1620 2130 0 0 {name=l209 lab=d3}
C {lab_pin.sym} 1580 2100 0 0 {name=l210 lab=d2}
C {lab_pin.sym} 1620 2070 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1620 2100 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MND3 l=0.34u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* sample delay, long channel}
C {lab_pin.sym} 2020 2070 0 0 {name=l213 lab=d3}
C {lab_pin.sym} 1980 2100 0 0 {name=l214 lab=d2}
C {lab_pin.sym} 2020 2130 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2020 2100 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2100 0 0 {name=MPD4 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* sample delay, long channel}
C {lab_pin.sym} 2420 2130 0 0 {name=l217 lab=d4}
C {lab_pin.sym} 2380 2100 0 0 {name=l218 lab=d3}
C {lab_pin.sym} 2420 2070 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 2420 2100 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2100 0 0 {name=MND4 l=0.34u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* sample delay, long channel}
C {lab_pin.sym} 2820 2070 0 0 {name=l221 lab=d4}
C {lab_pin.sym} 2780 2100 0 0 {name=l222 lab=d3}
C {lab_pin.sym} 2820 2130 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2820 2100 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPD5 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* sample delay, long channel}
C {lab_pin.sym} 20 2430 0 0 {name=l225 lab=d5}
C {lab_pin.sym} -20 2400 0 0 {name=l226 lab=d4}
C {lab_pin.sym} 20 2370 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MND5 l=0.34u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* sample delay, long channel}
C {lab_pin.sym} 420 2370 0 0 {name=l229 lab=d5}
C {lab_pin.sym} 380 2400 0 0 {name=l230 lab=d4}
C {lab_pin.sym} 420 2430 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MPD6 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* sample delay, long channel}
C {lab_pin.sym} 820 2430 0 0 {name=l233 lab=d6}
C {lab_pin.sym} 780 2400 0 0 {name=l234 lab=d5}
C {lab_pin.sym} 820 2370 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 820 2400 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MND6 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* sample delay, long channel}
C {lab_pin.sym} 1220 2370 0 0 {name=l237 lab=d6}
C {lab_pin.sym} 1180 2400 0 0 {name=l238 lab=d5}
C {lab_pin.sym} 1220 2430 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MNS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* sample window opens}
C {lab_pin.sym} 1620 2370 0 0 {name=l241 lab=pb}
C {lab_pin.sym} 1580 2400 0 0 {name=l242 lab=d5}
C {lab_pin.sym} 1620 2430 0 0 {name=l243 lab=n6}
C {lab_pin.sym} 1620 2400 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MNS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* sample window closes}
C {lab_pin.sym} 2020 2370 0 0 {name=l245 lab=n6}
C {lab_pin.sym} 1980 2400 0 0 {name=l246 lab=d6}
C {lab_pin.sym} 2020 2430 0 0 {name=l247 lab=n7}
C {lab_pin.sym} 2020 2400 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* up still high}
C {lab_pin.sym} 2420 2370 0 0 {name=l249 lab=n7}
C {lab_pin.sym} 2380 2400 0 0 {name=l250 lab=qu}
C {lab_pin.sym} 2420 2430 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2420 2400 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2400 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* dn still high}
C {lab_pin.sym} 2820 2370 0 0 {name=l253 lab=n7}
C {lab_pin.sym} 2780 2400 0 0 {name=l254 lab=qd}
C {lab_pin.sym} 2820 2430 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2820 2400 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* flag driver, weaker than the clear}
C {lab_pin.sym} 20 2730 0 0 {name=l257 lab=pe}
C {lab_pin.sym} -20 2700 0 0 {name=l258 lab=pb}
C {lab_pin.sym} 20 2670 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 20 2700 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MNPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* flag driver, weaker than the clear}
C {lab_pin.sym} 420 2670 0 0 {name=l261 lab=pe}
C {lab_pin.sym} 380 2700 0 0 {name=l262 lab=pb}
C {lab_pin.sym} 420 2730 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 420 2700 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=MPKP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* weak flag keeper}
C {lab_pin.sym} 820 2730 0 0 {name=l265 lab=pb}
C {lab_pin.sym} 780 2700 0 0 {name=l266 lab=pe}
C {lab_pin.sym} 820 2670 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 820 2700 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=MNKP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* weak flag keeper}
C {lab_pin.sym} 1220 2670 0 0 {name=l269 lab=pb}
C {lab_pin.sym} 1180 2700 0 0 {name=l270 lab=pe}
C {lab_pin.sym} 1220 2730 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1220 2700 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=MNCL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* clear overrides the flag driver}
C {lab_pin.sym} 1620 2670 0 0 {name=l273 lab=pe}
C {lab_pin.sym} 1580 2700 0 0 {name=l274 lab=pe_clr}
C {lab_pin.sym} 1620 2730 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1620 2700 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 2700 0 0 {name=C_up model=cparasitic C=5f spiceprefix=X
* route to the pump}
C {lab_pin.sym} 2000 2670 0 0 {name=l277 lab=up}
C {lab_pin.sym} 2000 2730 0 0 {name=l278 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2700 0 0 {name=C_upb model=cparasitic C=5f spiceprefix=X
* route to the pump}
C {lab_pin.sym} 2400 2670 0 0 {name=l279 lab=upb}
C {lab_pin.sym} 2400 2730 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 2700 0 0 {name=C_dn model=cparasitic C=5f spiceprefix=X
* route to the pump}
C {lab_pin.sym} 2800 2670 0 0 {name=l281 lab=dn}
C {lab_pin.sym} 2800 2730 0 0 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=C_dnb model=cparasitic C=5f spiceprefix=X
* route to the pump}
C {lab_pin.sym} 0 2970 0 0 {name=l283 lab=dnb}
C {lab_pin.sym} 0 3030 0 0 {name=l284 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 3000 0 0 {name=C_rst model=cparasitic C=2f spiceprefix=X
* reset to both flops}
C {lab_pin.sym} 400 2970 0 0 {name=l285 lab=reset}
C {lab_pin.sym} 400 3030 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1500 0 0 {name=MPN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* external reset, twice the and's pull-up so the reset pulse stays short}
C {lab_pin.sym} 3220 1530 0 0 {name=l400 lab=rp}
C {lab_pin.sym} 3180 1500 0 0 {name=l401 lab=rst}
C {lab_pin.sym} 3220 1470 0 0 {name=l402 lab=vdd}
C {lab_pin.sym} 3220 1500 0 0 {name=l403 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1800 0 0 {name=MNN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* external reset holds both flops idle while the divider restarts}
C {lab_pin.sym} 3620 1770 0 0 {name=l404 lab=rn}
C {lab_pin.sym} 3580 1800 0 0 {name=l405 lab=rst}
C {lab_pin.sym} 3620 1830 0 0 {name=l406 lab=vss}
C {lab_pin.sym} 3620 1800 0 0 {name=l407 lab=vss}
