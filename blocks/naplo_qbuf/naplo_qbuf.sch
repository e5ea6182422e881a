v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 220 220 220 {lab=ib}
N 220 220 520 220 {lab=ib}
N 520 220 600 220 {lab=ib}
N 600 220 680 220 {lab=ib}
N 220 220 220 270 {lab=ib}
N 520 220 520 270 {lab=ib}
N 600 220 600 300 {lab=ib}
N 560 300 600 300 {lab=ib}
N 680 220 680 270 {lab=ib}
N 0 300 180 300 {lab=pd}
N 220 300 280 300 {lab=vss}
N 460 300 520 300 {lab=vss}
N 220 330 220 420 {lab=vss}
N 520 330 520 420 {lab=vss}
N 680 330 680 420 {lab=vss}
N 940 -400 940 -230 {lab=vdd}
N 1240 -400 1240 -230 {lab=vdd}
N 940 -170 940 -100 {lab=bin}
N 940 -100 940 -30 {lab=bin}
N 940 -100 1400 -100 {lab=bin}
N 1400 -100 1400 60 {lab=bin}
N 1400 60 1480 60 {lab=bin}
N 1240 -170 1240 -140 {lab=bip}
N 1240 -140 1240 -30 {lab=bip}
N 1240 -140 1480 -140 {lab=bip}
N 940 0 1000 0 {lab=vss}
N 1180 0 1240 0 {lab=vss}
N 0 0 900 0 {lab=ip}
N 0 110 1280 110 {lab=in}
N 1280 110 1280 0 {lab=in}
N 940 30 940 70 {lab=ti}
N 1240 30 1240 70 {lab=ti}
N 940 70 1090 70 {lab=ti}
N 1090 70 1240 70 {lab=ti}
N 1090 70 1090 270 {lab=ti}
N 990 300 1050 300 {lab=ib}
N 1090 300 1150 300 {lab=vss}
N 1090 330 1090 420 {lab=vss}
N 1480 -140 1600 -140 {lab=bip}
N 1480 60 1600 60 {lab=bin}
N 1900 -400 1900 -230 {lab=vdd}
N 2200 -400 2200 -230 {lab=vdd}
N 1900 -170 1900 -100 {lab=bqn}
N 1900 -100 1900 -30 {lab=bqn}
N 1900 -100 2360 -100 {lab=bqn}
N 2360 -100 2360 60 {lab=bqn}
N 2360 60 2440 60 {lab=bqn}
N 2200 -170 2200 -140 {lab=bqp}
N 2200 -140 2200 -30 {lab=bqp}
N 2200 -140 2440 -140 {lab=bqp}
N 1900 0 1960 0 {lab=vss}
N 2140 0 2200 0 {lab=vss}
N 1800 0 1860 0 {lab=qp}
N 2240 0 2300 0 {lab=qn}
N 1900 30 1900 70 {lab=tq}
N 2200 30 2200 70 {lab=tq}
N 1900 70 2050 70 {lab=tq}
N 2050 70 2200 70 {lab=tq}
N 2050 70 2050 270 {lab=tq}
N 1950 300 2010 300 {lab=ib}
N 2050 300 2110 300 {lab=vss}
N 2050 330 2050 420 {lab=vss}
N 2440 -140 2560 -140 {lab=bqp}
N 2440 60 2560 60 {lab=bqn}
N 2860 -400 2860 -230 {lab=vdd}
N 3160 -400 3160 -230 {lab=vdd}
N 2860 -170 2860 -100 {lab=fqn}
N 2860 -100 2860 -30 {lab=fqn}
N 2860 -100 3320 -100 {lab=fqn}
N 3320 -100 3320 60 {lab=fqn}
N 3320 60 3400 60 {lab=fqn}
N 3160 -170 3160 -140 {lab=fqp}
N 3160 -140 3160 -30 {lab=fqp}
N 3160 -140 3400 -140 {lab=fqp}
N 2860 0 2920 0 {lab=vss}
N 3100 0 3160 0 {lab=vss}
N 2760 0 2820 0 {lab=qp}
N 3200 0 3260 0 {lab=qn}
N 2860 30 2860 70 {lab=tf}
N 3160 30 3160 70 {lab=tf}
N 2860 70 3010 70 {lab=tf}
N 3010 70 3160 70 {lab=tf}
N 3010 70 3010 270 {lab=tf}
N 2910 300 2970 300 {lab=ib}
N 3010 300 3070 300 {lab=vss}
N 3010 330 3010 420 {lab=vss}
N 3400 -140 3520 -140 {lab=fqp}
N 3400 60 3520 60 {lab=fqn}
N 3820 -400 3820 -230 {lab=vdd}
N 4120 -400 4120 -230 {lab=vdd}
N 3820 -170 3820 -100 {lab=fin}
N 3820 -100 3820 -30 {lab=fin}
N 3820 -100 4280 -100 {lab=fin}
N 4280 -100 4280 60 {lab=fin}
N 4280 60 4360 60 {lab=fin}
N 4120 -170 4120 -140 {lab=fip}
N 4120 -140 4120 -30 {lab=fip}
N 4120 -140 4360 -140 {lab=fip}
N 3820 0 3880 0 {lab=vss}
N 4060 0 4120 0 {lab=vss}
N 3720 0 3780 0 {lab=ip}
N 4160 0 4220 0 {lab=in}
N 3820 30 3820 70 {lab=tw}
N 4120 30 4120 70 {lab=tw}
N 3820 70 3970 70 {lab=tw}
N 3970 70 4120 70 {lab=tw}
N 3970 70 3970 270 {lab=tw}
N 3870 300 3930 300 {lab=ib}
N 3970 300 4030 300 {lab=vss}
N 3970 330 3970 420 {lab=vss}
N 4360 -140 4580 -140 {lab=fip}
N 4360 60 4580 60 {lab=fin}
N 0 -400 940 -400 {lab=vdd}
N 940 -400 1240 -400 {lab=vdd}
N 1240 -400 1900 -400 {lab=vdd}
N 1900 -400 2200 -400 {lab=vdd}
N 2200 -400 2860 -400 {lab=vdd}
N 2860 -400 3160 -400 {lab=vdd}
N 3160 -400 3820 -400 {lab=vdd}
N 3820 -400 4120 -400 {lab=vdd}
N 0 420 220 420 {lab=vss}
N 220 420 520 420 {lab=vss}
N 520 420 680 420 {lab=vss}
N 680 420 1090 420 {lab=vss}
N 1090 420 2050 420 {lab=vss}
N 2050 420 3010 420 {lab=vss}
N 3010 420 3970 420 {lab=vss}
T {pd pulls the bias} 230 350 0 0 0.2 0.2 {}
T {line low} 230 370 0 0 0.2 0.2 {}
T {diode, 50 ua} 510 350 0 1 0.2 0.2 {}
T {estimated wiring} 695 335 0 0 0.2 0.2 {}
T {bias and power-down} 160 460 0 0 0.3 0.3 {}
T {estimated wiring} 1495 -75 0 0 0.2 0.2 {}
T {estimated wiring} 1495 125 0 0 0.2 0.2 {}
T {estimated wiring} 2455 -75 0 0 0.2 0.2 {}
T {estimated wiring} 2455 125 0 0 0.2 0.2 {}
T {estimated wiring} 3415 -75 0 0 0.2 0.2 {}
T {estimated wiring} 3415 125 0 0 0.2 0.2 {}
T {estimated wiring} 4375 -75 0 0 0.2 0.2 {}
T {estimated wiring} 4375 125 0 0 0.2 0.2 {}
T {load as the flip-} 4595 -75 0 0 0.2 0.2 {}
T {flops' wiring} 4595 -55 0 0 0.2 0.2 {}
T {load as the flip-} 4595 125 0 0 0.2 0.2 {}
T {flops' wiring} 4595 145 0 0 0.2 0.2 {}
T {4 um: a light load} 860 -60 0 1 0.2 0.2 {}
T {on the divider} 860 -40 0 1 0.2 0.2 {}
T {0.6 v swing, as} 1060 -225 0 0 0.2 0.2 {}
T {the divider's own} 1060 -205 0 0 0.2 0.2 {}
T {500 ua, m=10 of the} 1100 350 0 0 0.2 0.2 {}
T {50 ua reference} 1100 370 0 0 0.2 0.2 {}
T {6 um, for 1 ma} 2780 -60 0 1 0.2 0.2 {}
T {the same swing into three} 2980 -225 0 0 0.2 0.2 {}
T {flip-flops' clock pairs} 2980 -205 0 0 0.2 0.2 {}
T {1 ma, m=20} 3020 350 0 0 0.2 0.2 {}
T {1 ma, m=20} 3980 350 0 0 0.2 0.2 {}
T {i buffer} 1040 -450 0 0 0.3 0.3 {}
T {q buffer, as the i buffer} 1920 -450 0 0 0.3 0.3 {}
T {q buffer for the flip-flops} 2880 -450 0 0 0.3 0.3 {}
T {twin on i: balances the divider's load} 3760 -450 0 0 0.3 0.3 {}
C {iopin.sym} 0 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 420 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p3 lab=ip}
C {ipin.sym} 0 110 0 0 {name=p4 lab=in}
C {ipin.sym} 0 140 0 0 {name=p5 lab=qp}
C {ipin.sym} 0 170 0 0 {name=p6 lab=qn}
C {ipin.sym} 0 220 0 0 {name=p7 lab=ib}
C {ipin.sym} 0 300 0 0 {name=p8 lab=pd}
C {opin.sym} 1600 -140 0 0 {name=p9 lab=bip}
C {opin.sym} 1600 60 0 0 {name=p10 lab=bin}
C {opin.sym} 2560 -140 0 0 {name=p11 lab=bqp}
C {opin.sym} 2560 60 0 0 {name=p12 lab=bqn}
C {opin.sym} 3520 -140 0 0 {name=p13 lab=fqp}
C {opin.sym} 3520 60 0 0 {name=p14 lab=fqn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 1 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 300 0 1 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 940 -200 0 0 {name=R11 w=1u l=4.67u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 1240 -200 0 0 {name=R10 w=1u l=4.67u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 1 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1010 70 0 0 {name=l5 sig_type=std_logic lab=ti}
C {sg13g2_pr/sg13_lv_nmos.sym} 1070 300 0 0 {name=M12 l=0.5u w=8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 990 300 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1150 300 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 -110 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1480 -80 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 90 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1480 120 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1900 -200 0 0 {name=R21 w=1u l=4.67u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 2200 -200 0 0 {name=R20 w=1u l=4.67u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 0 0 1 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 0 0 0 {name=l12 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2300 0 0 1 {name=l13 sig_type=std_logic lab=qn}
C {lab_wire.sym} 1970 70 0 0 {name=l14 sig_type=std_logic lab=tq}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 300 0 0 {name=M22 l=0.5u w=8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1950 300 0 0 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2110 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2440 -110 0 0 {name=C20 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2440 -80 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2440 90 0 0 {name=C21 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2440 120 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2860 -200 0 0 {name=R31 w=1u l=2.33u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 3160 -200 0 0 {name=R30 w=1u l=2.33u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 0 0 0 {name=M30 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 0 0 1 {name=M31 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3100 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 0 0 0 {name=l21 sig_type=std_logic lab=qp}
C {lab_pin.sym} 3260 0 0 1 {name=l22 sig_type=std_logic lab=qn}
C {lab_wire.sym} 2930 70 0 0 {name=l23 sig_type=std_logic lab=tf}
C {sg13g2_pr/sg13_lv_nmos.sym} 2990 300 0 0 {name=M32 l=0.5u w=8u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2910 300 0 0 {name=l24 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3070 300 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 -110 0 0 {name=C30 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3400 -80 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 90 0 0 {name=C31 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3400 120 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3820 -200 0 0 {name=R41 w=1u l=2.33u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 4120 -200 0 0 {name=R40 w=1u l=2.33u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=M40 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 0 0 1 {name=M41 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4060 0 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 0 0 0 {name=l30 sig_type=std_logic lab=ip}
C {lab_pin.sym} 4220 0 0 1 {name=l31 sig_type=std_logic lab=in}
C {lab_wire.sym} 3890 70 0 0 {name=l32 sig_type=std_logic lab=tw}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 300 0 0 {name=M42 l=0.5u w=8u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3870 300 0 0 {name=l33 sig_type=std_logic lab=ib}
C {lab_pin.sym} 4030 300 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4360 -110 0 0 {name=C40 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4360 -80 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4360 90 0 0 {name=C41 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4360 120 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4580 -110 0 0 {name=C42 model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 4580 -80 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4580 90 0 0 {name=C43 model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 4580 120 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_wire.sym} 4200 -140 0 0 {name=l39 sig_type=std_logic lab=fip}
C {lab_wire.sym} 4200 -100 0 0 {name=l40 sig_type=std_logic lab=fin}
