v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 660 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 930 0 0 {name=p3 lab=clkp}
C {ipin.sym} 0 1090 0 0 {name=p4 lab=clkn}
C {opin.sym} 4480 220 0 0 {name=p6 lab=outp}
C {opin.sym} 4480 130 0 0 {name=p7 lab=outn}
C {ipin.sym} 0 1210 0 0 {name=p8 lab=ib}
C {ipin.sym} 0 1270 0 0 {name=p9 lab=pd}
N 0 800 600 800 {lab=vdd}
N 0 930 100 930 {lab=clkp}
N 0 1090 100 1090 {lab=clkn}
N 0 1210 120 1210 {lab=ib}
N 0 1270 80 1270 {lab=pd}
N 0 1370 120 1370 {lab=vss}
N 100 990 300 990 {lab=ckp}
N 100 1150 300 1150 {lab=ckn}
N 120 1210 120 1240 {lab=ib}
N 120 1210 280 1210 {lab=ib}
N 120 1270 120 1300 {lab=vss}
N 120 1300 120 1370 {lab=vss}
N 120 1370 280 1370 {lab=vss}
N 280 1210 280 1240 {lab=ib}
N 280 1210 400 1210 {lab=ib}
N 280 1300 280 1370 {lab=vss}
N 280 1370 440 1370 {lab=vss}
N 300 990 300 1000 {lab=ckp}
N 300 990 950 990 {lab=ckp}
N 300 1060 300 1070 {lab=vb}
N 300 1070 300 1080 {lab=vb}
N 300 1070 600 1070 {lab=vb}
N 300 1140 300 1150 {lab=ckn}
N 300 1150 950 1150 {lab=ckn}
N 400 1210 400 1270 {lab=ib}
N 400 1210 440 1210 {lab=ib}
N 440 1210 440 1240 {lab=ib}
N 440 1270 440 1300 {lab=vss}
N 440 1300 440 1370 {lab=vss}
N 440 1370 680 1370 {lab=vss}
N 600 800 600 830 {lab=vdd}
N 600 860 600 910 {lab=vtop}
N 540 830 560 830 {lab=pd}
N 600 800 1300 800 {lab=vdd}
N 600 970 600 1070 {lab=vb}
N 600 1070 680 1070 {lab=vb}
N 680 1070 680 1200 {lab=vb}
N 680 1070 790 1070 {lab=vb}
N 680 1260 680 1370 {lab=vss}
N 680 1370 840 1370 {lab=vss}
N 790 1070 840 1070 {lab=vb}
N 840 1070 840 1200 {lab=vb}
N 840 1260 840 1370 {lab=vss}
N 840 1370 1020 1370 {lab=vss}
N 950 990 1020 990 {lab=ckp}
N 950 1150 1100 1150 {lab=ckn}
N 1020 990 1020 1010 {lab=ckp}
N 1020 990 1260 990 {lab=ckp}
N 1020 1070 1020 1370 {lab=vss}
N 1020 1370 1100 1370 {lab=vss}
N 1100 1150 1100 1170 {lab=ckn}
N 1100 1150 1540 1150 {lab=ckn}
N 1100 1230 1100 1370 {lab=vss}
N 1100 1370 1400 1370 {lab=vss}
N 1300 800 1300 815 {lab=vdd}
N 1300 800 1500 800 {lab=vdd}
N 1300 875 1300 905 {lab=kn}
N 1300 905 1300 960 {lab=kn}
N 1300 905 2060 905 {lab=kn}
N 1300 990 1308 990 {lab=vss}
N 1300 1020 1300 1070 {lab=tk}
N 1300 1070 1360 1070 {lab=tk}
N 1308 945 1308 990 {lab=vss}
N 1308 945 1320.0 945 {lab=vss}
N 1340 1230 1360 1230 {lab=ib}
N 1360 1070 1400 1070 {lab=tk}
N 1400 1070 1400 1200 {lab=tk}
N 1400 1070 1500 1070 {lab=tk}
N 1400 1230 1400 1260 {lab=vss}
N 1400 1260 1400 1370 {lab=vss}
N 1400 1370 1700 1370 {lab=vss}
N 1480.0 945 1492 945 {lab=vss}
N 1492 945 1492 990 {lab=vss}
N 1492 990 1500 990 {lab=vss}
N 1500 800 1500 815 {lab=vdd}
N 1500 875 1500 930 {lab=kp}
N 1500 930 1500 960 {lab=kp}
N 1500 930 1700 930 {lab=kp}
N 1500 1020 1500 1070 {lab=tk}
N 1540 990 1540 1150 {lab=ckn}
N 1700 930 1700 950 {lab=kp}
N 1700 930 1840 930 {lab=kp}
N 1700 1010 1700 1370 {lab=vss}
N 1700 1370 2060 1370 {lab=vss}
N 1840 930 1890 930 {lab=kp}
N 2060 905 2060 925 {lab=kn}
N 2060 905 2200 905 {lab=kn}
N 2060 985 2060 1370 {lab=vss}
N 2200 905 2250 905 {lab=kn}
N 3700 0 3700 40 {lab=vdd}
N 3700 100 3700 150 {lab=outp}
N 3700 150 3700 230 {lab=outp}
N 3700 150 4080 150 {lab=outp}
N 3700 260 3708 260 {lab=vss}
N 3700 290 3700 340 {lab=aa}
N 3700 340 3760 340 {lab=aa}
N 3708 215 3708 260 {lab=vss}
N 3708 215 3720 215 {lab=vss}
N 3740 430 3760 430 {lab=kp}
N 3760 340 3800 340 {lab=aa}
N 3800 340 3800 400 {lab=aa}
N 3800 340 3900 340 {lab=aa}
N 3800 430 3808 430 {lab=vss}
N 3800 460 3800 490 {lab=ta}
N 3800 490 3910 490 {lab=ta}
N 3808 385 3808 430 {lab=vss}
N 3808 385 3820 385 {lab=vss}
N 3880 215 3892 215 {lab=vss}
N 3880 550 3900 550 {lab=ib}
N 3892 215 3892 260 {lab=vss}
N 3892 260 3900 260 {lab=vss}
N 3900 0 3900 40 {lab=vdd}
N 3900 100 3900 130 {lab=outn}
N 3900 130 3900 230 {lab=outn}
N 3900 130 4280 130 {lab=outn}
N 3900 290 3900 340 {lab=aa}
N 3910 490 3940 490 {lab=ta}
N 3940 260 3940 365 {lab=q2p}
N 3940 490 3940 520 {lab=ta}
N 3940 490 4080 490 {lab=ta}
N 3940 550 3940 580 {lab=vss}
N 3940 580 3940 660 {lab=vss}
N 4020 260 4040 260 {lab=vdd}
N 4060 385 4072 385 {lab=vss}
N 4072 385 4072 430 {lab=vss}
N 4072 430 4080 430 {lab=vss}
N 4080 150 4080 230 {lab=outp}
N 4080 150 4180 150 {lab=outp}
N 4080 260 4088 260 {lab=vss}
N 4080 290 4080 340 {lab=ab}
N 4080 340 4080 400 {lab=ab}
N 4080 460 4080 490 {lab=ta}
N 4088 215 4088 260 {lab=vss}
N 4088 215 4100 215 {lab=vss}
N 4120 430 4140 430 {lab=kn}
N 4180 150 4180 220 {lab=outp}
N 4180 220 4380 220 {lab=outp}
N 4280 130 4280 250 {lab=outn}
N 4280 130 4480 130 {lab=outn}
N 4280 310 4280 660 {lab=vss}
N 4380 220 4380 250 {lab=outp}
N 4380 220 4480 220 {lab=outp}
N 4380 310 4380 660 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 260 0 0 {name=M28 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 215 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 260 0 1 {name=M27 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 215 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 260 0 0 {name=M32 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* narrower than the enable pair, which squares the duty cycle at ss_hot}
C {lab_pin.sym} 4100 215 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 260 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 3700 70 0 0 {name=R11 w=1u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.4 v swing at 800 ua}
C {sg13g2_pr/rppd.sym} 3900 70 0 0 {name=R12 w=1u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.4 v swing at 800 ua}
C {lab_wire.sym} 3760 340 0 0 {name=l41 sig_type=std_logic lab=aa}
C {lab_wire.sym} 4080 340 0 0 {name=l42 sig_type=std_logic lab=ab}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 430 0 0 {name=M25 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers 800 ua}
C {lab_pin.sym} 3820 385 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3740 430 0 0 {name=l44 sig_type=std_logic lab=kp}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 430 0 1 {name=M26 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* clk low holds outp low whatever the enable}
C {lab_pin.sym} 4060 385 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4140 430 0 1 {name=l46 sig_type=std_logic lab=kn}
C {lab_wire.sym} 3910 490 0 0 {name=l47 sig_type=std_logic lab=ta}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 550 0 0 {name=M6 l=0.5u w=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
* gate tail, 800 ua}
C {lab_pin.sym} 3880 550 0 0 {name=l48 sig_type=std_logic lab=ib}
C {sg13g2_pr/cap_cpara.sym} 4380 280 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X
* output route}
C {sg13g2_pr/cap_cpara.sym} 4280 280 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X
* output route}
C {sg13g2_pr/cap_cmim.sym} 100 960 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X text_size_5=0
* 100 ff, about seven times the buffer gate}
C {sg13g2_pr/cap_cmim.sym} 100 1120 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X text_size_5=0
* 100 ff, about seven times the buffer gate}
C {sg13g2_pr/rppd.sym} 300 1030 0 1 {name=R1 w=0.5u l=38.2u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 20 kohm, corner 80 mhz with the coupling cap}
C {sg13g2_pr/rppd.sym} 300 1110 2 1 {name=R2 w=0.5u l=38.2u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 20 kohm, corner 80 mhz with the coupling cap}
C {lab_wire.sym} 790 1070 0 0 {name=l49 sig_type=std_logic lab=vb}
C {sg13g2_pr/rppd.sym} 600 940 0 0 {name=R3 w=0.5u l=56.3u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* buffer gates at 0.9 v, 10 ua; 1 um shorter for the switch's 0.6 kohm}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 830 0 0 {name=M68 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pd opens the bias divider, as in the divide-by-two: 10 ua saved in power-down}
C {lab_pin.sym} 540 830 0 0 {name=l232 sig_type=std_logic lab=pd}
C {lab_wire.sym} 600 885 0 0 {name=l233 sig_type=std_logic lab=vtop}
C {sg13g2_pr/rppd.sym} 680 1230 0 0 {name=R4 w=0.5u l=172u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* buffer gates at 0.9 v, 10 ua}
C {sg13g2_pr/cap_cmim.sym} 840 1230 0 0 {name=C4 model=cap_cmim w=11u l=11u m=1 spiceprefix=X text_size_5=0
* holds vb against the tank's second harmonic}
C {sg13g2_pr/cap_cpara.sym} 1020 1040 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X
* coupling plate and route}
C {sg13g2_pr/cap_cpara.sym} 1100 1200 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X
* coupling plate and route}
C {lab_wire.sym} 950 990 0 0 {name=l50 sig_type=std_logic lab=ckp}
C {lab_wire.sym} 950 1150 0 0 {name=l51 sig_type=std_logic lab=ckn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 990 0 0 {name=M30 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide for tail headroom at the crossing, 13 ff on the tank}
C {lab_pin.sym} 1320.0 945 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 990 0 1 {name=M31 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide for tail headroom at the crossing, 13 ff on the tank}
C {lab_pin.sym} 1480.0 945 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 845 0 0 {name=R15 w=1u l=2.67u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.56 v swing at 800 ua}
C {sg13g2_pr/rppd.sym} 1500 845 0 0 {name=R14 w=1u l=2.67u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.56 v swing at 800 ua}
C {lab_wire.sym} 1360 1070 0 0 {name=l54 sig_type=std_logic lab=tk}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1230 0 0 {name=M29 l=0.5u w=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
* clock buffer tail, 800 ua}
C {lab_pin.sym} 1340 1230 0 0 {name=l55 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2250 905 0 1 {name=l56 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1890 930 0 1 {name=l57 sig_type=std_logic lab=kp}
C {sg13g2_pr/cap_cpara.sym} 1700 980 0 0 {name=C13 model=cparasitic C=4f spiceprefix=X
* clock route to two pairs}
C {sg13g2_pr/cap_cpara.sym} 2060 955 0 0 {name=C14 model=cparasitic C=4f spiceprefix=X
* clock route to two pairs}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1270 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* power-down pull-down of the mirror gates}
C {sg13g2_pr/cap_cpara.sym} 280 1270 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X
* bias line to five tails}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1270 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* diode, 50 ua, wide for a low tail saturation voltage}
C {lab_pin.sym} 0 800 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1370 0 0 {name=l61 sig_type=std_logic lab=vss}
T {narrower than the enable
pair, which squares the
duty cycle at ss_hot} 4091 296 0 0 0.2 0.2 {}
T {clk low holds outp low
whatever the enable} 4105 446 0 0 0.2 0.2 {}
T {steers 800 ua} 3775 446 0 1 0.2 0.2 {}
T {gate tail, 800 ua} 3951 586 0 0 0.2 0.2 {}
T {0.4 v swing at 800 ua} 3715 101 0 0 0.2 0.2 {}
T {0.4 v swing at 800 ua} 3915 101 0 0 0.2 0.2 {}
T {output route} 4395 302 0 0 0.2 0.2 {}
T {output route} 4295 302 0 0 0.2 0.2 {}
T {100 ff, about seven
times the buffer gate} 175 934 0 0 0.2 0.2 {}
T {100 ff, about
seven times the
buffer gate} 170 1092 0 0 0.2 0.2 {}
T {20 kohm, corner 80
mhz with the
coupling cap} 330 1006 0 0 0.2 0.2 {}
T {20 kohm, corner 80
mhz with the
coupling cap} 435 1090 0 0 0.2 0.2 {}
T {buffer gates at 0.9 v,
10 ua} 615 912 0 0 0.2 0.2 {}
T {buffer gates at 0.9 v,
10 ua} 695 1264 0 0 0.2 0.2 {}
T {holds vb against the
tank's second harmonic} 855 1264 0 0 0.2 0.2 {}
T {coupling plate
and route} 1035 1072 0 0 0.2 0.2 {}
T {coupling plate
and route} 1115 1232 0 0 0.2 0.2 {}
T {clock buffer tail,
800 ua} 1411 1266 0 0 0.2 0.2 {}
T {wide for tail headroom
at the crossing, 13 ff
on the tank} 1270 1002 0 1 0.2 0.2 {}
T {wide for tail headroom
at the crossing, 13 ff
on the tank} 1552 1002 0 0 0.2 0.2 {}
T {0.56 v swing at 800 ua} 1315 878 0 0 0.2 0.2 {}
T {0.56 v swing at 800 ua} 1515 878 0 0 0.2 0.2 {}
T {power-down pull-down
of the mirror gates} 131 1310 0 0 0.2 0.2 {}
T {bias line to
five tails} 295 1295 0 0 0.2 0.2 {}
T {diode, 50 ua, wide
for a low tail
saturation voltage} 451 1310 0 0 0.2 0.2 {}
T {bias} 40 1164 0 0 0.3 0.3 {}
T {clock coupling and buffer bias} 40 740 0 0 0.3 0.3 {}
T {clock buffer} 1260 740 0 0 0.3 0.3 {}
N 2760 0 2760 40 {lab=vdd}
N 2960 0 2960 40 {lab=vdd}
N 2760 260 2768 260 {lab=vss}
N 2768 215 2768 260 {lab=vss}
N 2952 260 2960 260 {lab=vss}
N 2952 215 2952 260 {lab=vss}
N 2760 100 2760 130 {lab=q2p}
N 2760 130 2760 230 {lab=q2p}
N 2960 100 2960 150 {lab=q2n}
N 2960 150 2960 230 {lab=q2n}
N 2760 290 2760 340 {lab=a2}
N 2960 290 2960 340 {lab=a2}
N 2760 340 2860 340 {lab=a2}
N 2860 340 2960 340 {lab=a2}
N 2860 430 2868 430 {lab=vss}
N 2868 385 2868 430 {lab=vss}
N 2860 340 2860 400 {lab=a2}
N 2860 460 2860 490 {lab=t2}
N 2860 490 2960 490 {lab=t2}
N 2960 550 2960 580 {lab=vss}
N 2960 490 2960 520 {lab=t2}
N 2960 580 2960 660 {lab=vss}
N 2760 130 3200 130 {lab=q2p}
N 3200 130 3200 180 {lab=q2p}
N 3200 180 3200 230 {lab=q2p}
N 2960 150 3380 150 {lab=q2n}
N 3380 150 3380 190 {lab=q2n}
N 3380 190 3380 230 {lab=q2n}
N 3240 260 3260 260 {lab=q2n}
N 3260 190 3260 200 {lab=q2n}
N 3260 190 3380 190 {lab=q2n}
N 3320 260 3340 260 {lab=q2p}
N 3320 180 3320 200 {lab=q2p}
N 3200 180 3320 180 {lab=q2p}
N 3200 290 3200 370 {lab=h2}
N 3380 290 3380 370 {lab=h2}
N 3200 370 3290 370 {lab=h2}
N 3290 370 3380 370 {lab=h2}
N 3200 130 3500 130 {lab=q2p}
N 3380 150 3520 150 {lab=q2n}
N 3000 260 3000 365 {lab=hp}
N 3520 150 3600 150 {lab=q2n}
N 3600 150 3600 260 {lab=q2n}
N 3600 260 3660 260 {lab=q2n}
N 3500 130 3500 365 {lab=q2p}
N 3500 365 3940 365 {lab=q2p}
N 3940 260 3940 365 {lab=q2p}
N 3500 365 3500 410 {lab=q2p}
N 3500 470 3500 660 {lab=vss}
N 3600 260 3600 410 {lab=q2n}
N 3600 470 3600 660 {lab=vss}
C {sg13g2_pr/rppd.sym} 2760 70 0 0 {name=R24 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.59 v swing at 800 ua}
C {sg13g2_pr/rppd.sym} 2960 70 0 0 {name=R25 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.59 v swing at 800 ua}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 260 0 0 {name=M60 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide, steers on a 0.37 v input}
C {lab_pin.sym} 2768 215 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 260 0 1 {name=M61 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide, steers on a 0.37 v input}
C {lab_pin.sym} 2952 215 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2860 340 0 0 {name=l133 sig_type=std_logic lab=a2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 430 0 0 {name=M62 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* passes the track current}
C {lab_pin.sym} 2868 385 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 430 0 0 {name=l135 sig_type=std_logic lab=kn}
C {lab_wire.sym} 2960 490 0 0 {name=l138 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 550 0 0 {name=M64 l=0.5u w=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
* switched tail, 800 ua}
C {lab_pin.sym} 2920 550 0 0 {name=l139 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 260 0 1 {name=M66 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 260 0 0 {name=M67 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair}
N 3260 200 3260 260 {lab=q2n}
N 3320 200 3320 260 {lab=q2p}
C {lab_wire.sym} 3290 370 0 0 {name=l142 sig_type=std_logic lab=h2}
C {lab_wire.sym} 3500 130 0 0 {name=l144 sig_type=std_logic lab=q2p}
C {lab_wire.sym} 3520 150 0 0 {name=l145 sig_type=std_logic lab=q2n}
C {sg13g2_pr/cap_cpara.sym} 3500 440 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X
* latch to gate}
C {sg13g2_pr/cap_cpara.sym} 3600 440 0 0 {name=C27 model=cparasitic C=2f spiceprefix=X
* latch to gate}
T {latch to
gate} 3480 560 0 0 0.2 0.2 {}
C {ipin.sym} 0 260 0 0 {name=p5 lab=sb}
C {ipin.sym} 0 365 0 0 {name=p10 lab=s}
C {ipin.sym} 0 560 0 0 {name=p11 lab=dqp}
C {ipin.sym} 0 610 0 0 {name=p12 lab=dqn}
N 0 260 920 260 {lab=sb}
N 0 365 1200 365 {lab=s}
N 1200 260 1200 365 {lab=s}
T {synchronised enable from naplo_sync} 40 225 0 0 0.2 0.2 {}
T {q of the cml divide-by-two} 40 520 0 0 0.2 0.2 {}
N 960 0 960 40 {lab=vdd}
N 1160 0 1160 40 {lab=vdd}
C {sg13g2_pr/rppd.sym} 960 70 0 0 {name=R20 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.37 v swing at 500 ua}
C {sg13g2_pr/rppd.sym} 1160 70 0 0 {name=R21 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.37 v swing at 500 ua}
T {0.37 v swing at 500 ua} 975 101 0 0 0.2 0.2 {}
T {0.37 v swing at 500 ua} 1175 101 0 0 0.2 0.2 {}
N 960 100 960 130 {lab=mp}
N 960 130 960 230 {lab=mp}
N 1160 100 1160 150 {lab=mn}
N 1160 150 1160 230 {lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 260 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* takes cmos levels from naplo_sync}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 260 0 1 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* takes cmos levels from naplo_sync}
N 960 260 968 260 {lab=vss}
N 968 215 968 260 {lab=vss}
C {lab_pin.sym} 968 215 0 1 {name=l200 sig_type=std_logic lab=vss}
N 1152 260 1160 260 {lab=vss}
N 1152 215 1152 260 {lab=vss}
C {lab_pin.sym} 1152 215 0 0 {name=l201 sig_type=std_logic lab=vss}
N 960 290 960 340 {lab=am}
N 1160 290 1160 340 {lab=am}
N 960 340 1060 340 {lab=am}
N 1060 340 1160 340 {lab=am}
C {lab_wire.sym} 1060 340 0 0 {name=l202 sig_type=std_logic lab=am}
N 1060 340 1060 400 {lab=am}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 430 0 0 {name=M44 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* passes the track current}
C {lab_pin.sym} 1020 430 0 0 {name=l203 sig_type=std_logic lab=dqn}
N 1060 430 1068 430 {lab=vss}
N 1068 385 1068 430 {lab=vss}
C {lab_pin.sym} 1068 385 0 1 {name=l204 sig_type=std_logic lab=vss}
N 1060 460 1060 490 {lab=tm}
N 960 130 1400 130 {lab=mp}
N 1160 150 1580 150 {lab=mn}
N 1400 130 1400 180 {lab=mp}
N 1400 180 1400 230 {lab=mp}
N 1580 150 1580 190 {lab=mn}
N 1580 190 1580 230 {lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 260 0 1 {name=M42 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=M43 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair}
N 1392 260 1400 260 {lab=vss}
N 1392 215 1392 260 {lab=vss}
C {lab_pin.sym} 1392 215 0 0 {name=l205 sig_type=std_logic lab=vss}
N 1580 260 1588 260 {lab=vss}
N 1588 215 1588 260 {lab=vss}
C {lab_pin.sym} 1588 215 0 1 {name=l206 sig_type=std_logic lab=vss}
N 1440 260 1460 260 {lab=mn}
N 1460 190 1460 260 {lab=mn}
N 1460 190 1580 190 {lab=mn}
N 1520 260 1540 260 {lab=mp}
N 1520 180 1520 260 {lab=mp}
N 1400 180 1520 180 {lab=mp}
N 1400 290 1400 370 {lab=bm}
N 1580 290 1580 370 {lab=bm}
N 1400 370 1490 370 {lab=bm}
N 1490 370 1580 370 {lab=bm}
C {lab_wire.sym} 1490 370 0 0 {name=l207 sig_type=std_logic lab=bm}
N 1490 370 1490 400 {lab=bm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 430 0 0 {name=M45 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers it to the hold pair}
C {lab_pin.sym} 1450 430 0 0 {name=l208 sig_type=std_logic lab=dqp}
N 1490 430 1498 430 {lab=vss}
N 1498 385 1498 430 {lab=vss}
C {lab_pin.sym} 1498 385 0 1 {name=l209 sig_type=std_logic lab=vss}
N 1490 460 1490 490 {lab=tm}
N 1060 490 1160 490 {lab=tm}
N 1160 490 1490 490 {lab=tm}
C {lab_wire.sym} 1260 490 0 0 {name=l210 sig_type=std_logic lab=tm}
N 1160 490 1160 520 {lab=tm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 550 0 0 {name=M46 l=0.5u w=8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
* 500 ua, m=10 of the 50 ua reference}
C {lab_pin.sym} 1120 550 0 0 {name=l211 sig_type=std_logic lab=ib}
N 1160 550 1160 580 {lab=vss}
N 1160 580 1160 660 {lab=vss}
N 1400 130 1700 130 {lab=mp}
N 1580 150 1800 150 {lab=mn}
C {lab_wire.sym} 1640 130 0 0 {name=l212 sig_type=std_logic lab=mp}
C {lab_wire.sym} 1640 150 0 0 {name=l213 sig_type=std_logic lab=mn}
N 1700 130 1700 365 {lab=mp}
N 1700 365 1700 410 {lab=mp}
N 1700 470 1700 660 {lab=vss}
N 1800 150 1800 260 {lab=mn}
N 1800 260 1820 260 {lab=mn}
N 1800 260 1800 410 {lab=mn}
N 1800 470 1800 660 {lab=vss}
N 1700 365 2100 365 {lab=mp}
N 2100 260 2100 365 {lab=mp}
C {sg13g2_pr/cap_cpara.sym} 1700 440 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X
* latch to latch}
C {sg13g2_pr/cap_cpara.sym} 1800 440 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X
* latch to latch}
T {latch to
latch} 1680 560 0 0 0.2 0.2 {}
N 1860 0 1860 40 {lab=vdd}
N 2060 0 2060 40 {lab=vdd}
C {sg13g2_pr/rppd.sym} 1860 70 0 0 {name=R22 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.37 v swing at 500 ua}
C {sg13g2_pr/rppd.sym} 2060 70 0 0 {name=R23 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.37 v swing at 500 ua}
T {0.37 v swing at 500 ua} 1875 101 0 0 0.2 0.2 {}
T {0.37 v swing at 500 ua} 2075 101 0 0 0.2 0.2 {}
N 1860 100 1860 130 {lab=hp}
N 1860 130 1860 230 {lab=hp}
N 2060 100 2060 150 {lab=hn}
N 2060 150 2060 230 {lab=hn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 260 0 0 {name=M51 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 260 0 1 {name=M50 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1860 260 1868 260 {lab=vss}
N 1868 215 1868 260 {lab=vss}
C {lab_pin.sym} 1868 215 0 1 {name=l214 sig_type=std_logic lab=vss}
N 2052 260 2060 260 {lab=vss}
N 2052 215 2052 260 {lab=vss}
C {lab_pin.sym} 2052 215 0 0 {name=l215 sig_type=std_logic lab=vss}
N 1860 290 1860 340 {lab=ah}
N 2060 290 2060 340 {lab=ah}
N 1860 340 1960 340 {lab=ah}
N 1960 340 2060 340 {lab=ah}
C {lab_wire.sym} 1960 340 0 0 {name=l216 sig_type=std_logic lab=ah}
N 1960 340 1960 400 {lab=ah}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 430 0 0 {name=M54 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* passes the track current}
C {lab_pin.sym} 1920 430 0 0 {name=l217 sig_type=std_logic lab=dqp}
N 1960 430 1968 430 {lab=vss}
N 1968 385 1968 430 {lab=vss}
C {lab_pin.sym} 1968 385 0 1 {name=l218 sig_type=std_logic lab=vss}
N 1960 460 1960 490 {lab=th}
N 1860 130 2300 130 {lab=hp}
N 2060 150 2480 150 {lab=hn}
N 2300 130 2300 180 {lab=hp}
N 2300 180 2300 230 {lab=hp}
N 2480 150 2480 190 {lab=hn}
N 2480 190 2480 230 {lab=hn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 260 0 1 {name=M52 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 260 0 0 {name=M53 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair}
N 2292 260 2300 260 {lab=vss}
N 2292 215 2292 260 {lab=vss}
C {lab_pin.sym} 2292 215 0 0 {name=l219 sig_type=std_logic lab=vss}
N 2480 260 2488 260 {lab=vss}
N 2488 215 2488 260 {lab=vss}
C {lab_pin.sym} 2488 215 0 1 {name=l220 sig_type=std_logic lab=vss}
N 2340 260 2360 260 {lab=hn}
N 2360 190 2360 260 {lab=hn}
N 2360 190 2480 190 {lab=hn}
N 2420 260 2440 260 {lab=hp}
N 2420 180 2420 260 {lab=hp}
N 2300 180 2420 180 {lab=hp}
N 2300 290 2300 370 {lab=bh}
N 2480 290 2480 370 {lab=bh}
N 2300 370 2390 370 {lab=bh}
N 2390 370 2480 370 {lab=bh}
C {lab_wire.sym} 2390 370 0 0 {name=l221 sig_type=std_logic lab=bh}
N 2390 370 2390 400 {lab=bh}
C {sg13g2_pr/sg13_lv_nmos.sym} 2370 430 0 0 {name=M55 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers it to the hold pair}
C {lab_pin.sym} 2350 430 0 0 {name=l222 sig_type=std_logic lab=dqn}
N 2390 430 2398 430 {lab=vss}
N 2398 385 2398 430 {lab=vss}
C {lab_pin.sym} 2398 385 0 1 {name=l223 sig_type=std_logic lab=vss}
N 2390 460 2390 490 {lab=th}
N 1960 490 2060 490 {lab=th}
N 2060 490 2390 490 {lab=th}
C {lab_wire.sym} 2160 490 0 0 {name=l224 sig_type=std_logic lab=th}
N 2060 490 2060 520 {lab=th}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 550 0 0 {name=M56 l=0.5u w=8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
* 500 ua, m=10 of the 50 ua reference}
C {lab_pin.sym} 2020 550 0 0 {name=l225 sig_type=std_logic lab=ib}
N 2060 550 2060 580 {lab=vss}
N 2060 580 2060 660 {lab=vss}
N 2300 130 2600 130 {lab=hp}
N 2480 150 2700 150 {lab=hn}
C {lab_wire.sym} 2540 130 0 0 {name=l226 sig_type=std_logic lab=hp}
C {lab_wire.sym} 2540 150 0 0 {name=l227 sig_type=std_logic lab=hn}
N 2600 130 2600 365 {lab=hp}
N 2600 365 2600 410 {lab=hp}
N 2600 470 2600 660 {lab=vss}
N 2700 150 2700 260 {lab=hn}
N 2700 260 2720 260 {lab=hn}
N 2700 260 2700 410 {lab=hn}
N 2700 470 2700 660 {lab=vss}
N 2600 365 3000 365 {lab=hp}
N 3000 260 3000 365 {lab=hp}
C {sg13g2_pr/cap_cpara.sym} 2600 440 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X
* latch to latch}
C {sg13g2_pr/cap_cpara.sym} 2700 440 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X
* latch to latch}
T {latch to
latch} 2580 560 0 0 0.2 0.2 {}
T {passes the
track current} 950 500 0 0 0.2 0.2 {}
T {steers it to
the hold pair} 1505 500 0 0 0.2 0.2 {}
T {500 ua, m=10 of the
50 ua reference} 1171 586 0 0 0.2 0.2 {}
T {passes the
track current} 1850 500 0 0 0.2 0.2 {}
T {steers it to
the hold pair} 2405 500 0 0 0.2 0.2 {}
T {500 ua, m=10 of the
50 ua reference} 2071 586 0 0 0.2 0.2 {}
T {cmos levels
from naplo_sync} 980 296 0 0 0.2 0.2 {}
T {the master closes as dqp rises, and s
arrives 74 to 307 ps later over the corners,
so it never decides on a moving input} 40 395 0 0 0.2 0.2 {}
T {mos hold pairs: npn13g2 pairs resolved faster but stop ngspice at
band steps at tt and ss_hot (doc/failures)} 1370 -45 0 0 0.2 0.2 {}
T {the slave's output moves 50 to 75 ps
after kp rises, while the gating latch
holds, and has settled long before
the gating latch opens} 2230 530 0 0 0.2 0.2 {}
T {master, tracks s while dqn is high} 920 -60 0 0 0.3 0.3 {}
T {slave, tracks the master while dqp is high} 1820 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3270 430 0 0 {name=M63 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers it to the hold pair}
C {lab_pin.sym} 3250 430 0 0 {name=l228 sig_type=std_logic lab=kp}
N 3290 370 3290 400 {lab=h2}
N 3192 260 3200 260 {lab=vss}
N 3192 215 3192 260 {lab=vss}
C {lab_pin.sym} 3192 215 0 0 {name=l229 sig_type=std_logic lab=vss}
N 3380 260 3388 260 {lab=vss}
N 3388 215 3388 260 {lab=vss}
C {lab_pin.sym} 3388 215 0 1 {name=l230 sig_type=std_logic lab=vss}
N 3290 430 3298 430 {lab=vss}
N 3298 385 3298 430 {lab=vss}
C {lab_pin.sym} 3298 385 0 1 {name=l231 sig_type=std_logic lab=vss}
N 3290 460 3290 490 {lab=t2}
N 2960 490 3290 490 {lab=t2}
T {0.59 v swing at 800 ua} 2775 101 0 0 0.2 0.2 {}
T {0.59 v swing at 800 ua} 2975 101 0 0 0.2 0.2 {}
T {wide, steers on
a 0.37 v input} 2780 296 0 0 0.2 0.2 {}
T {steers it to
the hold pair} 3305 500 0 0 0.2 0.2 {}
T {passes the
track current} 2750 500 0 0 0.2 0.2 {}
T {800 ua, switched whole into the track
pair, so the first pulse after an enable
is whole at ss_hot (the unswitched
300 ua hold pair left it at 44%)} 2971 586 0 0 0.2 0.2 {}
T {gating latch, tracks while kn is high, gates the output} 2720 -60 0 0 0.3 0.3 {}
T {glitch-free and} 3680 -60 0 0 0.3 0.3 {}
T {clock route to
two pairs} 1715 1000 0 0 0.2 0.2 {}
T {clock route to
two pairs} 2075 975 0 0 0.2 0.2 {}
T {clock to the gating latch and the and gate} 1800 740 0 0 0.3 0.3 {}
N 0 0 960 0 {lab=vdd}
N 960 0 1160 0 {lab=vdd}
N 1160 0 1860 0 {lab=vdd}
N 1860 0 2060 0 {lab=vdd}
N 2060 0 2760 0 {lab=vdd}
N 2760 0 2960 0 {lab=vdd}
N 2960 0 3700 0 {lab=vdd}
N 3700 0 3900 0 {lab=vdd}
N 0 660 1160 660 {lab=vss}
N 1160 660 1700 660 {lab=vss}
N 1700 660 1800 660 {lab=vss}
N 1800 660 2060 660 {lab=vss}
N 2060 660 2600 660 {lab=vss}
N 2600 660 2700 660 {lab=vss}
N 2700 660 2960 660 {lab=vss}
N 2960 660 3500 660 {lab=vss}
N 3500 660 3600 660 {lab=vss}
N 3600 660 3940 660 {lab=vss}
N 3940 660 4280 660 {lab=vss}
N 4280 660 4380 660 {lab=vss}
