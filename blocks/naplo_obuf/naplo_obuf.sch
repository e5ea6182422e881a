v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 220 180 220 {lab=pd}
N 0 130 220 130 {lab=ib}
N 220 130 600 130 {lab=ib}
N 600 130 680 130 {lab=ib}
N 220 130 220 190 {lab=ib}
N 600 130 600 190 {lab=ib}
N 680 130 680 220 {lab=ib}
N 640 220 680 220 {lab=ib}
N 680 220 860 220 {lab=ib}
N 220 220 280 220 {lab=vss}
N 540 220 600 220 {lab=vss}
N 900 220 960 220 {lab=vss}
N 220 250 220 340 {lab=vss}
N 600 250 600 340 {lab=vss}
N 900 250 900 340 {lab=vss}
N 0 0 710 0 {lab=inp}
N 0 100 1090 100 {lab=inn}
N 1090 100 1090 0 {lab=inn}
N 750 30 750 70 {lab=tail}
N 1050 30 1050 70 {lab=tail}
N 750 70 900 70 {lab=tail}
N 900 70 1050 70 {lab=tail}
N 900 70 900 150 {lab=tail}
N 900 150 900 190 {lab=tail}
N 900 150 1140 150 {lab=tail}
N 1140 210 1140 340 {lab=vss}
N 750 0 810 0 {lab=vss}
N 990 0 1050 0 {lab=vss}
N 750 -260 750 -200 {lab=vdd}
N 1050 -260 1050 -200 {lab=vdd}
N 750 -140 750 -80 {lab=outn}
N 750 -80 750 -30 {lab=outn}
N 1050 -140 1050 -110 {lab=outp}
N 1050 -110 1050 -30 {lab=outp}
N 0 -260 750 -260 {lab=vdd}
N 750 -260 1050 -260 {lab=vdd}
N 0 340 220 340 {lab=vss}
N 220 340 600 340 {lab=vss}
N 600 340 900 340 {lab=vss}
N 900 340 1140 340 {lab=vss}
N 1050 -110 1400 -110 {lab=outp}
N 1400 -110 1520 -110 {lab=outp}
N 750 -80 1320 -80 {lab=outn}
N 1320 -80 1320 60 {lab=outn}
N 1320 60 1400 60 {lab=outn}
N 1400 60 1520 60 {lab=outn}
N 1400 -110 1400 -80 {lab=outp}
N 1400 60 1400 90 {lab=outn}
T {power-down pull-down} 230 270 0 0 0.2 0.2 {}
T {of the mirror gate} 230 290 0 0 0.2 0.2 {}
T {diode, 50 ua} 590 270 0 1 0.2 0.2 {}
T {3 ma, 68 times the diode} 910 270 0 0 0.2 0.2 {}
T {after channel-length loss} 910 290 0 0 0.2 0.2 {}
T {switches 3 ma on the} 690 -50 0 1 0.2 0.2 {}
T {gate's 0.4 v swing} 690 -30 0 1 0.2 0.2 {}
T {switches 3 ma on the} 1110 -50 0 0 0.2 0.2 {}
T {gate's 0.4 v swing} 1110 -30 0 0 0.2 0.2 {}
T {0.45 v swing at 3 ma,} 870 -195 0 0 0.2 0.2 {}
T {wide for the current} 870 -175 0 0 0.2 0.2 {}
T {0.45 v swing at 3 ma,} 1170 -195 0 0 0.2 0.2 {}
T {wide for the current} 1170 -175 0 0 0.2 0.2 {}
T {tail route} 1155 205 0 0 0.2 0.2 {}
T {route to the output pad} 1415 -15 0 0 0.2 0.2 {}
T {route to the output pad} 1415 155 0 0 0.2 0.2 {}
T {bias and power-down} 140 370 0 0 0.3 0.3 {}
T {input pair, tail and loads} 730 -310 0 0 0.3 0.3 {}
T {output routes} 1360 -170 0 0 0.3 0.3 {}
C {iopin.sym} 0 -260 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 340 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 100 0 0 {name=p4 lab=inn}
C {opin.sym} 1520 -110 0 0 {name=p5 lab=outp}
C {opin.sym} 1520 60 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 130 0 0 {name=p7 lab=ib}
C {ipin.sym} 0 220 0 0 {name=p8 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 1 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 220 0 0 {name=M3 l=0.5u w=4u ng=1 m=68 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 220 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 220 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 0 0 0 {name=M4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1070 0 0 1 {name=M5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1140 180 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_wire.sym} 840 70 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 810 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 990 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 750 -170 0 0 {name=R2 w=4u l=2.29u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 1050 -170 0 0 {name=R1 w=4u l=2.29u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cpara.sym} 1400 -50 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -20 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 120 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 150 0 0 {name=l4 sig_type=std_logic lab=vss}
