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
C {ipin.sym} 0 345 0 0 {name=p5 lab=en}
C {opin.sym} 3620 220 0 0 {name=p6 lab=outp}
C {opin.sym} 3620 130 0 0 {name=p7 lab=outn}
C {ipin.sym} 0 1210 0 0 {name=p8 lab=ib}
C {ipin.sym} 0 1270 0 0 {name=p9 lab=pd}
N 0 0 180 0 {lab=vdd}
N 0 345 140 345 {lab=en}
N 0 660 180 660 {lab=vss}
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
N 140 260 140 345 {lab=en}
N 140 345 140 430 {lab=en}
N 180 0 180 230 {lab=vdd}
N 180 0 340 0 {lab=vdd}
N 180 230 180 260 {lab=vdd}
N 180 290 180 345 {lab=enb}
N 180 345 180 400 {lab=enb}
N 180 345 250 345 {lab=enb}
N 180 430 180 460 {lab=vss}
N 180 460 180 660 {lab=vss}
N 180 660 340 660 {lab=vss}
N 250 345 300 345 {lab=enb}
N 280 1210 280 1240 {lab=ib}
N 280 1210 400 1210 {lab=ib}
N 280 1300 280 1370 {lab=vss}
N 280 1370 440 1370 {lab=vss}
N 300 260 300 345 {lab=enb}
N 300 345 300 430 {lab=enb}
N 300 430 300 620 {lab=enb}
N 300 620 800 620 {lab=enb}
N 300 990 300 1000 {lab=ckp}
N 300 990 950 990 {lab=ckp}
N 300 1060 300 1070 {lab=vb}
N 300 1070 300 1080 {lab=vb}
N 300 1070 600 1070 {lab=vb}
N 300 1140 300 1150 {lab=ckn}
N 300 1150 950 1150 {lab=ckn}
N 340 0 340 230 {lab=vdd}
N 340 0 520 0 {lab=vdd}
N 340 230 340 260 {lab=vdd}
N 340 290 340 345 {lab=ena}
N 340 345 340 400 {lab=ena}
N 340 345 410 345 {lab=ena}
N 340 430 340 460 {lab=vss}
N 340 460 340 660 {lab=vss}
N 340 660 640 660 {lab=vss}
N 400 1210 400 1270 {lab=ib}
N 400 1210 440 1210 {lab=ib}
N 410 345 450 345 {lab=ena}
N 440 1210 440 1240 {lab=ib}
N 440 1270 440 1300 {lab=vss}
N 440 1300 440 1370 {lab=vss}
N 440 1370 680 1370 {lab=vss}
N 450 260 450 345 {lab=ena}
N 450 260 480 260 {lab=ena}
N 520 0 520 40 {lab=vdd}
N 520 0 760 0 {lab=vdd}
N 520 100 520 130 {lab=lsn}
N 520 130 520 230 {lab=lsn}
N 520 130 600 130 {lab=lsn}
N 520 260 528 260 {lab=vss}
N 520 290 520 340 {lab=tls}
N 520 340 580 340 {lab=tls}
N 528 215 528 260 {lab=vss}
N 528 215 540.0 215 {lab=vss}
N 580 340 640 340 {lab=tls}
N 580 550 600 550 {lab=ib}
N 600 130 880 130 {lab=lsn}
N 600 800 600 850 {lab=vdd}
N 600 800 1300 800 {lab=vdd}
N 600 910 600 1070 {lab=vb}
N 600 1070 680 1070 {lab=vb}
N 640 340 640 520 {lab=tls}
N 640 340 760 340 {lab=tls}
N 640 550 640 580 {lab=vss}
N 640 580 640 660 {lab=vss}
N 640 660 1260 660 {lab=vss}
N 680 1070 680 1200 {lab=vb}
N 680 1070 790 1070 {lab=vb}
N 680 1260 680 1370 {lab=vss}
N 680 1370 840 1370 {lab=vss}
N 740.0 215 752 215 {lab=vss}
N 752 215 752 260 {lab=vss}
N 752 260 760 260 {lab=vss}
N 760 0 760 40 {lab=vdd}
N 760 0 960 0 {lab=vdd}
N 760 100 760 150 {lab=lsp}
N 760 150 760 230 {lab=lsp}
N 760 150 845 150 {lab=lsp}
N 760 290 760 340 {lab=tls}
N 790 1070 840 1070 {lab=vb}
N 800 260 800 620 {lab=enb}
N 840 1070 840 1200 {lab=vb}
N 840 1260 840 1370 {lab=vss}
N 840 1370 1020 1370 {lab=vss}
N 845 150 850 150 {lab=lsp}
N 850 150 850 365 {lab=lsp}
N 850 365 1200 365 {lab=lsp}
N 880 130 880 260 {lab=lsn}
N 880 260 920 260 {lab=lsn}
N 950 990 1020 990 {lab=ckp}
N 950 1150 1100 1150 {lab=ckn}
N 960 0 960 40 {lab=vdd}
N 960 0 1160 0 {lab=vdd}
N 960 100 960 130 {lab=q1p}
N 960 130 960 230 {lab=q1p}
N 960 130 1360 130 {lab=q1p}
N 960 260 968 260 {lab=vss}
N 960 290 960 340 {lab=a1}
N 960 340 1020 340 {lab=a1}
N 968 215 968 260 {lab=vss}
N 968 215 980.0 215 {lab=vss}
N 1000 430 1020 430 {lab=kp}
N 1020 340 1060 340 {lab=a1}
N 1020 990 1020 1010 {lab=ckp}
N 1020 990 1260 990 {lab=ckp}
N 1020 1070 1020 1370 {lab=vss}
N 1020 1370 1100 1370 {lab=vss}
N 1060 340 1060 400 {lab=a1}
N 1060 340 1160 340 {lab=a1}
N 1060 430 1068 430 {lab=vss}
N 1060 460 1060 490 {lab=t1}
N 1060 490 1230 490 {lab=t1}
N 1068 385 1068 430 {lab=vss}
N 1068 385 1080.0 385 {lab=vss}
N 1100 1150 1100 1170 {lab=ckn}
N 1100 1150 1540 1150 {lab=ckn}
N 1100 1230 1100 1370 {lab=vss}
N 1100 1370 1400 1370 {lab=vss}
N 1140.0 215 1152 215 {lab=vss}
N 1152 215 1152 260 {lab=vss}
N 1152 260 1160 260 {lab=vss}
N 1160 0 1160 40 {lab=vdd}
N 1160 0 1900 0 {lab=vdd}
N 1160 100 1160 150 {lab=q1n}
N 1160 150 1160 230 {lab=q1n}
N 1160 150 1560 150 {lab=q1n}
N 1160 290 1160 340 {lab=a1}
N 1200 260 1200 365 {lab=lsp}
N 1200 550 1220 550 {lab=ib}
N 1230 490 1260 490 {lab=t1}
N 1260 490 1260 520 {lab=t1}
N 1260 490 1460 490 {lab=t1}
N 1260 550 1260 580 {lab=vss}
N 1260 580 1260 660 {lab=vss}
N 1260 660 1720 660 {lab=vss}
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
N 1340.0 215 1352 215 {lab=vss}
N 1340 1230 1360 1230 {lab=ib}
N 1352 215 1352 260 {lab=vss}
N 1352 260 1360 260 {lab=vss}
N 1360 130 1360 172 {lab=q1p}
N 1360 130 1710 130 {lab=q1p}
N 1360 172 1360 230 {lab=q1p}
N 1360 172 1520 172 {lab=q1p}
N 1360 290 1360 340 {lab=h1}
N 1360 340 1460 340 {lab=h1}
N 1360 1070 1400 1070 {lab=tk}
N 1400 200 1400 260 {lab=q1n}
N 1400 200 1560 200 {lab=q1n}
N 1400 1070 1400 1200 {lab=tk}
N 1400 1070 1500 1070 {lab=tk}
N 1400 1230 1400 1260 {lab=vss}
N 1400 1260 1400 1370 {lab=vss}
N 1400 1370 1700 1370 {lab=vss}
N 1440.0 385 1452 385 {lab=vss}
N 1452 385 1452 430 {lab=vss}
N 1452 430 1460 430 {lab=vss}
N 1460 340 1460 400 {lab=h1}
N 1460 340 1540 340 {lab=h1}
N 1460 460 1460 490 {lab=t1}
N 1480.0 945 1492 945 {lab=vss}
N 1492 945 1492 990 {lab=vss}
N 1492 990 1500 990 {lab=vss}
N 1500 430 1520 430 {lab=kn}
N 1500 800 1500 815 {lab=vdd}
N 1500 875 1500 930 {lab=kp}
N 1500 930 1500 960 {lab=kp}
N 1500 930 1700 930 {lab=kp}
N 1500 1020 1500 1070 {lab=tk}
N 1520 172 1520 260 {lab=q1p}
N 1540 340 1560 340 {lab=h1}
N 1540 990 1540 1150 {lab=ckn}
N 1560 150 1560 200 {lab=q1n}
N 1560 150 1685 150 {lab=q1n}
N 1560 200 1560 230 {lab=q1n}
N 1560 260 1568 260 {lab=vss}
N 1560 290 1560 340 {lab=h1}
N 1568 215 1568 260 {lab=vss}
N 1568 215 1580.0 215 {lab=vss}
N 1685 150 1690 150 {lab=q1n}
N 1690 150 1690 365 {lab=q1n}
N 1690 365 1720 365 {lab=q1n}
N 1700 930 1700 950 {lab=kp}
N 1700 930 1840 930 {lab=kp}
N 1700 1010 1700 1370 {lab=vss}
N 1700 1370 2060 1370 {lab=vss}
N 1710 130 1720 130 {lab=q1p}
N 1720 130 1720 260 {lab=q1p}
N 1720 260 1800 260 {lab=q1p}
N 1720 365 1720 385 {lab=q1n}
N 1720 365 2140 365 {lab=q1n}
N 1720 445 1720 660 {lab=vss}
N 1720 660 1800 660 {lab=vss}
N 1800 260 1800 280 {lab=q1p}
N 1800 260 1860 260 {lab=q1p}
N 1800 340 1800 660 {lab=vss}
N 1800 660 2200 660 {lab=vss}
N 1840 930 1840 950 {lab=kp}
N 1840 930 1890 930 {lab=kp}
N 1840 1010 1840 1030 {lab=kpd}
N 1900 0 1900 40 {lab=vdd}
N 1900 0 2100 0 {lab=vdd}
N 1900 100 1900 130 {lab=q2n}
N 1900 130 1900 230 {lab=q2n}
N 1900 130 2300 130 {lab=q2n}
N 1900 260 1908 260 {lab=vss}
N 1900 290 1900 340 {lab=a2}
N 1900 340 1960 340 {lab=a2}
N 1908 215 1908 260 {lab=vss}
N 1908 215 1920.0 215 {lab=vss}
N 1940 430 1960 430 {lab=kn}
N 1960 340 2000 340 {lab=a2}
N 2000 340 2000 400 {lab=a2}
N 2000 340 2100 340 {lab=a2}
N 2000 430 2008 430 {lab=vss}
N 2000 460 2000 490 {lab=t2}
N 2000 490 2170 490 {lab=t2}
N 2008 385 2008 430 {lab=vss}
N 2008 385 2020.0 385 {lab=vss}
N 2060 905 2060 925 {lab=kn}
N 2060 905 2200 905 {lab=kn}
N 2060 985 2060 1370 {lab=vss}
N 2080.0 215 2092 215 {lab=vss}
N 2092 215 2092 260 {lab=vss}
N 2092 260 2100 260 {lab=vss}
N 2100 0 2100 40 {lab=vdd}
N 2100 0 2840 0 {lab=vdd}
N 2100 100 2100 150 {lab=q2p}
N 2100 150 2100 230 {lab=q2p}
N 2100 150 2500 150 {lab=q2p}
N 2100 290 2100 340 {lab=a2}
N 2140 260 2140 365 {lab=q1n}
N 2140 550 2160 550 {lab=ib}
N 2170 490 2200 490 {lab=t2}
N 2200 490 2200 520 {lab=t2}
N 2200 490 2400 490 {lab=t2}
N 2200 550 2200 580 {lab=vss}
N 2200 580 2200 660 {lab=vss}
N 2200 660 2660 660 {lab=vss}
N 2200 905 2200 925 {lab=kn}
N 2200 905 2250 905 {lab=kn}
N 2200 985 2200 1005 {lab=knd}
N 2280.0 215 2292 215 {lab=vss}
N 2292 215 2292 260 {lab=vss}
N 2292 260 2300 260 {lab=vss}
N 2300 130 2300 172 {lab=q2n}
N 2300 130 2650 130 {lab=q2n}
N 2300 172 2300 230 {lab=q2n}
N 2300 172 2460 172 {lab=q2n}
N 2300 290 2300 340 {lab=h2}
N 2300 340 2400 340 {lab=h2}
N 2340 200 2340 260 {lab=q2p}
N 2340 200 2500 200 {lab=q2p}
N 2380.0 385 2392 385 {lab=vss}
N 2392 385 2392 430 {lab=vss}
N 2392 430 2400 430 {lab=vss}
N 2400 340 2400 400 {lab=h2}
N 2400 340 2480 340 {lab=h2}
N 2400 460 2400 490 {lab=t2}
N 2440 430 2460 430 {lab=kp}
N 2460 172 2460 260 {lab=q2n}
N 2480 340 2500 340 {lab=h2}
N 2500 150 2500 200 {lab=q2p}
N 2500 150 2625 150 {lab=q2p}
N 2500 200 2500 230 {lab=q2p}
N 2500 260 2508 260 {lab=vss}
N 2500 290 2500 340 {lab=h2}
N 2508 215 2508 260 {lab=vss}
N 2508 215 2520.0 215 {lab=vss}
N 2625 150 2630 150 {lab=q2p}
N 2630 150 2630 365 {lab=q2p}
N 2630 365 2660 365 {lab=q2p}
N 2650 130 2660 130 {lab=q2n}
N 2660 130 2660 260 {lab=q2n}
N 2660 260 2740 260 {lab=q2n}
N 2660 365 2660 385 {lab=q2p}
N 2660 365 3080 365 {lab=q2p}
N 2660 445 2660 660 {lab=vss}
N 2660 660 2740 660 {lab=vss}
N 2740 260 2740 280 {lab=q2n}
N 2740 260 2800 260 {lab=q2n}
N 2740 340 2740 660 {lab=vss}
N 2740 660 3080 660 {lab=vss}
N 2840 0 2840 40 {lab=vdd}
N 2840 0 3040 0 {lab=vdd}
N 2840 100 2840 150 {lab=outp}
N 2840 150 2840 230 {lab=outp}
N 2840 150 3220 150 {lab=outp}
N 2840 260 2848 260 {lab=vss}
N 2840 290 2840 340 {lab=aa}
N 2840 340 2900 340 {lab=aa}
N 2848 215 2848 260 {lab=vss}
N 2848 215 2860.0 215 {lab=vss}
N 2880 430 2900 430 {lab=kpd}
N 2900 340 2940 340 {lab=aa}
N 2940 340 2940 400 {lab=aa}
N 2940 340 3040 340 {lab=aa}
N 2940 430 2948 430 {lab=vss}
N 2940 460 2940 490 {lab=ta}
N 2940 490 3050 490 {lab=ta}
N 2948 385 2948 430 {lab=vss}
N 2948 385 2960.0 385 {lab=vss}
N 3020.0 215 3032 215 {lab=vss}
N 3020 550 3040 550 {lab=ib}
N 3032 215 3032 260 {lab=vss}
N 3032 260 3040 260 {lab=vss}
N 3040 0 3040 40 {lab=vdd}
N 3040 100 3040 130 {lab=outn}
N 3040 130 3040 230 {lab=outn}
N 3040 130 3420 130 {lab=outn}
N 3040 290 3040 340 {lab=aa}
N 3050 490 3080 490 {lab=ta}
N 3080 260 3080 365 {lab=q2p}
N 3080 490 3080 520 {lab=ta}
N 3080 490 3220 490 {lab=ta}
N 3080 550 3080 580 {lab=vss}
N 3080 580 3080 660 {lab=vss}
N 3080 660 3420 660 {lab=vss}
N 3160 260 3180 260 {lab=vdd}
N 3200.0 385 3212 385 {lab=vss}
N 3212 385 3212 430 {lab=vss}
N 3212 430 3220 430 {lab=vss}
N 3220 150 3220 230 {lab=outp}
N 3220 150 3320 150 {lab=outp}
N 3220 260 3228 260 {lab=vss}
N 3220 290 3220 340 {lab=ab}
N 3220 340 3220 400 {lab=ab}
N 3220 460 3220 490 {lab=ta}
N 3228 215 3228 260 {lab=vss}
N 3228 215 3240.0 215 {lab=vss}
N 3260 430 3280 430 {lab=knd}
N 3320 150 3320 220 {lab=outp}
N 3320 220 3520 220 {lab=outp}
N 3420 130 3420 250 {lab=outn}
N 3420 130 3620 130 {lab=outn}
N 3420 310 3420 660 {lab=vss}
N 3420 660 3520 660 {lab=vss}
N 3520 220 3520 250 {lab=outp}
N 3520 220 3620 220 {lab=outp}
N 3520 310 3520 660 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 260 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 430 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 430 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 250 345 0 0 {name=l1 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* cmos swing switches it fully}
C {lab_pin.sym} 540.0 215 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 1 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* cmos swing switches it fully}
C {lab_pin.sym} 740.0 215 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 70 0 0 {name=R6 w=0.5u l=7.63u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.4 v swing at 100 ua}
C {sg13g2_pr/rppd.sym} 760 70 0 0 {name=R5 w=0.5u l=7.63u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.4 v swing at 100 ua}
C {lab_wire.sym} 410 345 0 0 {name=l4 sig_type=std_logic lab=ena}
C {lab_wire.sym} 580 340 0 0 {name=l5 sig_type=std_logic lab=tls}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 550 0 0 {name=M3 l=0.5u w=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
* level shifter tail, 100 ua}
C {lab_pin.sym} 580 550 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_wire.sym} 600 130 0 0 {name=l7 sig_type=std_logic lab=lsn}
C {lab_wire.sym} 845 150 0 0 {name=l8 sig_type=std_logic lab=lsp}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 260 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980.0 215 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 260 0 1 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140.0 215 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 260 0 1 {name=M18 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide for regeneration gain in hold}
C {lab_pin.sym} 1340.0 215 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 260 0 0 {name=M17 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide for regeneration gain in hold}
C {lab_pin.sym} 1580.0 215 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 70 0 0 {name=R7 w=1u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.5 v swing at 1 ma}
C {sg13g2_pr/rppd.sym} 1160 70 0 0 {name=R8 w=1u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.5 v swing at 1 ma}
C {lab_wire.sym} 1020 340 0 0 {name=l13 sig_type=std_logic lab=a1}
C {lab_wire.sym} 1540 340 0 0 {name=l14 sig_type=std_logic lab=h1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 430 0 0 {name=M13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers 1 ma}
C {lab_pin.sym} 1080.0 385 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 430 0 0 {name=l16 sig_type=std_logic lab=kp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 430 0 1 {name=M14 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers 1 ma}
C {lab_pin.sym} 1440.0 385 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 430 0 1 {name=l18 sig_type=std_logic lab=kn}
C {lab_wire.sym} 1230 490 0 0 {name=l19 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 550 0 0 {name=M4 l=0.5u w=8u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X
* first latch tail, 1 ma, for fast regeneration}
C {lab_pin.sym} 1200 550 0 0 {name=l20 sig_type=std_logic lab=ib}
C {sg13g2_pr/cap_cpara.sym} 1720 415 0 1 {name=C8 model=cparasitic C=2f spiceprefix=X
* latch to latch}
C {sg13g2_pr/cap_cpara.sym} 1800 310 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X
* latch to latch}
C {lab_wire.sym} 1685 150 0 0 {name=l21 sig_type=std_logic lab=q1n}
C {lab_wire.sym} 1710 130 0 0 {name=l22 sig_type=std_logic lab=q1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 260 0 0 {name=M21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920.0 215 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 260 0 1 {name=M22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080.0 215 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 260 0 1 {name=M23 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide for regeneration gain in hold}
C {lab_pin.sym} 2280.0 215 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 260 0 0 {name=M24 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide for regeneration gain in hold}
C {lab_pin.sym} 2520.0 215 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1900 70 0 0 {name=R10 w=0.5u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.5 v swing at 500 ua}
C {sg13g2_pr/rppd.sym} 2100 70 0 0 {name=R9 w=0.5u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.5 v swing at 500 ua}
C {lab_wire.sym} 1960 340 0 0 {name=l27 sig_type=std_logic lab=a2}
C {lab_wire.sym} 2480 340 0 0 {name=l28 sig_type=std_logic lab=h2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 430 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers 500 ua}
C {lab_pin.sym} 2020.0 385 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 430 0 0 {name=l30 sig_type=std_logic lab=kn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 430 0 1 {name=M20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers 500 ua}
C {lab_pin.sym} 2380.0 385 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 430 0 1 {name=l32 sig_type=std_logic lab=kp}
C {lab_wire.sym} 2170 490 0 0 {name=l33 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 550 0 0 {name=M5 l=0.5u w=8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
* second latch tail, 500 ua}
C {lab_pin.sym} 2140 550 0 0 {name=l34 sig_type=std_logic lab=ib}
C {sg13g2_pr/cap_cpara.sym} 2660 415 0 1 {name=C9 model=cparasitic C=2f spiceprefix=X
* latch to gate}
C {sg13g2_pr/cap_cpara.sym} 2740 310 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X
* latch to gate}
C {lab_wire.sym} 2625 150 0 0 {name=l35 sig_type=std_logic lab=q2p}
C {lab_wire.sym} 2650 130 0 0 {name=l36 sig_type=std_logic lab=q2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 260 0 0 {name=M28 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860.0 215 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 260 0 1 {name=M27 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020.0 215 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 260 0 0 {name=M32 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* matches the enable pair's delay, so both clock edges see one cascode}
C {lab_pin.sym} 3240.0 215 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 260 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2840 70 0 0 {name=R11 w=1u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.4 v swing at 800 ua}
C {sg13g2_pr/rppd.sym} 3040 70 0 0 {name=R12 w=1u l=1.91u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.4 v swing at 800 ua}
C {lab_wire.sym} 2900 340 0 0 {name=l41 sig_type=std_logic lab=aa}
C {lab_wire.sym} 3220 340 0 0 {name=l42 sig_type=std_logic lab=ab}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 430 0 0 {name=M25 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* steers 800 ua}
C {lab_pin.sym} 2960.0 385 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 430 0 0 {name=l44 sig_type=std_logic lab=kpd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 430 0 1 {name=M26 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* clk low holds outp low whatever the enable}
C {lab_pin.sym} 3200.0 385 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 430 0 1 {name=l46 sig_type=std_logic lab=knd}
C {lab_wire.sym} 3050 490 0 0 {name=l47 sig_type=std_logic lab=ta}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 550 0 0 {name=M6 l=0.5u w=8u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
* gate tail, 800 ua}
C {lab_pin.sym} 3020 550 0 0 {name=l48 sig_type=std_logic lab=ib}
C {sg13g2_pr/cap_cpara.sym} 3520 280 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X
* output route}
C {sg13g2_pr/cap_cpara.sym} 3420 280 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X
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
C {sg13g2_pr/rppd.sym} 600 880 0 0 {name=R3 w=0.5u l=57.3u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* buffer gates at 0.9 v, 10 ua}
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
C {sg13g2_pr/rppd.sym} 1840 980 0 0 {name=R16 w=0.5u l=1.53u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 15 ps behind the latches' clock, so the enable settles inside the blocking phase}
C {lab_pin.sym} 1840 1030 0 0 {name=l58 sig_type=std_logic lab=kpd}
C {sg13g2_pr/cap_cpara.sym} 1700 980 0 0 {name=C13 model=cparasitic C=4f spiceprefix=X
* clock route to three pairs}
C {sg13g2_pr/cap_cpara.sym} 2060 955 0 0 {name=C14 model=cparasitic C=4f spiceprefix=X
* clock route to three pairs}
C {sg13g2_pr/rppd.sym} 2200 955 0 0 {name=R17 w=0.5u l=1.53u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 15 ps behind the latches' clock, so the enable settles inside the blocking phase}
C {lab_pin.sym} 2200 1005 0 0 {name=l59 sig_type=std_logic lab=knd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1270 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* power-down pull-down of the mirror gates}
C {sg13g2_pr/cap_cpara.sym} 280 1270 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X
* bias line to five tails}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1270 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* diode, 50 ua, wide for a low tail saturation voltage}
C {lab_pin.sym} 0 800 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1370 0 0 {name=l61 sig_type=std_logic lab=vss}
T {cmos swing
switches it fully} 531 296 0 0 0.2 0.2 {}
T {cmos swing
switches it fully} 749 296 0 1 0.2 0.2 {}
T {0.4 v swing at 100 ua} 535 101 0 0 0.2 0.2 {}
T {0.4 v swing at 100 ua} 775 101 0 0 0.2 0.2 {}
T {level shifter tail,
100 ua} 651 586 0 0 0.2 0.2 {}
T {wide for
regeneration gain
in hold} 1570 296 0 0 0.2 0.2 {}
T {wide for
regeneration gain
in hold} 1340 296 0 1 0.2 0.2 {}
T {steers 1 ma} 1035 446 0 1 0.2 0.2 {}
T {steers 1 ma} 1485 446 0 0 0.2 0.2 {}
T {first latch tail, 1 ma,
for fast regeneration} 1271 586 0 0 0.2 0.2 {}
T {0.5 v swing at 1 ma} 975 101 0 0 0.2 0.2 {}
T {0.5 v swing at 1 ma} 1175 101 0 0 0.2 0.2 {}
T {latch to
latch} 1815 332 0 0 0.2 0.2 {}
T {latch to latch} 1705 437 0 1 0.2 0.2 {}
T {wide for
regeneration gain
in hold} 2280 296 0 1 0.2 0.2 {}
T {wide for
regeneration gain
in hold} 2510 296 0 0 0.2 0.2 {}
T {steers 500 ua} 1975 446 0 1 0.2 0.2 {}
T {steers 500 ua} 2425 446 0 0 0.2 0.2 {}
T {second latch tail,
500 ua} 2211 586 0 0 0.2 0.2 {}
T {0.5 v swing at 500 ua} 1915 101 0 0 0.2 0.2 {}
T {0.5 v swing at 500 ua} 2115 101 0 0 0.2 0.2 {}
T {latch to
gate} 2755 332 0 0 0.2 0.2 {}
T {latch to gate} 2645 437 0 1 0.2 0.2 {}
T {matches the enable
pair's delay, so both
clock edges see one
cascode} 3231 296 0 0 0.2 0.2 {}
T {clk low holds outp low
whatever the enable} 3245 446 0 0 0.2 0.2 {}
T {steers 800 ua} 2915 446 0 1 0.2 0.2 {}
T {gate tail, 800 ua} 3091 586 0 0 0.2 0.2 {}
T {0.4 v swing at 800 ua} 2855 101 0 0 0.2 0.2 {}
T {0.4 v swing at 800 ua} 3055 101 0 0 0.2 0.2 {}
T {output route} 3535 302 0 0 0.2 0.2 {}
T {output route} 3435 302 0 0 0.2 0.2 {}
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
T {15 ps behind the latches'
clock, so the enable
settles inside the
blocking phase} 1855 1014 0 0 0.2 0.2 {}
T {clock route to
three pairs} 1715 1000 0 0 0.2 0.2 {}
T {clock route to
three pairs} 2075 975 0 0 0.2 0.2 {}
T {15 ps behind the latches'
clock, so the enable
settles inside the
blocking phase} 2215 989 0 0 0.2 0.2 {}
T {power-down pull-down
of the mirror gates} 131 1310 0 0 0.2 0.2 {}
T {bias line to
five tails} 295 1295 0 0 0.2 0.2 {}
T {diode, 50 ua, wide
for a low tail
saturation voltage} 451 1310 0 0 0.2 0.2 {}
T {bias} 40 1164 0 0 0.3 0.3 {}
T {enable} 140 -60 0 0 0.3 0.3 {}
T {level shifter} 480 -60 0 0 0.3 0.3 {}
T {latch 1, tracks while kp is high} 920 -60 0 0 0.3 0.3 {}
T {latch 2, tracks while kn is high} 1860 -60 0 0 0.3 0.3 {}
T {output gate, passes q2 while kpd is high} 2800 -60 0 0 0.3 0.3 {}
T {clock coupling and buffer bias} 40 740 0 0 0.3 0.3 {}
T {clock buffer} 1260 740 0 0 0.3 0.3 {}
T {clock to the latches and the gate} 1800 740 0 0 0.3 0.3 {}
