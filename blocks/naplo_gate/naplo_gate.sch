v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=clkp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=clkn}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=en}
C {opin.sym} -600 -200 0 0 {name=p6 lab=outp}
C {opin.sym} -600 -160 0 0 {name=p7 lab=outn}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=ib}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* diode, 50 ua, wide for a low tail saturation voltage}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* power-down pull-down of the mirror gates}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.5u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
* level shifter tail, 100 ua}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=tls}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.5u w=8u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X
* first latch tail, 1 ma, for fast regeneration}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=t1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.5u w=8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
* second latch tail, 500 ua}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=t2}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=0.5u w=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
* gate tail, 800 ua}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=ta}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M29 l=0.5u w=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
* clock buffer tail, 800 ua}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=tk}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X
* bias line to five tails}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=ib}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X
* 100 ff, about seven times the buffer gate}
C {lab_pin.sym} 0 130 0 0 {name=l31 lab=clkp}
C {lab_pin.sym} 0 190 0 0 {name=l32 lab=ckp}
C {sg13g2_pr/cap_cmim.sym} 200 160 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X
* 100 ff, about seven times the buffer gate}
C {lab_pin.sym} 200 130 0 0 {name=l33 lab=clkn}
C {lab_pin.sym} 200 190 0 0 {name=l34 lab=ckn}
C {sg13g2_pr/rppd.sym} 400 160 0 0 {name=R1 w=0.5u l=38.2u model=rppd body=vss spiceprefix=X b=0 m=1
* 20 kohm, corner 80 mhz with the coupling cap}
C {lab_pin.sym} 400 130 0 0 {name=l35 lab=ckp}
C {lab_pin.sym} 400 190 0 0 {name=l36 lab=vb}
C {sg13g2_pr/rppd.sym} 600 160 0 0 {name=R2 w=0.5u l=38.2u model=rppd body=vss spiceprefix=X b=0 m=1
* 20 kohm, corner 80 mhz with the coupling cap}
C {lab_pin.sym} 600 130 0 0 {name=l37 lab=ckn}
C {lab_pin.sym} 600 190 0 0 {name=l38 lab=vb}
C {sg13g2_pr/rppd.sym} 800 160 0 0 {name=R3 w=0.5u l=57.3u model=rppd body=vss spiceprefix=X b=0 m=1
* buffer gates at 0.9 v, 10 ua}
C {lab_pin.sym} 800 130 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 800 190 0 0 {name=l40 lab=vb}
C {sg13g2_pr/rppd.sym} 1000 160 0 0 {name=R4 w=0.5u l=172u model=rppd body=vss spiceprefix=X b=0 m=1
* buffer gates at 0.9 v, 10 ua}
C {lab_pin.sym} 1000 130 0 0 {name=l41 lab=vb}
C {lab_pin.sym} 1000 190 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 160 0 0 {name=C4 model=cap_cmim w=11u l=11u m=1 spiceprefix=X
* holds vb against the tank's second harmonic}
C {lab_pin.sym} 1200 130 0 0 {name=l43 lab=vb}
C {lab_pin.sym} 1200 190 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 160 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X
* coupling plate and route}
C {lab_pin.sym} 1400 130 0 0 {name=l45 lab=ckp}
C {lab_pin.sym} 1400 190 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 320 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X
* coupling plate and route}
C {lab_pin.sym} 0 290 0 0 {name=l47 lab=ckn}
C {lab_pin.sym} 0 350 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=M30 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide for tail headroom at the crossing, 13 ff on the tank}
C {lab_pin.sym} 220 290 0 0 {name=l49 lab=kn}
C {lab_pin.sym} 180 320 0 0 {name=l50 lab=ckp}
C {lab_pin.sym} 220 350 0 0 {name=l51 lab=tk}
C {lab_pin.sym} 220 320 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=M31 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide for tail headroom at the crossing, 13 ff on the tank}
C {lab_pin.sym} 420 290 0 0 {name=l53 lab=kp}
C {lab_pin.sym} 380 320 0 0 {name=l54 lab=ckn}
C {lab_pin.sym} 420 350 0 0 {name=l55 lab=tk}
C {lab_pin.sym} 420 320 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 800 320 0 0 {name=R14 w=1u l=2.67u model=rppd body=vss spiceprefix=X b=0 m=1
* 0.56 v swing at 800 ua}
C {lab_pin.sym} 800 290 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 800 350 0 0 {name=l60 lab=kp}
C {sg13g2_pr/rppd.sym} 1000 320 0 0 {name=R15 w=1u l=2.67u model=rppd body=vss spiceprefix=X b=0 m=1
* 0.56 v swing at 800 ua}
C {lab_pin.sym} 1000 290 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1000 350 0 0 {name=l62 lab=kn}
C {sg13g2_pr/cap_cpara.sym} 1200 320 0 0 {name=C13 model=cparasitic C=4f spiceprefix=X
* clock route to three pairs}
C {lab_pin.sym} 1200 290 0 0 {name=l63 lab=kp}
C {lab_pin.sym} 1200 350 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 320 0 0 {name=C14 model=cparasitic C=4f spiceprefix=X
* clock route to three pairs}
C {lab_pin.sym} 1400 290 0 0 {name=l65 lab=kn}
C {lab_pin.sym} 1400 350 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l67 lab=enb}
C {lab_pin.sym} -20 480 0 0 {name=l68 lab=en}
C {lab_pin.sym} 20 450 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l71 lab=enb}
C {lab_pin.sym} 180 480 0 0 {name=l72 lab=en}
C {lab_pin.sym} 220 510 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 0 {name=l75 lab=ena}
C {lab_pin.sym} 380 480 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 420 450 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l79 lab=ena}
C {lab_pin.sym} 580 480 0 0 {name=l80 lab=enb}
C {lab_pin.sym} 620 510 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 620 480 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* cmos swing switches it fully}
C {lab_pin.sym} 820 450 0 0 {name=l83 lab=lsn}
C {lab_pin.sym} 780 480 0 0 {name=l84 lab=ena}
C {lab_pin.sym} 820 510 0 0 {name=l85 lab=tls}
C {lab_pin.sym} 820 480 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 480 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* cmos swing switches it fully}
C {lab_pin.sym} 1020 450 0 0 {name=l87 lab=lsp}
C {lab_pin.sym} 980 480 0 0 {name=l88 lab=enb}
C {lab_pin.sym} 1020 510 0 0 {name=l89 lab=tls}
C {lab_pin.sym} 1020 480 0 0 {name=l90 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 480 0 0 {name=R5 w=0.5u l=7.63u model=rppd body=vss spiceprefix=X b=0 m=1
* 0.4 v swing at 100 ua}
C {lab_pin.sym} 1200 450 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1200 510 0 0 {name=l92 lab=lsp}
C {sg13g2_pr/rppd.sym} 1400 480 0 0 {name=R6 w=0.5u l=7.63u model=rppd body=vss spiceprefix=X b=0 m=1
* 0.4 v swing at 100 ua}
C {lab_pin.sym} 1400 450 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1400 510 0 0 {name=l94 lab=lsn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers 1 ma}
C {lab_pin.sym} 20 610 0 0 {name=l95 lab=a1}
C {lab_pin.sym} -20 640 0 0 {name=l96 lab=kp}
C {lab_pin.sym} 20 670 0 0 {name=l97 lab=t1}
C {lab_pin.sym} 20 640 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers 1 ma}
C {lab_pin.sym} 220 610 0 0 {name=l99 lab=h1}
C {lab_pin.sym} 180 640 0 0 {name=l100 lab=kn}
C {lab_pin.sym} 220 670 0 0 {name=l101 lab=t1}
C {lab_pin.sym} 220 640 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l103 lab=q1n}
C {lab_pin.sym} 380 640 0 0 {name=l104 lab=lsp}
C {lab_pin.sym} 420 670 0 0 {name=l105 lab=a1}
C {lab_pin.sym} 420 640 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l107 lab=q1p}
C {lab_pin.sym} 580 640 0 0 {name=l108 lab=lsn}
C {lab_pin.sym} 620 670 0 0 {name=l109 lab=a1}
C {lab_pin.sym} 620 640 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=M17 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide for regeneration gain in hold}
C {lab_pin.sym} 820 610 0 0 {name=l111 lab=q1n}
C {lab_pin.sym} 780 640 0 0 {name=l112 lab=q1p}
C {lab_pin.sym} 820 670 0 0 {name=l113 lab=h1}
C {lab_pin.sym} 820 640 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=M18 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide for regeneration gain in hold}
C {lab_pin.sym} 1020 610 0 0 {name=l115 lab=q1p}
C {lab_pin.sym} 980 640 0 0 {name=l116 lab=q1n}
C {lab_pin.sym} 1020 670 0 0 {name=l117 lab=h1}
C {lab_pin.sym} 1020 640 0 0 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 640 0 0 {name=R7 w=1u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1
* 0.5 v swing at 1 ma}
C {lab_pin.sym} 1200 610 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1200 670 0 0 {name=l120 lab=q1p}
C {sg13g2_pr/rppd.sym} 1400 640 0 0 {name=R8 w=1u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1
* 0.5 v swing at 1 ma}
C {lab_pin.sym} 1400 610 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1400 670 0 0 {name=l122 lab=q1n}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X
* latch to latch}
C {lab_pin.sym} 0 770 0 0 {name=l123 lab=q1p}
C {lab_pin.sym} 0 830 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X
* latch to latch}
C {lab_pin.sym} 200 770 0 0 {name=l125 lab=q1n}
C {lab_pin.sym} 200 830 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers 500 ua}
C {lab_pin.sym} 420 770 0 0 {name=l127 lab=a2}
C {lab_pin.sym} 380 800 0 0 {name=l128 lab=kn}
C {lab_pin.sym} 420 830 0 0 {name=l129 lab=t2}
C {lab_pin.sym} 420 800 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers 500 ua}
C {lab_pin.sym} 620 770 0 0 {name=l131 lab=h2}
C {lab_pin.sym} 580 800 0 0 {name=l132 lab=kp}
C {lab_pin.sym} 620 830 0 0 {name=l133 lab=t2}
C {lab_pin.sym} 620 800 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l135 lab=q2n}
C {lab_pin.sym} 780 800 0 0 {name=l136 lab=q1p}
C {lab_pin.sym} 820 830 0 0 {name=l137 lab=a2}
C {lab_pin.sym} 820 800 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l139 lab=q2p}
C {lab_pin.sym} 980 800 0 0 {name=l140 lab=q1n}
C {lab_pin.sym} 1020 830 0 0 {name=l141 lab=a2}
C {lab_pin.sym} 1020 800 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M23 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide for regeneration gain in hold}
C {lab_pin.sym} 1220 770 0 0 {name=l143 lab=q2n}
C {lab_pin.sym} 1180 800 0 0 {name=l144 lab=q2p}
C {lab_pin.sym} 1220 830 0 0 {name=l145 lab=h2}
C {lab_pin.sym} 1220 800 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M24 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide for regeneration gain in hold}
C {lab_pin.sym} 1420 770 0 0 {name=l147 lab=q2p}
C {lab_pin.sym} 1380 800 0 0 {name=l148 lab=q2n}
C {lab_pin.sym} 1420 830 0 0 {name=l149 lab=h2}
C {lab_pin.sym} 1420 800 0 0 {name=l150 lab=vss}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R9 w=0.5u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1
* 0.5 v swing at 500 ua}
C {lab_pin.sym} 0 930 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 0 990 0 0 {name=l152 lab=q2p}
C {sg13g2_pr/rppd.sym} 200 960 0 0 {name=R10 w=0.5u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1
* 0.5 v swing at 500 ua}
C {lab_pin.sym} 200 930 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 200 990 0 0 {name=l154 lab=q2n}
C {sg13g2_pr/cap_cpara.sym} 400 960 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X
* latch to gate}
C {lab_pin.sym} 400 930 0 0 {name=l155 lab=q2p}
C {lab_pin.sym} 400 990 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 960 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X
* latch to gate}
C {lab_pin.sym} 600 930 0 0 {name=l157 lab=q2n}
C {lab_pin.sym} 600 990 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=M25 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers 800 ua}
C {lab_pin.sym} 820 930 0 0 {name=l159 lab=aa}
C {lab_pin.sym} 780 960 0 0 {name=l160 lab=kpd}
C {lab_pin.sym} 820 990 0 0 {name=l161 lab=ta}
C {lab_pin.sym} 820 960 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 960 0 0 {name=M26 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* clk low holds outp low whatever the enable}
C {lab_pin.sym} 1020 930 0 0 {name=l163 lab=ab}
C {lab_pin.sym} 980 960 0 0 {name=l164 lab=knd}
C {lab_pin.sym} 1020 990 0 0 {name=l165 lab=ta}
C {lab_pin.sym} 1020 960 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=M32 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* matches the enable pair's delay, so both clock edges see one cascode}
C {lab_pin.sym} 1220 930 0 0 {name=l167 lab=outp}
C {lab_pin.sym} 1180 960 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 1220 990 0 0 {name=l169 lab=ab}
C {lab_pin.sym} 1220 960 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=M27 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l171 lab=outn}
C {lab_pin.sym} 1380 960 0 0 {name=l172 lab=q2p}
C {lab_pin.sym} 1420 990 0 0 {name=l173 lab=aa}
C {lab_pin.sym} 1420 960 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M28 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l175 lab=outp}
C {lab_pin.sym} -20 1120 0 0 {name=l176 lab=q2n}
C {lab_pin.sym} 20 1150 0 0 {name=l177 lab=aa}
C {lab_pin.sym} 20 1120 0 0 {name=l178 lab=vss}
C {sg13g2_pr/rppd.sym} 200 1120 0 0 {name=R11 w=1u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1
* 0.4 v swing at 800 ua}
C {lab_pin.sym} 200 1090 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 200 1150 0 0 {name=l180 lab=outp}
C {sg13g2_pr/rppd.sym} 400 1120 0 0 {name=R12 w=1u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1
* 0.4 v swing at 800 ua}
C {lab_pin.sym} 400 1090 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 400 1150 0 0 {name=l182 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 600 1120 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X
* output route}
C {lab_pin.sym} 600 1090 0 0 {name=l183 lab=outp}
C {lab_pin.sym} 600 1150 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1120 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X
* output route}
C {lab_pin.sym} 800 1090 0 0 {name=l185 lab=outn}
C {lab_pin.sym} 800 1150 0 0 {name=l186 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1400 0 0 {name=R16 w=0.5u l=1.53u model=rppd body=vss spiceprefix=X b=0 m=1
* 15 ps behind the latches' clock, so the enable settles inside the blocking phase}
C {lab_pin.sym} 1600 1370 0 0 {name=l901 lab=kp}
C {lab_pin.sym} 1600 1430 0 0 {name=l902 lab=kpd}
C {sg13g2_pr/rppd.sym} 1800 1400 0 0 {name=R17 w=0.5u l=1.53u model=rppd body=vss spiceprefix=X b=0 m=1
* 15 ps behind the latches' clock, so the enable settles inside the blocking phase}
C {lab_pin.sym} 1800 1370 0 0 {name=l903 lab=kn}
C {lab_pin.sym} 1800 1430 0 0 {name=l904 lab=knd}
