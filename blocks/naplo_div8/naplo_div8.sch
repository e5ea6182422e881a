v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rst}
C {opin.sym} -400 160 0 0 {name=p5 lab=fb}
C {opin.sym} -400 200 0 0 {name=p6 lab=fb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* reset polarity for the first stage}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=rst_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* reset polarity for the first stage}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=rst_n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* clock buffer, keeps the load on in small}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* clock buffer, keeps the load on in small}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* drives seven flip-flops}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* drives seven flip-flops}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* pass gate, strong enough against the keeper at ss_hot}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=sy1_m1}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pass gate, strong enough against the keeper at ss_hot}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 2120 -30 0 0 {name=l31 lab=sy1_m1}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* gate with reset, series nmos sized for the fall}
C {lab_pin.sym} 2420 30 0 0 {name=l33 lab=sy1_m2}
C {lab_pin.sym} 2380 0 0 0 {name=l34 lab=sy1_m1}
C {lab_pin.sym} 2420 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m9}
C {lab_pin.sym} 2720 30 0 0 {name=l37 lab=sy1_m2}
C {lab_pin.sym} 2680 0 0 0 {name=l38 lab=rst_n}
C {lab_pin.sym} 2720 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2720 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* gate with reset, series nmos sized for the fall}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=sy1_m2}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=sy1_m1}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=sy1_ma}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m11}
C {lab_pin.sym} 320 170 0 0 {name=l45 lab=sy1_ma}
C {lab_pin.sym} 280 200 0 0 {name=l46 lab=rst_n}
C {lab_pin.sym} 320 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M13 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* weak keeper, a driver through a pass gate overrides it}
C {lab_pin.sym} 620 230 0 0 {name=l49 lab=sy1_m1}
C {lab_pin.sym} 580 200 0 0 {name=l50 lab=sy1_m2}
C {lab_pin.sym} 620 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M14 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* weak keeper, a driver through a pass gate overrides it}
C {lab_pin.sym} 920 170 0 0 {name=l53 lab=sy1_m1}
C {lab_pin.sym} 880 200 0 0 {name=l54 lab=sy1_m2}
C {lab_pin.sym} 920 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M15 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=sy1_m2}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=sy1_s1}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M16 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 1520 230 0 0 {name=l61 lab=sy1_m2}
C {lab_pin.sym} 1480 200 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 1520 170 0 0 {name=l63 lab=sy1_s1}
C {lab_pin.sym} 1520 200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* output gate with reset, wide series pmos}
C {lab_pin.sym} 1820 230 0 0 {name=l65 lab=sy1_sa}
C {lab_pin.sym} 1780 200 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 1820 170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=M18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m17}
C {lab_pin.sym} 2120 230 0 0 {name=l69 lab=sync1}
C {lab_pin.sym} 2080 200 0 0 {name=l70 lab=sy1_s1}
C {lab_pin.sym} 2120 170 0 0 {name=l71 lab=sy1_sa}
C {lab_pin.sym} 2120 200 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* output gate with reset, wide series pmos}
C {lab_pin.sym} 2420 170 0 0 {name=l73 lab=sync1}
C {lab_pin.sym} 2380 200 0 0 {name=l74 lab=sy1_s1}
C {lab_pin.sym} 2420 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m19}
C {lab_pin.sym} 2720 170 0 0 {name=l77 lab=sync1}
C {lab_pin.sym} 2680 200 0 0 {name=l78 lab=rst}
C {lab_pin.sym} 2720 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2720 200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M21 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 20 430 0 0 {name=l81 lab=sy1_s1}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=sync1}
C {lab_pin.sym} 20 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M22 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 320 370 0 0 {name=l85 lab=sy1_s1}
C {lab_pin.sym} 280 400 0 0 {name=l86 lab=sync1}
C {lab_pin.sym} 320 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M23 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 620 370 0 0 {name=l89 lab=sync1}
C {lab_pin.sym} 580 400 0 0 {name=l90 lab=clkb}
C {lab_pin.sym} 620 430 0 0 {name=l91 lab=sy2_m1}
C {lab_pin.sym} 620 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M24 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 920 430 0 0 {name=l93 lab=sync1}
C {lab_pin.sym} 880 400 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 920 370 0 0 {name=l95 lab=sy2_m1}
C {lab_pin.sym} 920 400 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* master inverter}
C {lab_pin.sym} 1220 430 0 0 {name=l97 lab=sy2_m2}
C {lab_pin.sym} 1180 400 0 0 {name=l98 lab=sy2_m1}
C {lab_pin.sym} 1220 370 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* master inverter}
C {lab_pin.sym} 1520 370 0 0 {name=l101 lab=sy2_m2}
C {lab_pin.sym} 1480 400 0 0 {name=l102 lab=sy2_m1}
C {lab_pin.sym} 1520 430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M27 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 1820 430 0 0 {name=l105 lab=sy2_m1}
C {lab_pin.sym} 1780 400 0 0 {name=l106 lab=sy2_m2}
C {lab_pin.sym} 1820 370 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=M28 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 2120 370 0 0 {name=l109 lab=sy2_m1}
C {lab_pin.sym} 2080 400 0 0 {name=l110 lab=sy2_m2}
C {lab_pin.sym} 2120 430 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M29 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 2420 370 0 0 {name=l113 lab=sy2_m2}
C {lab_pin.sym} 2380 400 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 2420 430 0 0 {name=l115 lab=sy2_s1}
C {lab_pin.sym} 2420 400 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=M30 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 2720 430 0 0 {name=l117 lab=sy2_m2}
C {lab_pin.sym} 2680 400 0 0 {name=l118 lab=clkb}
C {lab_pin.sym} 2720 370 0 0 {name=l119 lab=sy2_s1}
C {lab_pin.sym} 2720 400 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m17}
C {lab_pin.sym} 20 630 0 0 {name=l121 lab=sy2_sa}
C {lab_pin.sym} -20 600 0 0 {name=l122 lab=rst}
C {lab_pin.sym} 20 570 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m17}
C {lab_pin.sym} 320 630 0 0 {name=l125 lab=run}
C {lab_pin.sym} 280 600 0 0 {name=l126 lab=sy2_s1}
C {lab_pin.sym} 320 570 0 0 {name=l127 lab=sy2_sa}
C {lab_pin.sym} 320 600 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m19}
C {lab_pin.sym} 620 570 0 0 {name=l129 lab=run}
C {lab_pin.sym} 580 600 0 0 {name=l130 lab=sy2_s1}
C {lab_pin.sym} 620 630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m19}
C {lab_pin.sym} 920 570 0 0 {name=l133 lab=run}
C {lab_pin.sym} 880 600 0 0 {name=l134 lab=rst}
C {lab_pin.sym} 920 630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M35 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 1220 630 0 0 {name=l137 lab=sy2_s1}
C {lab_pin.sym} 1180 600 0 0 {name=l138 lab=run}
C {lab_pin.sym} 1220 570 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M36 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 1520 570 0 0 {name=l141 lab=sy2_s1}
C {lab_pin.sym} 1480 600 0 0 {name=l142 lab=run}
C {lab_pin.sym} 1520 630 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* reset to six flip-flops}
C {lab_pin.sym} 1820 630 0 0 {name=l145 lab=run_n}
C {lab_pin.sym} 1780 600 0 0 {name=l146 lab=run}
C {lab_pin.sym} 1820 570 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1820 600 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* reset to six flip-flops}
C {lab_pin.sym} 2120 570 0 0 {name=l149 lab=run_n}
C {lab_pin.sym} 2080 600 0 0 {name=l150 lab=run}
C {lab_pin.sym} 2120 630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* steers any state off the main cycle back onto it, wide series pmos}
C {lab_pin.sym} 2420 630 0 0 {name=l153 lab=a21}
C {lab_pin.sym} 2380 600 0 0 {name=l154 lab=q0_n}
C {lab_pin.sym} 2420 570 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2420 600 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m39}
C {lab_pin.sym} 2720 630 0 0 {name=l157 lab=a21}
C {lab_pin.sym} 2680 600 0 0 {name=l158 lab=q2}
C {lab_pin.sym} 2720 570 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2720 600 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m39}
C {lab_pin.sym} 20 830 0 0 {name=l161 lab=d0}
C {lab_pin.sym} -20 800 0 0 {name=l162 lab=q3}
C {lab_pin.sym} 20 770 0 0 {name=l163 lab=a21}
C {lab_pin.sym} 20 800 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=M42 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers any state off the main cycle back onto it, wide series pmos}
C {lab_pin.sym} 320 770 0 0 {name=l165 lab=d0}
C {lab_pin.sym} 280 800 0 0 {name=l166 lab=q0_n}
C {lab_pin.sym} 320 830 0 0 {name=l167 lab=a21n}
C {lab_pin.sym} 320 800 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M43 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m42}
C {lab_pin.sym} 620 770 0 0 {name=l169 lab=a21n}
C {lab_pin.sym} 580 800 0 0 {name=l170 lab=q2}
C {lab_pin.sym} 620 830 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M44 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m42}
C {lab_pin.sym} 920 770 0 0 {name=l173 lab=d0}
C {lab_pin.sym} 880 800 0 0 {name=l174 lab=q3}
C {lab_pin.sym} 920 830 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M45 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 1220 770 0 0 {name=l177 lab=d0}
C {lab_pin.sym} 1180 800 0 0 {name=l178 lab=clkb}
C {lab_pin.sym} 1220 830 0 0 {name=l179 lab=c0_m1}
C {lab_pin.sym} 1220 800 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=M46 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 1520 830 0 0 {name=l181 lab=d0}
C {lab_pin.sym} 1480 800 0 0 {name=l182 lab=clk}
C {lab_pin.sym} 1520 770 0 0 {name=l183 lab=c0_m1}
C {lab_pin.sym} 1520 800 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m9}
C {lab_pin.sym} 1820 830 0 0 {name=l185 lab=c0_m2}
C {lab_pin.sym} 1780 800 0 0 {name=l186 lab=c0_m1}
C {lab_pin.sym} 1820 770 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1820 800 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m9}
C {lab_pin.sym} 2120 830 0 0 {name=l189 lab=c0_m2}
C {lab_pin.sym} 2080 800 0 0 {name=l190 lab=run}
C {lab_pin.sym} 2120 770 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2120 800 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M49 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m11}
C {lab_pin.sym} 2420 770 0 0 {name=l193 lab=c0_m2}
C {lab_pin.sym} 2380 800 0 0 {name=l194 lab=c0_m1}
C {lab_pin.sym} 2420 830 0 0 {name=l195 lab=c0_ma}
C {lab_pin.sym} 2420 800 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=M50 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m11}
C {lab_pin.sym} 2720 770 0 0 {name=l197 lab=c0_ma}
C {lab_pin.sym} 2680 800 0 0 {name=l198 lab=run}
C {lab_pin.sym} 2720 830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 2720 800 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M51 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 20 1030 0 0 {name=l201 lab=c0_m1}
C {lab_pin.sym} -20 1000 0 0 {name=l202 lab=c0_m2}
C {lab_pin.sym} 20 970 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=M52 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 320 970 0 0 {name=l205 lab=c0_m1}
C {lab_pin.sym} 280 1000 0 0 {name=l206 lab=c0_m2}
C {lab_pin.sym} 320 1030 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M53 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 620 970 0 0 {name=l209 lab=c0_m2}
C {lab_pin.sym} 580 1000 0 0 {name=l210 lab=clk}
C {lab_pin.sym} 620 1030 0 0 {name=l211 lab=q0_n}
C {lab_pin.sym} 620 1000 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M54 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 920 1030 0 0 {name=l213 lab=c0_m2}
C {lab_pin.sym} 880 1000 0 0 {name=l214 lab=clkb}
C {lab_pin.sym} 920 970 0 0 {name=l215 lab=q0_n}
C {lab_pin.sym} 920 1000 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M55 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m17}
C {lab_pin.sym} 1220 1030 0 0 {name=l217 lab=c0_sa}
C {lab_pin.sym} 1180 1000 0 0 {name=l218 lab=run_n}
C {lab_pin.sym} 1220 970 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=M56 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m17}
C {lab_pin.sym} 1520 1030 0 0 {name=l221 lab=q0}
C {lab_pin.sym} 1480 1000 0 0 {name=l222 lab=q0_n}
C {lab_pin.sym} 1520 970 0 0 {name=l223 lab=c0_sa}
C {lab_pin.sym} 1520 1000 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m19}
C {lab_pin.sym} 1820 970 0 0 {name=l225 lab=q0}
C {lab_pin.sym} 1780 1000 0 0 {name=l226 lab=q0_n}
C {lab_pin.sym} 1820 1030 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m19}
C {lab_pin.sym} 2120 970 0 0 {name=l229 lab=q0}
C {lab_pin.sym} 2080 1000 0 0 {name=l230 lab=run_n}
C {lab_pin.sym} 2120 1030 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2120 1000 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=M59 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 2420 1030 0 0 {name=l233 lab=q0_n}
C {lab_pin.sym} 2380 1000 0 0 {name=l234 lab=q0}
C {lab_pin.sym} 2420 970 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 2420 1000 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=M60 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 2720 970 0 0 {name=l237 lab=q0_n}
C {lab_pin.sym} 2680 1000 0 0 {name=l238 lab=q0}
C {lab_pin.sym} 2720 1030 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2720 1000 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M61 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 20 1170 0 0 {name=l241 lab=q0}
C {lab_pin.sym} -20 1200 0 0 {name=l242 lab=clkb}
C {lab_pin.sym} 20 1230 0 0 {name=l243 lab=c1_m1}
C {lab_pin.sym} 20 1200 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=M62 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 320 1230 0 0 {name=l245 lab=q0}
C {lab_pin.sym} 280 1200 0 0 {name=l246 lab=clk}
C {lab_pin.sym} 320 1170 0 0 {name=l247 lab=c1_m1}
C {lab_pin.sym} 320 1200 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M63 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m25}
C {lab_pin.sym} 620 1230 0 0 {name=l249 lab=c1_m2}
C {lab_pin.sym} 580 1200 0 0 {name=l250 lab=c1_m1}
C {lab_pin.sym} 620 1170 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M64 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m26}
C {lab_pin.sym} 920 1170 0 0 {name=l253 lab=c1_m2}
C {lab_pin.sym} 880 1200 0 0 {name=l254 lab=c1_m1}
C {lab_pin.sym} 920 1230 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M65 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 1220 1230 0 0 {name=l257 lab=c1_m1}
C {lab_pin.sym} 1180 1200 0 0 {name=l258 lab=c1_m2}
C {lab_pin.sym} 1220 1170 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=M66 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 1520 1170 0 0 {name=l261 lab=c1_m1}
C {lab_pin.sym} 1480 1200 0 0 {name=l262 lab=c1_m2}
C {lab_pin.sym} 1520 1230 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=M67 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 1820 1170 0 0 {name=l265 lab=c1_m2}
C {lab_pin.sym} 1780 1200 0 0 {name=l266 lab=clk}
C {lab_pin.sym} 1820 1230 0 0 {name=l267 lab=c1_s1}
C {lab_pin.sym} 1820 1200 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=M68 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 2120 1230 0 0 {name=l269 lab=c1_m2}
C {lab_pin.sym} 2080 1200 0 0 {name=l270 lab=clkb}
C {lab_pin.sym} 2120 1170 0 0 {name=l271 lab=c1_s1}
C {lab_pin.sym} 2120 1200 0 0 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=M69 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m17}
C {lab_pin.sym} 2420 1230 0 0 {name=l273 lab=c1_sa}
C {lab_pin.sym} 2380 1200 0 0 {name=l274 lab=run_n}
C {lab_pin.sym} 2420 1170 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 2420 1200 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=M70 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m17}
C {lab_pin.sym} 2720 1230 0 0 {name=l277 lab=q1}
C {lab_pin.sym} 2680 1200 0 0 {name=l278 lab=c1_s1}
C {lab_pin.sym} 2720 1170 0 0 {name=l279 lab=c1_sa}
C {lab_pin.sym} 2720 1200 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m19}
C {lab_pin.sym} 20 1370 0 0 {name=l281 lab=q1}
C {lab_pin.sym} -20 1400 0 0 {name=l282 lab=c1_s1}
C {lab_pin.sym} 20 1430 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1400 0 0 {name=M72 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m19}
C {lab_pin.sym} 320 1370 0 0 {name=l285 lab=q1}
C {lab_pin.sym} 280 1400 0 0 {name=l286 lab=run_n}
C {lab_pin.sym} 320 1430 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=M73 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 620 1430 0 0 {name=l289 lab=c1_s1}
C {lab_pin.sym} 580 1400 0 0 {name=l290 lab=q1}
C {lab_pin.sym} 620 1370 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 620 1400 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=M74 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 920 1370 0 0 {name=l293 lab=c1_s1}
C {lab_pin.sym} 880 1400 0 0 {name=l294 lab=q1}
C {lab_pin.sym} 920 1430 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 920 1400 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M75 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 1220 1370 0 0 {name=l297 lab=q1}
C {lab_pin.sym} 1180 1400 0 0 {name=l298 lab=clkb}
C {lab_pin.sym} 1220 1430 0 0 {name=l299 lab=c2_m1}
C {lab_pin.sym} 1220 1400 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=M76 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 1520 1430 0 0 {name=l301 lab=q1}
C {lab_pin.sym} 1480 1400 0 0 {name=l302 lab=clk}
C {lab_pin.sym} 1520 1370 0 0 {name=l303 lab=c2_m1}
C {lab_pin.sym} 1520 1400 0 0 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=M77 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m25}
C {lab_pin.sym} 1820 1430 0 0 {name=l305 lab=c2_m2}
C {lab_pin.sym} 1780 1400 0 0 {name=l306 lab=c2_m1}
C {lab_pin.sym} 1820 1370 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1820 1400 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=M78 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m26}
C {lab_pin.sym} 2120 1370 0 0 {name=l309 lab=c2_m2}
C {lab_pin.sym} 2080 1400 0 0 {name=l310 lab=c2_m1}
C {lab_pin.sym} 2120 1430 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2120 1400 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1400 0 0 {name=M79 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 2420 1430 0 0 {name=l313 lab=c2_m1}
C {lab_pin.sym} 2380 1400 0 0 {name=l314 lab=c2_m2}
C {lab_pin.sym} 2420 1370 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 2420 1400 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1400 0 0 {name=M80 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 2720 1370 0 0 {name=l317 lab=c2_m1}
C {lab_pin.sym} 2680 1400 0 0 {name=l318 lab=c2_m2}
C {lab_pin.sym} 2720 1430 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2720 1400 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M81 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 20 1570 0 0 {name=l321 lab=c2_m2}
C {lab_pin.sym} -20 1600 0 0 {name=l322 lab=clk}
C {lab_pin.sym} 20 1630 0 0 {name=l323 lab=c2_s1}
C {lab_pin.sym} 20 1600 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=M82 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 320 1630 0 0 {name=l325 lab=c2_m2}
C {lab_pin.sym} 280 1600 0 0 {name=l326 lab=clkb}
C {lab_pin.sym} 320 1570 0 0 {name=l327 lab=c2_s1}
C {lab_pin.sym} 320 1600 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=M83 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m17}
C {lab_pin.sym} 620 1630 0 0 {name=l329 lab=c2_sa}
C {lab_pin.sym} 580 1600 0 0 {name=l330 lab=run_n}
C {lab_pin.sym} 620 1570 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 620 1600 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=M84 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m17}
C {lab_pin.sym} 920 1630 0 0 {name=l333 lab=q2}
C {lab_pin.sym} 880 1600 0 0 {name=l334 lab=c2_s1}
C {lab_pin.sym} 920 1570 0 0 {name=l335 lab=c2_sa}
C {lab_pin.sym} 920 1600 0 0 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M85 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m19}
C {lab_pin.sym} 1220 1570 0 0 {name=l337 lab=q2}
C {lab_pin.sym} 1180 1600 0 0 {name=l338 lab=c2_s1}
C {lab_pin.sym} 1220 1630 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=M86 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m19}
C {lab_pin.sym} 1520 1570 0 0 {name=l341 lab=q2}
C {lab_pin.sym} 1480 1600 0 0 {name=l342 lab=run_n}
C {lab_pin.sym} 1520 1630 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=M87 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 1820 1630 0 0 {name=l345 lab=c2_s1}
C {lab_pin.sym} 1780 1600 0 0 {name=l346 lab=q2}
C {lab_pin.sym} 1820 1570 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 1820 1600 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=M88 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 2120 1570 0 0 {name=l349 lab=c2_s1}
C {lab_pin.sym} 2080 1600 0 0 {name=l350 lab=q2}
C {lab_pin.sym} 2120 1630 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 2120 1600 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=M89 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 2420 1570 0 0 {name=l353 lab=q2}
C {lab_pin.sym} 2380 1600 0 0 {name=l354 lab=clkb}
C {lab_pin.sym} 2420 1630 0 0 {name=l355 lab=c3_m1}
C {lab_pin.sym} 2420 1600 0 0 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1600 0 0 {name=M90 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 2720 1630 0 0 {name=l357 lab=q2}
C {lab_pin.sym} 2680 1600 0 0 {name=l358 lab=clk}
C {lab_pin.sym} 2720 1570 0 0 {name=l359 lab=c3_m1}
C {lab_pin.sym} 2720 1600 0 0 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M91 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m25}
C {lab_pin.sym} 20 1830 0 0 {name=l361 lab=c3_m2}
C {lab_pin.sym} -20 1800 0 0 {name=l362 lab=c3_m1}
C {lab_pin.sym} 20 1770 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=M92 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m26}
C {lab_pin.sym} 320 1770 0 0 {name=l365 lab=c3_m2}
C {lab_pin.sym} 280 1800 0 0 {name=l366 lab=c3_m1}
C {lab_pin.sym} 320 1830 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 320 1800 0 0 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=M93 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 620 1830 0 0 {name=l369 lab=c3_m1}
C {lab_pin.sym} 580 1800 0 0 {name=l370 lab=c3_m2}
C {lab_pin.sym} 620 1770 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 620 1800 0 0 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=M94 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 920 1770 0 0 {name=l373 lab=c3_m1}
C {lab_pin.sym} 880 1800 0 0 {name=l374 lab=c3_m2}
C {lab_pin.sym} 920 1830 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M95 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 1220 1770 0 0 {name=l377 lab=c3_m2}
C {lab_pin.sym} 1180 1800 0 0 {name=l378 lab=clk}
C {lab_pin.sym} 1220 1830 0 0 {name=l379 lab=c3_s1}
C {lab_pin.sym} 1220 1800 0 0 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=M96 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 1520 1830 0 0 {name=l381 lab=c3_m2}
C {lab_pin.sym} 1480 1800 0 0 {name=l382 lab=clkb}
C {lab_pin.sym} 1520 1770 0 0 {name=l383 lab=c3_s1}
C {lab_pin.sym} 1520 1800 0 0 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=M97 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m17}
C {lab_pin.sym} 1820 1830 0 0 {name=l385 lab=c3_sa}
C {lab_pin.sym} 1780 1800 0 0 {name=l386 lab=run_n}
C {lab_pin.sym} 1820 1770 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 1820 1800 0 0 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=M98 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m17}
C {lab_pin.sym} 2120 1830 0 0 {name=l389 lab=q3}
C {lab_pin.sym} 2080 1800 0 0 {name=l390 lab=c3_s1}
C {lab_pin.sym} 2120 1770 0 0 {name=l391 lab=c3_sa}
C {lab_pin.sym} 2120 1800 0 0 {name=l392 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M99 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m19}
C {lab_pin.sym} 2420 1770 0 0 {name=l393 lab=q3}
C {lab_pin.sym} 2380 1800 0 0 {name=l394 lab=c3_s1}
C {lab_pin.sym} 2420 1830 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 2420 1800 0 0 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1800 0 0 {name=M100 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m19}
C {lab_pin.sym} 2720 1770 0 0 {name=l397 lab=q3}
C {lab_pin.sym} 2680 1800 0 0 {name=l398 lab=run_n}
C {lab_pin.sym} 2720 1830 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 2720 1800 0 0 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M101 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 20 2030 0 0 {name=l401 lab=c3_s1}
C {lab_pin.sym} -20 2000 0 0 {name=l402 lab=q3}
C {lab_pin.sym} 20 1970 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 20 2000 0 0 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=M102 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 320 1970 0 0 {name=l405 lab=c3_s1}
C {lab_pin.sym} 280 2000 0 0 {name=l406 lab=q3}
C {lab_pin.sym} 320 2030 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 320 2000 0 0 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=M103 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* clock phase of the fb2 stage}
C {lab_pin.sym} 620 2030 0 0 {name=l409 lab=q3_n}
C {lab_pin.sym} 580 2000 0 0 {name=l410 lab=q3}
C {lab_pin.sym} 620 1970 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 620 2000 0 0 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=M104 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* clock phase of the fb2 stage}
C {lab_pin.sym} 920 1970 0 0 {name=l413 lab=q3_n}
C {lab_pin.sym} 880 2000 0 0 {name=l414 lab=q3}
C {lab_pin.sym} 920 2030 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 920 2000 0 0 {name=l416 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M105 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 1220 1970 0 0 {name=l417 lab=q3}
C {lab_pin.sym} 1180 2000 0 0 {name=l418 lab=clkb}
C {lab_pin.sym} 1220 2030 0 0 {name=l419 lab=rt_m1}
C {lab_pin.sym} 1220 2000 0 0 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=M106 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 1520 2030 0 0 {name=l421 lab=q3}
C {lab_pin.sym} 1480 2000 0 0 {name=l422 lab=clk}
C {lab_pin.sym} 1520 1970 0 0 {name=l423 lab=rt_m1}
C {lab_pin.sym} 1520 2000 0 0 {name=l424 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=M107 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m25}
C {lab_pin.sym} 1820 2030 0 0 {name=l425 lab=rt_m2}
C {lab_pin.sym} 1780 2000 0 0 {name=l426 lab=rt_m1}
C {lab_pin.sym} 1820 1970 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 1820 2000 0 0 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2000 0 0 {name=M108 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m26}
C {lab_pin.sym} 2120 1970 0 0 {name=l429 lab=rt_m2}
C {lab_pin.sym} 2080 2000 0 0 {name=l430 lab=rt_m1}
C {lab_pin.sym} 2120 2030 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 2120 2000 0 0 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2000 0 0 {name=M109 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 2420 2030 0 0 {name=l433 lab=rt_m1}
C {lab_pin.sym} 2380 2000 0 0 {name=l434 lab=rt_m2}
C {lab_pin.sym} 2420 1970 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 2420 2000 0 0 {name=l436 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2000 0 0 {name=M110 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 2720 1970 0 0 {name=l437 lab=rt_m1}
C {lab_pin.sym} 2680 2000 0 0 {name=l438 lab=rt_m2}
C {lab_pin.sym} 2720 2030 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 2720 2000 0 0 {name=l440 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M111 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 20 2170 0 0 {name=l441 lab=rt_m2}
C {lab_pin.sym} -20 2200 0 0 {name=l442 lab=clk}
C {lab_pin.sym} 20 2230 0 0 {name=l443 lab=rt_s1}
C {lab_pin.sym} 20 2200 0 0 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2200 0 0 {name=M112 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 320 2230 0 0 {name=l445 lab=rt_m2}
C {lab_pin.sym} 280 2200 0 0 {name=l446 lab=clkb}
C {lab_pin.sym} 320 2170 0 0 {name=l447 lab=rt_s1}
C {lab_pin.sym} 320 2200 0 0 {name=l448 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=M113 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* retimed output, gated by run}
C {lab_pin.sym} 620 2230 0 0 {name=l449 lab=rt_sa}
C {lab_pin.sym} 580 2200 0 0 {name=l450 lab=run_n}
C {lab_pin.sym} 620 2170 0 0 {name=l451 lab=vdd}
C {lab_pin.sym} 620 2200 0 0 {name=l452 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=M114 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m113}
C {lab_pin.sym} 920 2230 0 0 {name=l453 lab=fbi}
C {lab_pin.sym} 880 2200 0 0 {name=l454 lab=rt_s1}
C {lab_pin.sym} 920 2170 0 0 {name=l455 lab=rt_sa}
C {lab_pin.sym} 920 2200 0 0 {name=l456 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=M115 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* retimed output, gated by run}
C {lab_pin.sym} 1220 2170 0 0 {name=l457 lab=fbi}
C {lab_pin.sym} 1180 2200 0 0 {name=l458 lab=rt_s1}
C {lab_pin.sym} 1220 2230 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 1220 2200 0 0 {name=l460 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=M116 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m115}
C {lab_pin.sym} 1520 2170 0 0 {name=l461 lab=fbi}
C {lab_pin.sym} 1480 2200 0 0 {name=l462 lab=run_n}
C {lab_pin.sym} 1520 2230 0 0 {name=l463 lab=vss}
C {lab_pin.sym} 1520 2200 0 0 {name=l464 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2200 0 0 {name=M117 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 1820 2230 0 0 {name=l465 lab=rt_s1}
C {lab_pin.sym} 1780 2200 0 0 {name=l466 lab=fbi}
C {lab_pin.sym} 1820 2170 0 0 {name=l467 lab=vdd}
C {lab_pin.sym} 1820 2200 0 0 {name=l468 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2200 0 0 {name=M118 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 2120 2170 0 0 {name=l469 lab=rt_s1}
C {lab_pin.sym} 2080 2200 0 0 {name=l470 lab=fbi}
C {lab_pin.sym} 2120 2230 0 0 {name=l471 lab=vss}
C {lab_pin.sym} 2120 2200 0 0 {name=l472 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2200 0 0 {name=M119 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 2420 2170 0 0 {name=l473 lab=fb2}
C {lab_pin.sym} 2380 2200 0 0 {name=l474 lab=q3_n}
C {lab_pin.sym} 2420 2230 0 0 {name=l475 lab=tf_m1}
C {lab_pin.sym} 2420 2200 0 0 {name=l476 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2200 0 0 {name=M120 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 2720 2230 0 0 {name=l477 lab=fb2}
C {lab_pin.sym} 2680 2200 0 0 {name=l478 lab=q3}
C {lab_pin.sym} 2720 2170 0 0 {name=l479 lab=tf_m1}
C {lab_pin.sym} 2720 2200 0 0 {name=l480 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M121 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m25}
C {lab_pin.sym} 20 2430 0 0 {name=l481 lab=tf_m2}
C {lab_pin.sym} -20 2400 0 0 {name=l482 lab=tf_m1}
C {lab_pin.sym} 20 2370 0 0 {name=l483 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l484 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=M122 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m26}
C {lab_pin.sym} 320 2370 0 0 {name=l485 lab=tf_m2}
C {lab_pin.sym} 280 2400 0 0 {name=l486 lab=tf_m1}
C {lab_pin.sym} 320 2430 0 0 {name=l487 lab=vss}
C {lab_pin.sym} 320 2400 0 0 {name=l488 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=M123 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 620 2430 0 0 {name=l489 lab=tf_m1}
C {lab_pin.sym} 580 2400 0 0 {name=l490 lab=tf_m2}
C {lab_pin.sym} 620 2370 0 0 {name=l491 lab=vdd}
C {lab_pin.sym} 620 2400 0 0 {name=l492 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=M124 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 920 2370 0 0 {name=l493 lab=tf_m1}
C {lab_pin.sym} 880 2400 0 0 {name=l494 lab=tf_m2}
C {lab_pin.sym} 920 2430 0 0 {name=l495 lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l496 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M125 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m7}
C {lab_pin.sym} 1220 2370 0 0 {name=l497 lab=tf_m2}
C {lab_pin.sym} 1180 2400 0 0 {name=l498 lab=q3}
C {lab_pin.sym} 1220 2430 0 0 {name=l499 lab=tf_s1}
C {lab_pin.sym} 1220 2400 0 0 {name=l500 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=M126 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m8}
C {lab_pin.sym} 1520 2430 0 0 {name=l501 lab=tf_m2}
C {lab_pin.sym} 1480 2400 0 0 {name=l502 lab=q3_n}
C {lab_pin.sym} 1520 2370 0 0 {name=l503 lab=tf_s1}
C {lab_pin.sym} 1520 2400 0 0 {name=l504 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=M127 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m9}
C {lab_pin.sym} 1820 2430 0 0 {name=l505 lab=tf_x}
C {lab_pin.sym} 1780 2400 0 0 {name=l506 lab=tf_s1}
C {lab_pin.sym} 1820 2370 0 0 {name=l507 lab=vdd}
C {lab_pin.sym} 1820 2400 0 0 {name=l508 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=M128 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m9}
C {lab_pin.sym} 2120 2430 0 0 {name=l509 lab=tf_x}
C {lab_pin.sym} 2080 2400 0 0 {name=l510 lab=run}
C {lab_pin.sym} 2120 2370 0 0 {name=l511 lab=vdd}
C {lab_pin.sym} 2120 2400 0 0 {name=l512 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=M129 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m11}
C {lab_pin.sym} 2420 2370 0 0 {name=l513 lab=tf_x}
C {lab_pin.sym} 2380 2400 0 0 {name=l514 lab=tf_s1}
C {lab_pin.sym} 2420 2430 0 0 {name=l515 lab=tf_sa}
C {lab_pin.sym} 2420 2400 0 0 {name=l516 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2400 0 0 {name=M130 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m11}
C {lab_pin.sym} 2720 2370 0 0 {name=l517 lab=tf_sa}
C {lab_pin.sym} 2680 2400 0 0 {name=l518 lab=run}
C {lab_pin.sym} 2720 2430 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 2720 2400 0 0 {name=l520 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M131 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* as m13}
C {lab_pin.sym} 20 2630 0 0 {name=l521 lab=tf_s1}
C {lab_pin.sym} -20 2600 0 0 {name=l522 lab=tf_x}
C {lab_pin.sym} 20 2570 0 0 {name=l523 lab=vdd}
C {lab_pin.sym} 20 2600 0 0 {name=l524 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=M132 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m14}
C {lab_pin.sym} 320 2570 0 0 {name=l525 lab=tf_s1}
C {lab_pin.sym} 280 2600 0 0 {name=l526 lab=tf_x}
C {lab_pin.sym} 320 2630 0 0 {name=l527 lab=vss}
C {lab_pin.sym} 320 2600 0 0 {name=l528 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=M133 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* drives the fb2 wire}
C {lab_pin.sym} 620 2630 0 0 {name=l529 lab=fb2}
C {lab_pin.sym} 580 2600 0 0 {name=l530 lab=tf_x}
C {lab_pin.sym} 620 2570 0 0 {name=l531 lab=vdd}
C {lab_pin.sym} 620 2600 0 0 {name=l532 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=M134 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* drives the fb2 wire}
C {lab_pin.sym} 920 2570 0 0 {name=l533 lab=fb2}
C {lab_pin.sym} 880 2600 0 0 {name=l534 lab=tf_x}
C {lab_pin.sym} 920 2630 0 0 {name=l535 lab=vss}
C {lab_pin.sym} 920 2600 0 0 {name=l536 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X
* input wire to the clock buffer}
C {lab_pin.sym} 0 2970 0 0 {name=l537 lab=in}
C {lab_pin.sym} 0 3030 0 0 {name=l538 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3000 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X
* clock wire to seven flip-flops}
C {lab_pin.sym} 300 2970 0 0 {name=l539 lab=clk}
C {lab_pin.sym} 300 3030 0 0 {name=l540 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 3000 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X
* as clk}
C {lab_pin.sym} 600 2970 0 0 {name=l541 lab=clkb}
C {lab_pin.sym} 600 3030 0 0 {name=l542 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3000 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X
* reset wire to six flip-flops}
C {lab_pin.sym} 900 2970 0 0 {name=l543 lab=run_n}
C {lab_pin.sym} 900 3030 0 0 {name=l544 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X
* local output wiring}
C {lab_pin.sym} 1200 2970 0 0 {name=l545 lab=fb}
C {lab_pin.sym} 1200 3030 0 0 {name=l546 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 3000 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X
* as fb}
C {lab_pin.sym} 1500 2970 0 0 {name=l547 lab=fb2}
C {lab_pin.sym} 1500 3030 0 0 {name=l548 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3000 0 0 {name=M135 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* fb buffer}
C {lab_pin.sym} 1820 3030 0 0 {name=l549 lab=fbn}
C {lab_pin.sym} 1780 3000 0 0 {name=l550 lab=fbi}
C {lab_pin.sym} 1820 2970 0 0 {name=l551 lab=vdd}
C {lab_pin.sym} 1820 3000 0 0 {name=l552 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3000 0 0 {name=M136 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* fb buffer}
C {lab_pin.sym} 2120 2970 0 0 {name=l553 lab=fbn}
C {lab_pin.sym} 2080 3000 0 0 {name=l554 lab=fbi}
C {lab_pin.sym} 2120 3030 0 0 {name=l555 lab=vss}
C {lab_pin.sym} 2120 3000 0 0 {name=l556 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3000 0 0 {name=M137 l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* drives the fb wire with an edge as fast as the reference's, because the pfd's input stage times a slow edge late}
C {lab_pin.sym} 2420 3030 0 0 {name=l557 lab=fb}
C {lab_pin.sym} 2380 3000 0 0 {name=l558 lab=fbn}
C {lab_pin.sym} 2420 2970 0 0 {name=l559 lab=vdd}
C {lab_pin.sym} 2420 3000 0 0 {name=l560 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3000 0 0 {name=M138 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* drives the fb wire}
C {lab_pin.sym} 2720 2970 0 0 {name=l561 lab=fb}
C {lab_pin.sym} 2680 3000 0 0 {name=l562 lab=fbn}
C {lab_pin.sym} 2720 3030 0 0 {name=l563 lab=vss}
C {lab_pin.sym} 2720 3000 0 0 {name=l564 lab=vss}
