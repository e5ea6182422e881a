v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p3 lab=up}
C {ipin.sym} -400 160 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 200 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 240 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 280 0 0 {name=p7 lab=icp_ref}
C {ipin.sym} -400 320 0 0 {name=p8 lab=icp_sel0}
C {ipin.sym} -400 360 0 0 {name=p9 lab=icp_sel1}
C {ipin.sym} -400 400 0 0 {name=p10 lab=icp_sel2}
C {ipin.sym} -400 440 0 0 {name=p11 lab=hold}
C {ipin.sym} -400 480 0 0 {name=p12 lab=preset}
C {iopin.sym} -400 520 0 0 {name=p13 lab=vpreset}
C {iopin.sym} -400 560 0 0 {name=p14 lab=vctrl}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1 l=0.5u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X
* ten units of 5 uA}
C {lab_pin.sym} 20 330 0 0 {name=l1 lab=icp_ref}
C {lab_pin.sym} 20 270 0 0 {name=l2 lab=sr}
C {lab_pin.sym} -20 300 0 0 {name=l3 lab=icp_ref}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R1 w=0.5u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=10
* about 0.1 V of degeneration}
C {lab_pin.sym} 400 270 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 330 0 0 {name=l6 lab=sr}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M2 l=0.5u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
* three units always on}
C {lab_pin.sym} 820 330 0 0 {name=l7 lab=s3}
C {lab_pin.sym} 820 270 0 0 {name=l8 lab=t3}
C {lab_pin.sym} 780 300 0 0 {name=l9 lab=icp_ref}
C {lab_pin.sym} 820 300 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R2 w=0.5u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=3
* unit degeneration}
C {lab_pin.sym} 1200 270 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1200 330 0 0 {name=l12 lab=t3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M3 l=0.13u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
* dummy of the code switches}
C {lab_pin.sym} 1620 330 0 0 {name=l13 lab=iscale}
C {lab_pin.sym} 1620 270 0 0 {name=l14 lab=s3}
C {lab_pin.sym} 1580 300 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* code bit 0}
C {lab_pin.sym} 2020 330 0 0 {name=l17 lab=s0}
C {lab_pin.sym} 2020 270 0 0 {name=l18 lab=t0}
C {lab_pin.sym} 1980 300 0 0 {name=l19 lab=icp_ref}
C {lab_pin.sym} 2020 300 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=R3 w=0.5u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1
* unit degeneration}
C {lab_pin.sym} 2400 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2400 330 0 0 {name=l22 lab=t0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* code switch}
C {lab_pin.sym} 2820 330 0 0 {name=l23 lab=iscale}
C {lab_pin.sym} 2820 270 0 0 {name=l24 lab=s0}
C {lab_pin.sym} 2780 300 0 0 {name=l25 lab=selb0}
C {lab_pin.sym} 2820 300 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M7 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
* code bit 1}
C {lab_pin.sym} 420 630 0 0 {name=l29 lab=s1}
C {lab_pin.sym} 420 570 0 0 {name=l30 lab=t1}
C {lab_pin.sym} 380 600 0 0 {name=l31 lab=icp_ref}
C {lab_pin.sym} 420 600 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R4 w=0.5u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=2
* unit degeneration}
C {lab_pin.sym} 800 570 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 800 630 0 0 {name=l34 lab=t1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M8 l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
* code switch}
C {lab_pin.sym} 1220 630 0 0 {name=l35 lab=iscale}
C {lab_pin.sym} 1220 570 0 0 {name=l36 lab=s1}
C {lab_pin.sym} 1180 600 0 0 {name=l37 lab=selb1}
C {lab_pin.sym} 1220 600 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M10 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
* code bit 2}
C {lab_pin.sym} 2020 630 0 0 {name=l41 lab=s2}
C {lab_pin.sym} 2020 570 0 0 {name=l42 lab=t2}
C {lab_pin.sym} 1980 600 0 0 {name=l43 lab=icp_ref}
C {lab_pin.sym} 2020 600 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R5 w=0.5u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=4
* unit degeneration}
C {lab_pin.sym} 2400 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2400 630 0 0 {name=l46 lab=t2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
* code switch}
C {lab_pin.sym} 2820 630 0 0 {name=l47 lab=iscale}
C {lab_pin.sym} 2820 570 0 0 {name=l48 lab=s2}
C {lab_pin.sym} 2780 600 0 0 {name=l49 lab=selb2}
C {lab_pin.sym} 2820 600 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M13 l=2u w=32.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* one eighteenth of the up sink}
C {lab_pin.sym} 420 870 0 0 {name=l53 lab=iscale}
C {lab_pin.sym} 420 930 0 0 {name=l54 lab=sn}
C {lab_pin.sym} 380 900 0 0 {name=l55 lab=iscale}
C {lab_pin.sym} 420 900 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R6 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1
* about 60 mV at 35 uA}
C {lab_pin.sym} 800 870 0 0 {name=l57 lab=sn}
C {lab_pin.sym} 800 930 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M14 l=2u w=32u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X
* up sink, 630 uA at code 4}
C {lab_pin.sym} 1220 870 0 0 {name=l59 lab=ns}
C {lab_pin.sym} 1220 930 0 0 {name=l60 lab=sno}
C {lab_pin.sym} 1180 900 0 0 {name=l61 lab=iscale}
C {lab_pin.sym} 1220 900 0 0 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=R7 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=18
* about 60 mV of degeneration}
C {lab_pin.sym} 1600 870 0 0 {name=l63 lab=sno}
C {lab_pin.sym} 1600 930 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M15 l=2u w=33.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* copy of m13}
C {lab_pin.sym} 2020 870 0 0 {name=l65 lab=pscale}
C {lab_pin.sym} 2020 930 0 0 {name=l66 lab=sn2}
C {lab_pin.sym} 1980 900 0 0 {name=l67 lab=iscale}
C {lab_pin.sym} 2020 900 0 0 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 900 0 0 {name=R8 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1
* copy of r6}
C {lab_pin.sym} 2400 870 0 0 {name=l69 lab=sn2}
C {lab_pin.sym} 2400 930 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=M16 l=1u w=96u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* one eighteenth of the down source}
C {lab_pin.sym} 2820 930 0 0 {name=l71 lab=pscale}
C {lab_pin.sym} 2820 870 0 0 {name=l72 lab=sp}
C {lab_pin.sym} 2780 900 0 0 {name=l73 lab=pscale}
C {lab_pin.sym} 2820 900 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R9 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1
* about 60 mV at 35 uA}
C {lab_pin.sym} 0 1170 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 0 1230 0 0 {name=l76 lab=sp}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M17 l=1u w=96u ng=1 m=18 model=sg13_lv_pmos spiceprefix=X
* down source, 630 uA at code 4}
C {lab_pin.sym} 420 1230 0 0 {name=l77 lab=ps}
C {lab_pin.sym} 420 1170 0 0 {name=l78 lab=spo}
C {lab_pin.sym} 380 1200 0 0 {name=l79 lab=pscale}
C {lab_pin.sym} 420 1200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R10 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=18
* about 60 mV of degeneration}
C {lab_pin.sym} 800 1170 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 800 1230 0 0 {name=l82 lab=spo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M18 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* up, sinks from vctrl}
C {lab_pin.sym} 1220 1170 0 0 {name=l83 lab=vctrl}
C {lab_pin.sym} 1220 1230 0 0 {name=l84 lab=ns}
C {lab_pin.sym} 1180 1200 0 0 {name=l85 lab=upg}
C {lab_pin.sym} 1220 1200 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M19 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* up off, sinks from dump}
C {lab_pin.sym} 1620 1170 0 0 {name=l87 lab=dump}
C {lab_pin.sym} 1620 1230 0 0 {name=l88 lab=ns}
C {lab_pin.sym} 1580 1200 0 0 {name=l89 lab=upbg}
C {lab_pin.sym} 1620 1200 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M20 l=0.13u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* down, sources into vctrl}
C {lab_pin.sym} 2020 1230 0 0 {name=l91 lab=vctrl}
C {lab_pin.sym} 2020 1170 0 0 {name=l92 lab=ps}
C {lab_pin.sym} 1980 1200 0 0 {name=l93 lab=dnbg}
C {lab_pin.sym} 2020 1200 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=M21 l=0.13u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* down off, sources into dump}
C {lab_pin.sym} 2420 1230 0 0 {name=l95 lab=dump}
C {lab_pin.sym} 2420 1170 0 0 {name=l96 lab=ps}
C {lab_pin.sym} 2380 1200 0 0 {name=l97 lab=dng}
C {lab_pin.sym} 2420 1200 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M22 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* first stage, vctrl input}
C {lab_pin.sym} 1620 1470 0 0 {name=l113 lab=o1}
C {lab_pin.sym} 1620 1530 0 0 {name=l114 lab=nt}
C {lab_pin.sym} 1580 1500 0 0 {name=l115 lab=vctrl}
C {lab_pin.sym} 1620 1500 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M23 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* first stage, dump input}
C {lab_pin.sym} 2020 1470 0 0 {name=l117 lab=nb}
C {lab_pin.sym} 2020 1530 0 0 {name=l118 lab=nt}
C {lab_pin.sym} 1980 1500 0 0 {name=l119 lab=dump}
C {lab_pin.sym} 2020 1500 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=M24 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* first stage load}
C {lab_pin.sym} 2420 1530 0 0 {name=l121 lab=nb}
C {lab_pin.sym} 2420 1470 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2380 1500 0 0 {name=l123 lab=nb}
C {lab_pin.sym} 2420 1500 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=M25 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* first stage load}
C {lab_pin.sym} 2820 1530 0 0 {name=l125 lab=o1}
C {lab_pin.sym} 2820 1470 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 2780 1500 0 0 {name=l127 lab=nb}
C {lab_pin.sym} 2820 1500 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M26 l=2u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X
* first stage tail, about 55 uA at code 4}
C {lab_pin.sym} 20 1770 0 0 {name=l129 lab=nt}
C {lab_pin.sym} 20 1830 0 0 {name=l130 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l131 lab=iscale}
C {lab_pin.sym} 20 1800 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=M27 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pair for the lower half}
C {lab_pin.sym} 420 1830 0 0 {name=l133 lab=pa}
C {lab_pin.sym} 420 1770 0 0 {name=l134 lab=pt}
C {lab_pin.sym} 380 1800 0 0 {name=l135 lab=vctrl}
C {lab_pin.sym} 420 1800 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M28 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pair for the lower half}
C {lab_pin.sym} 820 1830 0 0 {name=l137 lab=dump}
C {lab_pin.sym} 820 1770 0 0 {name=l138 lab=pt}
C {lab_pin.sym} 780 1800 0 0 {name=l139 lab=dump}
C {lab_pin.sym} 820 1800 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* load mirror}
C {lab_pin.sym} 1220 1770 0 0 {name=l141 lab=pa}
C {lab_pin.sym} 1220 1830 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l143 lab=pa}
C {lab_pin.sym} 1220 1800 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M30 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* load mirror}
C {lab_pin.sym} 1620 1770 0 0 {name=l145 lab=dump}
C {lab_pin.sym} 1620 1830 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l147 lab=pa}
C {lab_pin.sym} 1620 1800 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=M31 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
* tail, about 20 uA}
C {lab_pin.sym} 2020 1830 0 0 {name=l149 lab=pt}
C {lab_pin.sym} 2020 1770 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 1980 1800 0 0 {name=l151 lab=icp_ref}
C {lab_pin.sym} 2020 1800 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* preset gate, small for leakage}
C {lab_pin.sym} 2420 1770 0 0 {name=l153 lab=vctrl}
C {lab_pin.sym} 2420 1830 0 0 {name=l154 lab=vpreset}
C {lab_pin.sym} 2380 1800 0 0 {name=l155 lab=preset}
C {lab_pin.sym} 2420 1800 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* preset gate}
C {lab_pin.sym} 2820 1830 0 0 {name=l157 lab=vctrl}
C {lab_pin.sym} 2820 1770 0 0 {name=l158 lab=vpreset}
C {lab_pin.sym} 2780 1800 0 0 {name=l159 lab=presetb}
C {lab_pin.sym} 2820 1800 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 400 2100 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X
* route to the filter}
C {lab_pin.sym} 400 2070 0 0 {name=l163 lab=vctrl}
C {lab_pin.sym} 400 2130 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X
* dump line}
C {lab_pin.sym} 800 2070 0 0 {name=l165 lab=dump}
C {lab_pin.sym} 800 2130 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X
* switch source}
C {lab_pin.sym} 1200 2070 0 0 {name=l167 lab=ns}
C {lab_pin.sym} 1200 2130 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2100 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X
* switch source}
C {lab_pin.sym} 1600 2070 0 0 {name=l169 lab=ps}
C {lab_pin.sym} 1600 2130 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPSEL0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* code bit 0, static}
C {lab_pin.sym} 20 2730 0 0 {name=l171 lab=selb0}
C {lab_pin.sym} -20 2700 0 0 {name=l172 lab=icp_sel0}
C {lab_pin.sym} 20 2670 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 20 2700 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MNSEL0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* code bit 0, static}
C {lab_pin.sym} 420 2670 0 0 {name=l175 lab=selb0}
C {lab_pin.sym} 380 2700 0 0 {name=l176 lab=icp_sel0}
C {lab_pin.sym} 420 2730 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 420 2700 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=MPSEL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* code bit 1, static}
C {lab_pin.sym} 820 2730 0 0 {name=l179 lab=selb1}
C {lab_pin.sym} 780 2700 0 0 {name=l180 lab=icp_sel1}
C {lab_pin.sym} 820 2670 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 820 2700 0 0 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=MNSEL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* code bit 1, static}
C {lab_pin.sym} 1220 2670 0 0 {name=l183 lab=selb1}
C {lab_pin.sym} 1180 2700 0 0 {name=l184 lab=icp_sel1}
C {lab_pin.sym} 1220 2730 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1220 2700 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2700 0 0 {name=MPSEL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* code bit 2, static}
C {lab_pin.sym} 1620 2730 0 0 {name=l187 lab=selb2}
C {lab_pin.sym} 1580 2700 0 0 {name=l188 lab=icp_sel2}
C {lab_pin.sym} 1620 2670 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1620 2700 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=MNSEL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* code bit 2, static}
C {lab_pin.sym} 2020 2670 0 0 {name=l191 lab=selb2}
C {lab_pin.sym} 1980 2700 0 0 {name=l192 lab=icp_sel2}
C {lab_pin.sym} 2020 2730 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 2020 2700 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2700 0 0 {name=MPHOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* static}
C {lab_pin.sym} 2420 2730 0 0 {name=l195 lab=holdb}
C {lab_pin.sym} 2380 2700 0 0 {name=l196 lab=hold}
C {lab_pin.sym} 2420 2670 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 2420 2700 0 0 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2700 0 0 {name=MNHOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* static}
C {lab_pin.sym} 2820 2670 0 0 {name=l199 lab=holdb}
C {lab_pin.sym} 2780 2700 0 0 {name=l200 lab=hold}
C {lab_pin.sym} 2820 2730 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 2820 2700 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPPRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* static}
C {lab_pin.sym} 20 3030 0 0 {name=l203 lab=presetb}
C {lab_pin.sym} -20 3000 0 0 {name=l204 lab=preset}
C {lab_pin.sym} 20 2970 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 20 3000 0 0 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MNPRE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* static}
C {lab_pin.sym} 420 2970 0 0 {name=l207 lab=presetb}
C {lab_pin.sym} 380 3000 0 0 {name=l208 lab=preset}
C {lab_pin.sym} 420 3030 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 420 3000 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=MPU1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* up switch on, fast}
C {lab_pin.sym} 820 3030 0 0 {name=l211 lab=nu1}
C {lab_pin.sym} 780 3000 0 0 {name=l212 lab=hold}
C {lab_pin.sym} 820 2970 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 820 3000 0 0 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=MPU2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* up switch on, fast}
C {lab_pin.sym} 1220 3030 0 0 {name=l215 lab=upg}
C {lab_pin.sym} 1180 3000 0 0 {name=l216 lab=upb}
C {lab_pin.sym} 1220 2970 0 0 {name=l217 lab=nu1}
C {lab_pin.sym} 1220 3000 0 0 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=MNU1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* up switch off, in series with MNU3}
C {lab_pin.sym} 1620 2970 0 0 {name=l219 lab=upg}
C {lab_pin.sym} 1580 3000 0 0 {name=l220 lab=upb}
C {lab_pin.sym} 1620 3030 0 0 {name=l221 lab=nu3}
C {lab_pin.sym} 1620 3000 0 0 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=MNU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* off in hold}
C {lab_pin.sym} 2020 2970 0 0 {name=l223 lab=upg}
C {lab_pin.sym} 1980 3000 0 0 {name=l224 lab=hold}
C {lab_pin.sym} 2020 3030 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 2020 3000 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3000 0 0 {name=MPV1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* sink dump switch on, fast}
C {lab_pin.sym} 2420 3030 0 0 {name=l227 lab=upbg}
C {lab_pin.sym} 2380 3000 0 0 {name=l228 lab=up}
C {lab_pin.sym} 2420 2970 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 2420 3000 0 0 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=MPV2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* on in hold}
C {lab_pin.sym} 2820 3030 0 0 {name=l231 lab=upbg}
C {lab_pin.sym} 2780 3000 0 0 {name=l232 lab=holdb}
C {lab_pin.sym} 2820 2970 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 2820 3000 0 0 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MNV1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* sink dump switch off, in series with MNV3}
C {lab_pin.sym} 20 3270 0 0 {name=l235 lab=upbg}
C {lab_pin.sym} -20 3300 0 0 {name=l236 lab=up}
C {lab_pin.sym} 20 3330 0 0 {name=l237 lab=nu4}
C {lab_pin.sym} 20 3300 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=MNV2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* sink dump switch off}
C {lab_pin.sym} 420 3270 0 0 {name=l239 lab=nu2}
C {lab_pin.sym} 380 3300 0 0 {name=l240 lab=holdb}
C {lab_pin.sym} 420 3330 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 420 3300 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3300 0 0 {name=MND1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* down switch on, fast}
C {lab_pin.sym} 820 3270 0 0 {name=l243 lab=dnbg}
C {lab_pin.sym} 780 3300 0 0 {name=l244 lab=dn}
C {lab_pin.sym} 820 3330 0 0 {name=l245 lab=nd1}
C {lab_pin.sym} 820 3300 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3300 0 0 {name=MND2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* down switch on, fast}
C {lab_pin.sym} 1220 3270 0 0 {name=l247 lab=nd1}
C {lab_pin.sym} 1180 3300 0 0 {name=l248 lab=holdb}
C {lab_pin.sym} 1220 3330 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 1220 3300 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3300 0 0 {name=MPD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* down switch off, in series with MPD3}
C {lab_pin.sym} 1620 3330 0 0 {name=l251 lab=dnbg}
C {lab_pin.sym} 1580 3300 0 0 {name=l252 lab=dn}
C {lab_pin.sym} 1620 3270 0 0 {name=l253 lab=nd3}
C {lab_pin.sym} 1620 3300 0 0 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3300 0 0 {name=MPD2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* off in hold}
C {lab_pin.sym} 2020 3330 0 0 {name=l255 lab=dnbg}
C {lab_pin.sym} 1980 3300 0 0 {name=l256 lab=holdb}
C {lab_pin.sym} 2020 3270 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 2020 3300 0 0 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3300 0 0 {name=MNE1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* source dump switch on, fast}
C {lab_pin.sym} 2420 3270 0 0 {name=l259 lab=dng}
C {lab_pin.sym} 2380 3300 0 0 {name=l260 lab=dnb}
C {lab_pin.sym} 2420 3330 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 2420 3300 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3300 0 0 {name=MNE2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* on in hold}
C {lab_pin.sym} 2820 3270 0 0 {name=l263 lab=dng}
C {lab_pin.sym} 2780 3300 0 0 {name=l264 lab=hold}
C {lab_pin.sym} 2820 3330 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 2820 3300 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MPE1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* source dump switch off}
C {lab_pin.sym} 20 3630 0 0 {name=l267 lab=nd2}
C {lab_pin.sym} -20 3600 0 0 {name=l268 lab=hold}
C {lab_pin.sym} 20 3570 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 20 3600 0 0 {name=l270 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3600 0 0 {name=MPE2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* source dump switch off, in series with MPE3}
C {lab_pin.sym} 420 3630 0 0 {name=l271 lab=dng}
C {lab_pin.sym} 380 3600 0 0 {name=l272 lab=dnb}
C {lab_pin.sym} 420 3570 0 0 {name=l273 lab=nd4}
C {lab_pin.sym} 420 3600 0 0 {name=l274 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3600 0 0 {name=MO l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* second stage, four times the load mirror for no systematic offset}
C {lab_pin.sym} 820 3630 0 0 {name=l275 lab=dump}
C {lab_pin.sym} 780 3600 0 0 {name=l276 lab=o1}
C {lab_pin.sym} 820 3570 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 820 3600 0 0 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=MG l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* starves the second stage load below about 0.5 V, where the first stage stops and the lower-half pair holds dump}
C {lab_pin.sym} 1220 3570 0 0 {name=l279 lab=dump}
C {lab_pin.sym} 1180 3600 0 0 {name=l280 lab=vctrl}
C {lab_pin.sym} 1220 3630 0 0 {name=l281 lab=ng}
C {lab_pin.sym} 1220 3600 0 0 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3600 0 0 {name=ML l=2u w=4u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X
* second stage load, about 80 uA at code 4}
C {lab_pin.sym} 1620 3570 0 0 {name=l283 lab=ng}
C {lab_pin.sym} 1580 3600 0 0 {name=l284 lab=iscale}
C {lab_pin.sym} 1620 3630 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 1620 3600 0 0 {name=l286 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 3600 0 0 {name=CC model=cap_cmim w=10.5e-6 l=10.5e-6 m=1 spiceprefix=X
* miller compensation, 170 fF}
C {lab_pin.sym} 2000 3570 0 0 {name=l287 lab=o1}
C {lab_pin.sym} 2000 3630 0 0 {name=l288 lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MNU3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* lets the up switch turn off only once the sink dump switch is on}
C {lab_pin.sym} 20 3870 0 0 {name=l289 lab=nu3}
C {lab_pin.sym} -20 3900 0 0 {name=l290 lab=upbg}
C {lab_pin.sym} 20 3930 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 20 3900 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3900 0 0 {name=MNV3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* lets the sink dump switch turn off only once the up switch is on}
C {lab_pin.sym} 420 3870 0 0 {name=l293 lab=nu4}
C {lab_pin.sym} 380 3900 0 0 {name=l294 lab=upg}
C {lab_pin.sym} 420 3930 0 0 {name=l295 lab=nu2}
C {lab_pin.sym} 420 3900 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3900 0 0 {name=MPD3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* lets the down switch turn off only once the source dump switch is on}
C {lab_pin.sym} 820 3930 0 0 {name=l297 lab=nd3}
C {lab_pin.sym} 780 3900 0 0 {name=l298 lab=dng}
C {lab_pin.sym} 820 3870 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 820 3900 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3900 0 0 {name=MPE3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* lets the source dump switch turn off only once the down switch is on}
C {lab_pin.sym} 1220 3930 0 0 {name=l301 lab=nd4}
C {lab_pin.sym} 1180 3900 0 0 {name=l302 lab=dnbg}
C {lab_pin.sym} 1220 3870 0 0 {name=l303 lab=nd2}
C {lab_pin.sym} 1220 3900 0 0 {name=l304 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1600 3900 0 0 {name=CD model=cap_cmim w=51e-6 l=51e-6 m=1 spiceprefix=X
* about 3.9 pF, so that the followers carry only the average of the steered currents}
C {lab_pin.sym} 1600 3870 0 0 {name=l305 lab=dump}
C {lab_pin.sym} 1600 3930 0 0 {name=l306 lab=vss}
