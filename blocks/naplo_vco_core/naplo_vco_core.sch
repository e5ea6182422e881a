v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 400 -350 400 -440 {lab=vdd}
N 400 -320 400 -350 {lab=vdd}
N 1040 -350 1040 -440 {lab=vdd}
N 1040 -320 1040 -350 {lab=vdd}
N 400 -180 310 -180 {lab=vdd}
N 1040 -180 1130 -180 {lab=vdd}
N 440 -320 480 -320 {lab=vss}
N 400 -290 400 -250 {lab=ds}
N 400 -250 400 -210 {lab=ds}
N 1040 -290 1040 -270 {lab=ts}
N 1040 -270 1040 -230 {lab=ts}
N 1040 -230 1040 -210 {lab=ts}
N 1040 -270 1240 -270 {lab=ts}
N 400 -150 400 -110 {lab=ib}
N 0 -110 150 -110 {lab=ib}
N 150 -110 400 -110 {lab=ib}
N 400 -110 490 -110 {lab=ib}
N 490 -110 490 -180 {lab=ib}
N 150 -110 150 -70 {lab=ib}
N 150 -10 150 250 {lab=vss}
N 440 -180 490 -180 {lab=ib}
N 490 -180 600 -180 {lab=ib}
N 660 -180 720 -180 {lab=ibf}
N 720 -180 820 -180 {lab=ibf}
N 820 -180 1000 -180 {lab=ibf}
N 820 -180 820 -210 {lab=ibf}
N 820 -270 820 -440 {lab=vdd}
N 0 -440 400 -440 {lab=vdd}
N 400 -440 820 -440 {lab=vdd}
N 820 -440 1040 -440 {lab=vdd}
N 0 -500 1120 -500 {lab=pd}
N 1120 -500 1120 -320 {lab=pd}
N 1120 -320 1080 -320 {lab=pd}
N 1040 -150 1040 -40 {lab=ct}
N 1040 -40 1100 -40 {lab=ct}
N 1100 -40 2200 -40 {lab=ct}
N 1100 -40 1100 -10 {lab=ct}
N 1100 50 1100 250 {lab=vss}
N 1480 110 1480 80 {lab=tankp}
N 1480 80 1480 60 {lab=tankp}
N 1480 60 1480 20 {lab=tankp}
N 1480 20 2200 20 {lab=tankp}
N 1820 110 1820 80 {lab=tankn}
N 1820 80 1820 60 {lab=tankn}
N 1820 60 1940 60 {lab=tankn}
N 1940 60 2200 60 {lab=tankn}
N 1480 80 1530 80 {lab=tankp}
N 1530 80 1770 140 {lab=tankp}
N 1770 140 1780 140 {lab=tankp}
N 1820 80 1770 80 {lab=tankn}
N 1770 80 1530 140 {lab=tankn}
N 1530 140 1520 140 {lab=tankn}
N 1480 60 1380 60 {lab=tankp}
N 1380 60 1380 100 {lab=tankp}
N 1940 60 1940 100 {lab=tankn}
N 1380 160 1380 250 {lab=vss}
N 1940 160 1940 250 {lab=vss}
N 1480 140 1480 170 {lab=vss}
N 1480 170 1480 250 {lab=vss}
N 1820 140 1820 170 {lab=vss}
N 1820 170 1820 250 {lab=vss}
N 0 250 150 250 {lab=vss}
N 150 250 1100 250 {lab=vss}
N 1100 250 1380 250 {lab=vss}
N 1380 250 1480 250 {lab=vss}
N 1480 250 1820 250 {lab=vss}
N 1820 250 1940 250 {lab=vss}
T {tail gate filter, 5 kohm with c1} 545 -150 0 0 0.2 0.2 {}
T {puts the mirror's noise corner at} 545 -130 0 0 0.2 0.2 {}
T {800 khz, under the loop's} 545 -110 0 0 0.2 0.2 {}
T {crossover} 545 -90 0 0 0.2 0.2 {}
T {40 pf to vdd; the tail's channel} 760 -150 0 0 0.2 0.2 {}
T {charge dips the gate when pd falls,} 760 -130 0 0 0.2 0.2 {}
T {by less with a large c and small r} 760 -110 0 0 0.2 0.2 {}
T {always on, one unit of m5 so} 540 -335 0 0 0.2 0.2 {}
T {the diode sees the same drop} 540 -315 0 0 0.2 0.2 {}
T {diode, short so the tail} 385 -255 0 1 0.2 0.2 {}
T {gate charges within a few ns} 385 -235 0 1 0.2 0.2 {}
T {power-down switch, about 50 mv at 4.5 ma,} 1150 -355 0 0 0.2 0.2 {}
T {leaves the tail gate biased for a fast start} 1150 -335 0 0 0.2 0.2 {}
T {tail, 45 units of the} 1060 -130 0 0 0.2 0.2 {}
T {diode for 4.5 ma} 1060 -110 0 0 0.2 0.2 {}
T {tail source strap} 1330 -250 0 0 0.2 0.2 {}
T {mirror gate line} 240 -65 0 0 0.2 0.2 {}
T {tail to centre tap} 1190 10 0 0 0.2 0.2 {}
T {drain wiring to the coil} 1300 120 0 1 0.2 0.2 {}
T {drain wiring to the coil} 2030 120 0 0 0.2 0.2 {}
T {pair, starts with gm 1.7x} 1540 185 0 0 0.2 0.2 {}
T {the tank loss at ss 125 c, code 31} 1540 205 0 0 0.2 0.2 {}
T {mirror reference} 330 280 0 0 0.3 0.3 {}
T {gate filter} 640 280 0 0 0.3 0.3 {}
T {switched tail} 960 280 0 0 0.3 0.3 {}
T {cross-coupled pair} 1560 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 140 0 1 {name=M1 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 140 0 0 {name=M2 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -180 0 1 {name=M3 l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -180 0 0 {name=M4 l=0.3u w=12u ng=2 m=45 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -320 0 1 {name=M5 l=0.13u w=5u ng=1 m=45 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -320 0 1 {name=M6 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 630 -180 3 0 {name=R1 w=2u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 820 -240 2 1 {name=C1 model=cap_cmim w=41u l=41u m=16 spiceprefix=X text_size_5=0}
C {sg13g2_pr/cap_cpara.sym} 1380 130 0 1 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1940 130 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1100 20 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 150 -40 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1240 -240 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 310 -180 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1130 -180 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -320 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 400 -250 0 1 {name=l4 sig_type=std_logic lab=ds}
C {lab_wire.sym} 1040 -230 0 1 {name=l5 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1240 -210 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 720 -180 0 1 {name=l7 sig_type=std_logic lab=ibf}
C {iopin.sym} 0 -440 0 1 {name=p0 lab=vdd}
C {iopin.sym} 0 250 0 1 {name=p1 lab=vss}
C {iopin.sym} 2200 -40 0 0 {name=p2 lab=ct}
C {iopin.sym} 2200 20 0 0 {name=p3 lab=tankp}
C {iopin.sym} 2200 60 0 0 {name=p4 lab=tankn}
C {iopin.sym} 0 -110 0 1 {name=p5 lab=ib}
C {ipin.sym} 0 -500 0 0 {name=p6 lab=pd}
