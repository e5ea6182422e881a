v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 300 100 360 100 {lab=vdd}
N 300 320 360 320 {lab=vss}
N 300 0 300 70 {lab=vdd}
N 300 130 300 200 {lab=pdb}
N 300 200 300 290 {lab=pdb}
N 300 350 300 640 {lab=vss}
N 220 100 260 100 {lab=pd_bias}
N 220 320 260 320 {lab=pd_bias}
N 220 100 220 320 {lab=pd_bias}
N 220 320 220 520 {lab=pd_bias}
N 0 520 220 520 {lab=pd_bias}
N 220 520 540 520 {lab=pd_bias}
N 600 100 660 100 {lab=vdd}
N 600 320 660 320 {lab=vss}
N 820 320 760 320 {lab=vss}
N 600 0 600 70 {lab=vdd}
N 600 130 600 200 {lab=su}
N 600 200 600 290 {lab=su}
N 600 200 700 200 {lab=su}
N 700 200 820 200 {lab=su}
N 820 200 820 290 {lab=su}
N 600 350 600 640 {lab=vss}
N 820 350 820 640 {lab=vss}
N 540 520 540 320 {lab=pd_bias}
N 540 320 540 100 {lab=pd_bias}
N 540 100 560 100 {lab=pd_bias}
N 540 320 560 320 {lab=pd_bias}
N 1000 100 1060 100 {lab=vdd}
N 1000 320 1060 320 {lab=vss}
N 1000 0 1000 70 {lab=vdd}
N 1000 130 1000 220 {lab=pbias}
N 1000 220 1000 290 {lab=pbias}
N 1000 350 1000 640 {lab=vss}
N 820 200 920 200 {lab=su}
N 920 200 920 320 {lab=su}
N 920 320 960 320 {lab=su}
N 300 200 420 200 {lab=pdb}
N 420 200 420 40 {lab=pdb}
N 420 40 720 40 {lab=pdb}
N 720 40 900 40 {lab=pdb}
N 900 40 900 100 {lab=pdb}
N 900 100 960 100 {lab=pdb}
N 1280 100 1220 100 {lab=vdd}
N 1280 320 1220 320 {lab=vss}
N 1520 100 1580 100 {lab=vdd}
N 1520 320 1580 320 {lab=vss}
N 1280 0 1280 70 {lab=vdd}
N 1520 0 1520 70 {lab=vdd}
N 1280 130 1280 170 {lab=pbias}
N 1280 170 1280 220 {lab=pbias}
N 1280 220 1280 290 {lab=pbias}
N 1000 220 1150 220 {lab=pbias}
N 1150 220 1280 220 {lab=pbias}
N 1320 100 1340 100 {lab=pbias}
N 1340 100 1480 100 {lab=pbias}
N 1340 100 1340 170 {lab=pbias}
N 1340 170 1280 170 {lab=pbias}
N 1280 350 1280 390 {lab=bs}
N 1280 390 1280 420 {lab=bs}
N 1280 480 1280 640 {lab=vss}
N 1520 130 1520 220 {lab=nbias}
N 1520 220 1520 270 {lab=nbias}
N 1520 270 1520 290 {lab=nbias}
N 1320 320 1420 320 {lab=nbias}
N 1420 320 1460 320 {lab=nbias}
N 1460 320 1480 320 {lab=nbias}
N 1460 320 1460 270 {lab=nbias}
N 1460 270 1520 270 {lab=nbias}
N 1520 350 1520 640 {lab=vss}
N 1420 320 1420 570 {lab=nbias}
N 1420 570 1100 570 {lab=nbias}
N 1100 570 860 570 {lab=nbias}
N 860 570 860 320 {lab=nbias}
N 1800 320 1860 320 {lab=vss}
N 1520 220 1640 220 {lab=nbias}
N 1640 220 1800 220 {lab=nbias}
N 1800 220 1800 290 {lab=nbias}
N 1800 350 1800 640 {lab=vss}
N 1720 320 1760 320 {lab=pd_bias}
N 2120 100 2180 100 {lab=vdd}
N 2120 0 2120 70 {lab=vdd}
N 2120 130 2120 480 {lab=ib_cml}
N 2120 480 2820 480 {lab=ib_cml}
N 2820 480 3220 480 {lab=ib_cml}
N 1940 100 2000 100 {lab=pbias}
N 2000 100 2080 100 {lab=pbias}
N 2400 100 2460 100 {lab=vdd}
N 2400 0 2400 70 {lab=vdd}
N 2400 130 2400 340 {lab=ib_gate}
N 2400 340 2930 340 {lab=ib_gate}
N 2930 340 3220 340 {lab=ib_gate}
N 2320 100 2360 100 {lab=pbias}
N 2680 100 2740 100 {lab=vdd}
N 2680 0 2680 70 {lab=vdd}
N 2680 130 2680 200 {lab=ib_obuf}
N 2680 200 3040 200 {lab=ib_obuf}
N 3040 200 3220 200 {lab=ib_obuf}
N 2600 100 2640 100 {lab=pbias}
N 2000 100 2000 250 {lab=pbias}
N 2000 310 2000 640 {lab=vss}
N 2820 480 2820 510 {lab=ib_cml}
N 2930 340 2930 370 {lab=ib_gate}
N 3040 200 3040 230 {lab=ib_obuf}
N 0 0 300 0 {lab=vdd}
N 300 0 600 0 {lab=vdd}
N 600 0 1000 0 {lab=vdd}
N 1000 0 1280 0 {lab=vdd}
N 1280 0 1520 0 {lab=vdd}
N 1520 0 2120 0 {lab=vdd}
N 2120 0 2400 0 {lab=vdd}
N 2400 0 2680 0 {lab=vdd}
N 0 640 300 640 {lab=vss}
N 300 640 600 640 {lab=vss}
N 600 640 820 640 {lab=vss}
N 820 640 1000 640 {lab=vss}
N 1000 640 1280 640 {lab=vss}
N 1280 640 1520 640 {lab=vss}
N 1520 640 1800 640 {lab=vss}
N 1800 640 2000 640 {lab=vss}
N 200 940 140 940 {lab=vdd}
N 240 940 280 940 {lab=pd_bias}
N 200 840 200 910 {lab=vdd}
N 200 970 200 990 {lab=vtop}
N 200 990 200 1010 {lab=vtop}
N 200 1070 200 1100 {lab=vref}
N 200 1100 200 1140 {lab=vref}
N 200 1200 200 1560 {lab=vss}
N 650 940 710 940 {lab=vdd}
N 520 1100 580 1100 {lab=vdd}
N 780 1100 720 1100 {lab=vdd}
N 520 1300 460 1300 {lab=vss}
N 780 1300 840 1300 {lab=vss}
N 570 940 610 940 {lab=pbias}
N 650 840 650 910 {lab=vdd}
N 650 970 650 1040 {lab=tail}
N 520 1040 580 1040 {lab=tail}
N 580 1040 650 1040 {lab=tail}
N 650 1040 780 1040 {lab=tail}
N 520 1040 520 1070 {lab=tail}
N 780 1040 780 1070 {lab=tail}
N 200 1100 420 1100 {lab=vref}
N 420 1100 480 1100 {lab=vref}
N 520 1130 520 1220 {lab=oa}
N 520 1220 520 1270 {lab=oa}
N 780 1130 780 1200 {lab=ngate}
N 780 1200 780 1270 {lab=ngate}
N 560 1300 580 1300 {lab=oa}
N 580 1300 670 1300 {lab=oa}
N 670 1300 740 1300 {lab=oa}
N 580 1300 580 1220 {lab=oa}
N 580 1220 520 1220 {lab=oa}
N 520 1330 520 1560 {lab=vss}
N 780 1330 780 1560 {lab=vss}
N 1380 1300 1440 1300 {lab=vss}
N 960 1200 960 1270 {lab=ngate}
N 1140 1200 1140 1270 {lab=ngate}
N 1380 1200 1380 1270 {lab=ngate}
N 960 1330 960 1560 {lab=vss}
N 1140 1330 1140 1560 {lab=vss}
N 1380 1330 1380 1560 {lab=vss}
N 1300 1300 1340 1300 {lab=pd_bias}
N 1680 1050 1740 1050 {lab=vdd}
N 1680 1200 1740 1200 {lab=vss}
N 1680 840 1680 910 {lab=vdd}
N 1680 970 1680 990 {lab=rr}
N 1680 990 1680 1020 {lab=rr}
N 1680 1080 1680 1110 {lab=dr}
N 1680 1110 1680 1170 {lab=dr}
N 1640 1050 1620 1050 {lab=dr}
N 1620 1050 1620 1110 {lab=dr}
N 1620 1110 1650 1110 {lab=dr}
N 1650 1110 1680 1110 {lab=dr}
N 1680 1230 1680 1260 {lab=xr}
N 1680 1260 1680 1290 {lab=xr}
N 1680 1350 1680 1560 {lab=vss}
N 780 1200 870 1200 {lab=ngate}
N 870 1200 960 1200 {lab=ngate}
N 960 1200 1140 1200 {lab=ngate}
N 1140 1200 1380 1200 {lab=ngate}
N 1380 1200 1640 1200 {lab=ngate}
N 1680 1260 1560 1260 {lab=xr}
N 1560 1260 1560 1140 {lab=xr}
N 1560 1140 1300 1140 {lab=xr}
N 1300 1140 840 1140 {lab=xr}
N 840 1140 840 1100 {lab=xr}
N 840 1100 820 1100 {lab=xr}
N 2200 940 2260 940 {lab=vdd}
N 2120 940 2160 940 {lab=pd_bias}
N 2200 840 2200 910 {lab=vdd}
N 2200 970 2200 1005 {lab=ptop}
N 2200 1005 2200 1030 {lab=ptop}
N 2200 1090 2200 1130 {lab=vpreset}
N 2200 1130 2200 1170 {lab=vpreset}
N 2200 1230 2200 1560 {lab=vss}
N 2200 1130 2300 1130 {lab=vpreset}
N 2300 1130 2300 1170 {lab=vpreset}
N 2300 1230 2300 1560 {lab=vss}
N 2300 1130 2400 1130 {lab=vpreset}
N 2400 1130 2400 900 {lab=vpreset}
N 2400 900 3220 900 {lab=vpreset}
N 2580 1200 2640 1200 {lab=vss}
N 2500 1200 2540 1200 {lab=ngate}
N 2580 1170 2580 960 {lab=ib_tail}
N 2580 960 2960 960 {lab=ib_tail}
N 2960 960 3220 960 {lab=ib_tail}
N 2580 1230 2580 1265 {lab=xt}
N 2580 1265 2580 1290 {lab=xt}
N 2580 1350 2580 1560 {lab=vss}
N 2860 1200 2920 1200 {lab=vss}
N 2780 1200 2820 1200 {lab=ngate}
N 2860 1170 2860 1080 {lab=icp_ref}
N 2860 1080 3040 1080 {lab=icp_ref}
N 3040 1080 3220 1080 {lab=icp_ref}
N 2860 1230 2860 1265 {lab=xc}
N 2860 1265 2860 1290 {lab=xc}
N 2860 1350 2860 1560 {lab=vss}
N 2960 960 2960 990 {lab=ib_tail}
N 3040 1080 3040 1110 {lab=icp_ref}
N 80 840 200 840 {lab=vdd}
N 200 840 650 840 {lab=vdd}
N 650 840 1680 840 {lab=vdd}
N 1680 840 2200 840 {lab=vdd}
N 80 1560 200 1560 {lab=vss}
N 200 1560 520 1560 {lab=vss}
N 520 1560 780 1560 {lab=vss}
N 780 1560 960 1560 {lab=vss}
N 960 1560 1140 1560 {lab=vss}
N 1140 1560 1380 1560 {lab=vss}
N 1380 1560 1680 1560 {lab=vss}
N 1680 1560 2200 1560 {lab=vss}
N 2200 1560 2300 1560 {lab=vss}
N 2300 1560 2580 1560 {lab=vss}
N 2580 1560 2860 1560 {lab=vss}
T {pd inverter} 310 150 0 0 0.2 0.2 {}
T {pd inverter} 310 370 0 0 0.2 0.2 {}
T {weak pull-up} 610 150 0 0 0.2 0.2 {}
T {keeps start-up off} 610 370 0 0 0.2 0.2 {}
T {in power-down} 610 390 0 0 0.2 0.2 {}
T {overpowers m7} 810 370 0 1 0.2 0.2 {}
T {once nbias is up} 810 390 0 1 0.2 0.2 {}
T {pbias off} 1010 150 0 0 0.2 0.2 {}
T {kicks pbias low} 1010 370 0 0 0.2 0.2 {}
T {at start} 1010 390 0 0 0.2 0.2 {}
T {diode, 25 uA at} 1270 150 0 1 0.2 0.2 {}
T {moderate inversion} 1270 170 0 1 0.2 0.2 {}
T {four units,} 1270 370 0 1 0.2 0.2 {}
T {sets the delta vgs} 1270 390 0 1 0.2 0.2 {}
T {sets 25 uA a branch} 1295 490 0 0 0.2 0.2 {}
T {matches m3} 1530 150 0 0 0.2 0.2 {}
T {beta multiplier unit} 1530 370 0 0 0.2 0.2 {}
T {nbias off} 1810 370 0 0 0.2 0.2 {}
T {50 uA out} 2130 150 0 0 0.2 0.2 {}
T {50 uA out} 2410 150 0 0 0.2 0.2 {}
T {50 uA out} 2690 150 0 0 0.2 0.2 {}
T {gate line of the} 2015 320 0 0 0.2 0.2 {}
T {pmos mirrors} 2015 340 0 0 0.2 0.2 {}
T {route to the driven block} 2835 575 0 0 0.2 0.2 {}
T {route to the driven block} 2945 435 0 0 0.2 0.2 {}
T {route to the driven block} 3055 295 0 0 0.2 0.2 {}
T {power-down inverter} 200 -60 0 0 0.3 0.3 {}
T {start-up} 560 -60 0 0 0.3 0.3 {}
T {beta multiplier and its power-down switches} 960 -60 0 0 0.3 0.3 {}
T {pbias mirror outputs} 2240 -60 0 0 0.3 0.3 {}
T {divider off} 190 990 0 1 0.2 0.2 {}
T {in power-down} 190 1010 0 1 0.2 0.2 {}
T {four units of r3 in length} 215 1075 0 0 0.2 0.2 {}
T {vref at a fifth of vdd, 5 uA} 215 1205 0 0 0.2 0.2 {}
T {25 uA tail} 660 990 0 0 0.2 0.2 {}
T {input pair} 530 1150 0 0 0.2 0.2 {}
T {input pair} 770 1150 0 1 0.2 0.2 {}
T {load mirror} 510 1350 0 1 0.2 0.2 {}
T {load mirror} 790 1350 0 0 0.2 0.2 {}
T {dominant pole} 975 1340 0 0 0.2 0.2 {}
T {of the loop} 975 1360 0 0 0.2 0.2 {}
T {gate line of the} 1155 1340 0 0 0.2 0.2 {}
T {nmos outputs} 1155 1360 0 0 0.2 0.2 {}
T {reference off} 1390 1350 0 0 0.2 0.2 {}
T {replica of the pump degeneration} 1820 935 0 0 0.2 0.2 {}
T {replica of the pump reference diode} 1820 1045 0 0 0.2 0.2 {}
T {50 uA at vdd/5 over r4} 1820 1195 0 0 0.2 0.2 {}
T {same kind as the filter resistor} 1820 1315 0 0 0.2 0.2 {}
T {wide, 5 mV drop} 2210 990 0 0 0.2 0.2 {}
T {at 50 uA} 2210 1010 0 0 0.2 0.2 {}
T {12 kohm, 50 uA divider} 2185 1095 0 1 0.2 0.2 {}
T {12 kohm} 2185 1235 0 1 0.2 0.2 {}
T {route to the} 2315 1235 0 0 0.2 0.2 {}
T {driven block} 2315 1255 0 0 0.2 0.2 {}
T {100 uA, twice m25} 2590 1250 0 0 0.2 0.2 {}
T {half of r4} 2595 1355 0 0 0.2 0.2 {}
T {50 uA, copy of m25} 2870 1250 0 0 0.2 0.2 {}
T {copy of r4} 2875 1355 0 0 0.2 0.2 {}
T {route to the driven block} 2975 1055 0 0 0.2 0.2 {}
T {route to the driven block} 3055 1175 0 0 0.2 0.2 {}
T {reference divider} 120 780 0 0 0.3 0.3 {}
T {reference loop amplifier} 500 780 0 0 0.3 0.3 {}
T {loop capacitor and power-down} 940 780 0 0 0.3 0.3 {}
T {pump replica} 1620 780 0 0 0.3 0.3 {}
T {preset divider} 2120 780 0 0 0.3 0.3 {}
T {ngate mirror outputs} 2540 780 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 640 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 520 0 0 {name=p3 lab=pd_bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 100 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 320 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 100 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 320 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 100 0 0 {name=M7 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 320 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 1 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 320 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 320 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 320 0 0 {name=M9 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 100 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 320 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 1 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 1 {name=M2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1280 450 0 0 {name=R1 w=1u l=19.5u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 100 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 320 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 100 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 320 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 320 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 320 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 320 0 0 {name=l13 sig_type=std_logic lab=pd_bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=M16 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 100 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 100 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {opin.sym} 3220 480 0 0 {name=p4 lab=ib_cml}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 100 0 0 {name=M17 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 100 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {opin.sym} 3220 340 0 0 {name=p5 lab=ib_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 100 0 0 {name=M18 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 100 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 100 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {opin.sym} 3220 200 0 0 {name=p6 lab=ib_obuf}
C {sg13g2_pr/cap_cpara.sym} 2000 280 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2820 540 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2930 400 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2930 430 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3040 260 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3040 290 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 840 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1560 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 940 0 1 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 940 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 940 0 1 {name=l26 sig_type=std_logic lab=pd_bias}
C {sg13g2_pr/rppd.sym} 200 1040 0 0 {name=R2 w=0.5u l=180u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 200 1170 0 0 {name=R3 w=0.5u l=45u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 940 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=M21 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 1 {name=M22 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1300 0 1 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1300 0 0 {name=M24 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 710 940 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1100 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1300 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 940 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {sg13g2_pr/cap_cmim.sym} 960 1300 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X text_size_5=0}
C {sg13g2_pr/cap_cpara.sym} 1140 1300 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1300 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 1300 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1300 0 0 {name=l34 sig_type=std_logic lab=pd_bias}
C {sg13g2_pr/rppd.sym} 1680 940 0 0 {name=R9 w=0.5u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=10 text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1050 0 0 {name=M26 l=0.5u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1200 0 0 {name=M25 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1680 1320 0 0 {name=R4 w=2u l=35.4u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {lab_pin.sym} 1740 1050 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 1200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 940 0 0 {name=M29 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2200 1060 0 1 {name=R7 w=1u l=46u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 2200 1200 0 1 {name=R8 w=1u l=46u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cpara.sym} 2300 1200 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2260 940 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 940 0 0 {name=l38 sig_type=std_logic lab=pd_bias}
C {opin.sym} 3220 900 0 0 {name=p9 lab=vpreset}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1200 0 0 {name=M27 l=1u w=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2580 1320 0 0 {name=R5 w=2u l=35.4u model=rppd body=vss spiceprefix=X b=0 m=2 text_size_3=0}
C {lab_pin.sym} 2640 1200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 1200 0 0 {name=l40 sig_type=std_logic lab=ngate}
C {opin.sym} 3220 960 0 0 {name=p7 lab=ib_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 1200 0 0 {name=M28 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2860 1320 0 0 {name=R6 w=2u l=35.4u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {lab_pin.sym} 2920 1200 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 1200 0 0 {name=l42 sig_type=std_logic lab=ngate}
C {opin.sym} 3220 1080 0 0 {name=p8 lab=icp_ref}
C {sg13g2_pr/cap_cpara.sym} 2960 1020 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2960 1050 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3040 1140 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3040 1170 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 200 0 0 {name=l45 sig_type=std_logic lab=su}
C {lab_wire.sym} 1150 220 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 1640 220 0 0 {name=l47 sig_type=std_logic lab=nbias}
C {lab_wire.sym} 720 40 0 0 {name=l48 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 1100 570 0 0 {name=l49 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 200 990 0 1 {name=l50 sig_type=std_logic lab=vtop}
C {lab_wire.sym} 420 1100 0 0 {name=l51 sig_type=std_logic lab=vref}
C {lab_wire.sym} 580 1040 0 0 {name=l52 sig_type=std_logic lab=tail}
C {lab_wire.sym} 670 1300 0 0 {name=l53 sig_type=std_logic lab=oa}
C {lab_wire.sym} 870 1200 0 0 {name=l54 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1680 990 0 1 {name=l55 sig_type=std_logic lab=rr}
C {lab_wire.sym} 1650 1110 0 0 {name=l56 sig_type=std_logic lab=dr}
C {lab_wire.sym} 1300 1140 0 0 {name=l57 sig_type=std_logic lab=xr}
C {lab_pin.sym} 2200 1005 0 0 {name=l58 sig_type=std_logic lab=ptop}
C {lab_pin.sym} 2580 1265 0 0 {name=l59 sig_type=std_logic lab=xt}
C {lab_pin.sym} 2860 1265 0 0 {name=l60 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1280 390 0 1 {name=l61 sig_type=std_logic lab=bs}
