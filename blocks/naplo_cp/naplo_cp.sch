v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 0 200 110 {lab=vdd}
N 200 170 200 230 {lab=sr}
N 200 260 120 260 {lab=vdd}
N 200 290 200 320 {lab=icp_ref}
N 40 320 200 320 {lab=icp_ref}
N 200 320 240 320 {lab=icp_ref}
N 240 215 240 260 {lab=icp_ref}
N 240 260 240 320 {lab=icp_ref}
N 570 0 570 30 {lab=vdd}
N 570 90 570 230 {lab=t3}
N 570 260 650 260 {lab=vdd}
N 530 260 530 215 {lab=icp_ref}
N 570 290 570 350 {lab=s3}
N 570 380 650 380 {lab=vdd}
N 530 380 500 380 {lab=vss}
N 570 410 570 460 {lab=iscale}
N 940 0 940 110 {lab=vdd}
N 940 170 940 230 {lab=t0}
N 940 260 1020 260 {lab=vdd}
N 900 260 900 215 {lab=icp_ref}
N 940 290 940 350 {lab=s0}
N 940 380 1020 380 {lab=vdd}
N 900 380 870 380 {lab=selb0}
N 940 410 940 460 {lab=iscale}
N 1310 0 1310 30 {lab=vdd}
N 1310 90 1310 230 {lab=t1}
N 1310 260 1390 260 {lab=vdd}
N 1270 260 1270 215 {lab=icp_ref}
N 1310 290 1310 350 {lab=s1}
N 1310 380 1390 380 {lab=vdd}
N 1270 380 1240 380 {lab=selb1}
N 1310 410 1310 460 {lab=iscale}
N 1680 0 1680 110 {lab=vdd}
N 1680 170 1680 230 {lab=t2}
N 1680 260 1760 260 {lab=vdd}
N 1640 260 1640 215 {lab=icp_ref}
N 1680 290 1680 350 {lab=s2}
N 1680 380 1760 380 {lab=vdd}
N 1640 380 1610 380 {lab=selb2}
N 1680 410 1680 460 {lab=iscale}
N 240 215 530 215 {lab=icp_ref}
N 530 215 900 215 {lab=icp_ref}
N 900 215 1270 215 {lab=icp_ref}
N 1270 215 1640 215 {lab=icp_ref}
N 570 460 940 460 {lab=iscale}
N 940 460 1310 460 {lab=iscale}
N 1310 460 1680 460 {lab=iscale}
N 1680 460 2000 460 {lab=iscale}
N 220 580 220 550 {lab=vdd}
N 220 550 220 520 {lab=vdd}
N 220 700 220 730 {lab=vss}
N 220 730 220 920 {lab=vss}
N 220 610 220 640 {lab=selb0}
N 220 640 220 670 {lab=selb0}
N 180 580 150 580 {lab=icp_sel0}
N 180 700 150 700 {lab=icp_sel0}
N 150 580 150 640 {lab=icp_sel0}
N 150 640 150 700 {lab=icp_sel0}
N 150 640 40 640 {lab=icp_sel0}
N 220 640 280 640 {lab=selb0}
N 590 580 590 550 {lab=vdd}
N 590 550 590 520 {lab=vdd}
N 590 700 590 730 {lab=vss}
N 590 730 590 920 {lab=vss}
N 590 610 590 640 {lab=selb1}
N 590 640 590 670 {lab=selb1}
N 550 580 520 580 {lab=icp_sel1}
N 550 700 520 700 {lab=icp_sel1}
N 520 580 520 640 {lab=icp_sel1}
N 520 640 520 700 {lab=icp_sel1}
N 520 640 490 640 {lab=icp_sel1}
N 590 640 650 640 {lab=selb1}
N 960 580 960 550 {lab=vdd}
N 960 550 960 520 {lab=vdd}
N 960 700 960 730 {lab=vss}
N 960 730 960 920 {lab=vss}
N 960 610 960 640 {lab=selb2}
N 960 640 960 670 {lab=selb2}
N 920 580 890 580 {lab=icp_sel2}
N 920 700 890 700 {lab=icp_sel2}
N 890 580 890 640 {lab=icp_sel2}
N 890 640 890 700 {lab=icp_sel2}
N 890 640 860 640 {lab=icp_sel2}
N 960 640 1020 640 {lab=selb2}
N 1330 580 1330 550 {lab=vdd}
N 1330 550 1330 520 {lab=vdd}
N 1330 700 1330 730 {lab=vss}
N 1330 730 1330 920 {lab=vss}
N 1330 610 1330 640 {lab=holdb}
N 1330 640 1330 670 {lab=holdb}
N 1290 580 1260 580 {lab=hold}
N 1290 700 1260 700 {lab=hold}
N 1260 580 1260 640 {lab=hold}
N 1260 640 1260 700 {lab=hold}
N 1260 640 1230 640 {lab=hold}
N 1330 640 1390 640 {lab=holdb}
N 1700 580 1700 550 {lab=vdd}
N 1700 550 1700 520 {lab=vdd}
N 1700 700 1700 730 {lab=vss}
N 1700 730 1700 920 {lab=vss}
N 1700 610 1700 640 {lab=presetb}
N 1700 640 1700 670 {lab=presetb}
N 1660 580 1630 580 {lab=preset}
N 1660 700 1630 700 {lab=preset}
N 1630 580 1630 640 {lab=preset}
N 1630 640 1630 700 {lab=preset}
N 1630 640 1600 640 {lab=preset}
N 1700 640 1760 640 {lab=presetb}
N 220 520 590 520 {lab=vdd}
N 590 520 960 520 {lab=vdd}
N 960 520 1330 520 {lab=vdd}
N 1330 520 1700 520 {lab=vdd}
N 100 520 220 520 {lab=vdd}
N 2000 460 2000 630 {lab=iscale}
N 2000 660 1920 660 {lab=vss}
N 2000 690 2000 740 {lab=sn}
N 2000 800 2000 920 {lab=vss}
N 2280 660 2340 660 {lab=vss}
N 2040 660 2060 660 {lab=iscale}
N 2060 660 2240 660 {lab=iscale}
N 2060 660 2060 590 {lab=iscale}
N 2060 590 2000 590 {lab=iscale}
N 2280 690 2280 740 {lab=sn2}
N 2280 800 2280 920 {lab=vss}
N 2280 0 2280 30 {lab=vdd}
N 2280 90 2280 230 {lab=sp}
N 2280 260 2200 260 {lab=vdd}
N 2280 290 2280 330 {lab=pscale}
N 2280 330 2280 630 {lab=pscale}
N 2600 0 2600 110 {lab=vdd}
N 2600 170 2600 230 {lab=spo}
N 2600 260 2680 260 {lab=vdd}
N 2320 260 2340 260 {lab=pscale}
N 2340 260 2560 260 {lab=pscale}
N 2340 260 2340 330 {lab=pscale}
N 2340 330 2280 330 {lab=pscale}
N 2600 290 2600 330 {lab=ps}
N 2470 330 2600 330 {lab=ps}
N 2600 330 2730 330 {lab=ps}
N 2730 330 2930 330 {lab=ps}
N 2470 330 2470 370 {lab=ps}
N 2730 330 2730 370 {lab=ps}
N 2470 400 2550 400 {lab=vdd}
N 2430 400 2400 400 {lab=dng}
N 2730 400 2650 400 {lab=vdd}
N 2770 400 2800 400 {lab=dnbg}
N 2930 390 2930 440 {lab=vss}
N 2470 430 2470 465 {lab=dump}
N 2470 465 2470 500 {lab=dump}
N 2730 430 2730 465 {lab=vctrl}
N 2730 465 2730 500 {lab=vctrl}
N 2470 465 2390 465 {lab=dump}
N 2470 530 2550 530 {lab=vss}
N 2430 530 2400 530 {lab=upbg}
N 2730 530 2650 530 {lab=vss}
N 2770 530 2800 530 {lab=upg}
N 2470 560 2470 600 {lab=ns}
N 2730 560 2730 600 {lab=ns}
N 2470 600 2600 600 {lab=ns}
N 2600 600 2730 600 {lab=ns}
N 2730 600 2930 600 {lab=ns}
N 2930 600 2930 610 {lab=ns}
N 2930 670 2930 920 {lab=vss}
N 2600 600 2600 630 {lab=ns}
N 2600 660 2680 660 {lab=vss}
N 2560 660 2530 660 {lab=iscale}
N 2600 690 2600 820 {lab=sno}
N 2600 880 2600 920 {lab=vss}
N 3070 465 3070 485 {lab=vctrl}
N 3070 545 3070 920 {lab=vss}
N 3320 495 3260 495 {lab=vss}
N 3360 495 3390 495 {lab=preset}
N 3320 595 3260 595 {lab=vdd}
N 3360 595 3390 595 {lab=presetb}
N 3320 525 3320 545 {lab=vpreset}
N 3320 545 3320 565 {lab=vpreset}
N 3320 625 3320 655 {lab=vctrl}
N 3320 655 3190 655 {lab=vctrl}
N 3190 655 3190 465 {lab=vctrl}
N 40 0 200 0 {lab=vdd}
N 200 0 570 0 {lab=vdd}
N 570 0 940 0 {lab=vdd}
N 940 0 1310 0 {lab=vdd}
N 1310 0 1680 0 {lab=vdd}
N 1680 0 2280 0 {lab=vdd}
N 2280 0 2600 0 {lab=vdd}
N 40 920 220 920 {lab=vss}
N 220 920 590 920 {lab=vss}
N 590 920 960 920 {lab=vss}
N 960 920 1330 920 {lab=vss}
N 1330 920 1700 920 {lab=vss}
N 1700 920 2000 920 {lab=vss}
N 2000 920 2280 920 {lab=vss}
N 2280 920 2600 920 {lab=vss}
N 2600 920 2930 920 {lab=vss}
N 2930 920 3070 920 {lab=vss}
N 240 1100 240 1240 {lab=vdd}
N 240 1270 240 1240 {lab=vdd}
N 240 1300 240 1350 {lab=nu1}
N 240 1380 320 1380 {lab=vdd}
N 240 1410 240 1460 {lab=upg}
N 240 1460 240 1510 {lab=upg}
N 240 1540 320 1540 {lab=vss}
N 240 1570 240 1620 {lab=nu3}
N 240 1650 240 1680 {lab=vss}
N 240 1680 240 1880 {lab=vss}
N 200 1270 170 1270 {lab=hold}
N 200 1650 170 1650 {lab=upbg}
N 180 1380 180 1460 {lab=upb}
N 180 1460 180 1540 {lab=upb}
N 200 1380 180 1380 {lab=upb}
N 200 1540 180 1540 {lab=upb}
N 180 1460 140 1460 {lab=upb}
N 520 1540 520 1570 {lab=vss}
N 520 1570 520 1880 {lab=vss}
N 480 1540 450 1540 {lab=hold}
N 240 1460 520 1460 {lab=upg}
N 520 1460 580 1460 {lab=upg}
N 520 1460 520 1510 {lab=upg}
N 840 1100 840 1350 {lab=vdd}
N 840 1380 840 1350 {lab=vdd}
N 840 1410 840 1460 {lab=upbg}
N 840 1460 840 1510 {lab=upbg}
N 840 1540 920 1540 {lab=vss}
N 840 1570 840 1620 {lab=nu4}
N 840 1650 920 1650 {lab=vss}
N 840 1680 840 1730 {lab=nu2}
N 840 1760 840 1790 {lab=vss}
N 840 1790 840 1880 {lab=vss}
N 800 1650 770 1650 {lab=upg}
N 800 1760 770 1760 {lab=holdb}
N 780 1380 780 1460 {lab=up}
N 780 1460 780 1540 {lab=up}
N 800 1380 780 1380 {lab=up}
N 800 1540 780 1540 {lab=up}
N 780 1460 740 1460 {lab=up}
N 1120 1100 1120 1350 {lab=vdd}
N 1120 1380 1120 1350 {lab=vdd}
N 1080 1380 1050 1380 {lab=holdb}
N 840 1460 1120 1460 {lab=upbg}
N 1120 1460 1180 1460 {lab=upbg}
N 1120 1460 1120 1410 {lab=upbg}
N 1440 1100 1440 1240 {lab=vdd}
N 1440 1270 1440 1240 {lab=vdd}
N 1440 1300 1440 1350 {lab=nd3}
N 1440 1380 1520 1380 {lab=vdd}
N 1440 1410 1440 1460 {lab=dnbg}
N 1440 1460 1440 1510 {lab=dnbg}
N 1440 1540 1520 1540 {lab=vss}
N 1440 1570 1440 1620 {lab=nd1}
N 1440 1650 1440 1680 {lab=vss}
N 1440 1680 1440 1880 {lab=vss}
N 1400 1270 1370 1270 {lab=dng}
N 1400 1650 1370 1650 {lab=holdb}
N 1380 1380 1380 1460 {lab=dn}
N 1380 1460 1380 1540 {lab=dn}
N 1400 1380 1380 1380 {lab=dn}
N 1400 1540 1380 1540 {lab=dn}
N 1380 1460 1340 1460 {lab=dn}
N 1720 1100 1720 1350 {lab=vdd}
N 1720 1380 1720 1350 {lab=vdd}
N 1680 1380 1650 1380 {lab=holdb}
N 1440 1460 1720 1460 {lab=dnbg}
N 1720 1460 1780 1460 {lab=dnbg}
N 1720 1460 1720 1410 {lab=dnbg}
N 2040 1100 2040 1130 {lab=vdd}
N 2040 1160 2040 1130 {lab=vdd}
N 2040 1190 2040 1240 {lab=nd2}
N 2040 1270 2120 1270 {lab=vdd}
N 2040 1300 2040 1350 {lab=nd4}
N 2040 1380 2120 1380 {lab=vdd}
N 2040 1410 2040 1460 {lab=dng}
N 2040 1460 2040 1510 {lab=dng}
N 2040 1540 2040 1570 {lab=vss}
N 2040 1570 2040 1880 {lab=vss}
N 2000 1160 1970 1160 {lab=hold}
N 2000 1270 1970 1270 {lab=dnbg}
N 1980 1380 1980 1460 {lab=dnb}
N 1980 1460 1980 1540 {lab=dnb}
N 2000 1380 1980 1380 {lab=dnb}
N 2000 1540 1980 1540 {lab=dnb}
N 1980 1460 1940 1460 {lab=dnb}
N 2320 1540 2320 1570 {lab=vss}
N 2320 1570 2320 1880 {lab=vss}
N 2280 1540 2250 1540 {lab=hold}
N 2040 1460 2320 1460 {lab=dng}
N 2320 1460 2380 1460 {lab=dng}
N 2320 1460 2320 1510 {lab=dng}
N 2700 1100 2700 1130 {lab=vdd}
N 2700 1160 2700 1130 {lab=vdd}
N 3060 1100 3060 1130 {lab=vdd}
N 3060 1160 3060 1130 {lab=vdd}
N 2740 1160 2760 1160 {lab=nb}
N 2760 1160 3020 1160 {lab=nb}
N 2760 1160 2760 1230 {lab=nb}
N 2760 1230 2700 1230 {lab=nb}
N 2700 1190 2700 1230 {lab=nb}
N 2700 1230 2700 1270 {lab=nb}
N 3060 1190 3060 1230 {lab=o1}
N 3060 1230 3060 1270 {lab=o1}
N 2700 1300 2780 1300 {lab=vss}
N 3060 1300 2980 1300 {lab=vss}
N 2660 1300 2630 1300 {lab=dump}
N 3100 1300 3130 1300 {lab=vctrl}
N 2700 1330 2700 1370 {lab=nt}
N 3060 1330 3060 1370 {lab=nt}
N 2700 1370 2880 1370 {lab=nt}
N 2880 1370 3060 1370 {lab=nt}
N 2880 1370 2880 1400 {lab=nt}
N 2880 1430 2880 1460 {lab=vss}
N 2880 1460 2880 1880 {lab=vss}
N 2840 1430 2810 1430 {lab=iscale}
N 3440 1100 3440 1130 {lab=vdd}
N 3440 1160 3440 1130 {lab=vdd}
N 3060 1230 3280 1230 {lab=o1}
N 3280 1230 3370 1230 {lab=o1}
N 3370 1230 3370 1160 {lab=o1}
N 3370 1160 3400 1160 {lab=o1}
N 3280 1230 3280 1240 {lab=o1}
N 3280 1300 3280 1350 {lab=dump}
N 3280 1350 3440 1350 {lab=dump}
N 3440 1190 3440 1350 {lab=dump}
N 3440 1350 3440 1370 {lab=dump}
N 3440 1400 3520 1400 {lab=vss}
N 3400 1400 3370 1400 {lab=vctrl}
N 3440 1430 3440 1470 {lab=ng}
N 3400 1500 3370 1500 {lab=iscale}
N 3440 1500 3440 1530 {lab=vss}
N 3440 1530 3440 1880 {lab=vss}
N 3440 1350 3830 1350 {lab=dump}
N 3830 1350 4030 1350 {lab=dump}
N 3830 1350 3830 1370 {lab=dump}
N 3830 1430 3830 1880 {lab=vss}
N 4030 1350 4030 1370 {lab=dump}
N 4030 1430 4030 1880 {lab=vss}
N 4430 1100 4430 1130 {lab=vdd}
N 4430 1160 4430 1130 {lab=vdd}
N 4390 1160 4360 1160 {lab=icp_ref}
N 4430 1190 4430 1230 {lab=pt}
N 4250 1230 4430 1230 {lab=pt}
N 4430 1230 4610 1230 {lab=pt}
N 4250 1230 4250 1270 {lab=pt}
N 4610 1230 4610 1270 {lab=pt}
N 4250 1300 4330 1300 {lab=vdd}
N 4210 1300 4180 1300 {lab=vctrl}
N 4610 1300 4530 1300 {lab=vdd}
N 4250 1330 4250 1370 {lab=pa}
N 4250 1370 4250 1400 {lab=pa}
N 4610 1330 4610 1360 {lab=dump}
N 4610 1360 4610 1400 {lab=dump}
N 4650 1300 4670 1300 {lab=dump}
N 4670 1300 4670 1360 {lab=dump}
N 4670 1360 4610 1360 {lab=dump}
N 4290 1430 4310 1430 {lab=pa}
N 4310 1430 4570 1430 {lab=pa}
N 4310 1430 4310 1370 {lab=pa}
N 4310 1370 4250 1370 {lab=pa}
N 4250 1430 4250 1460 {lab=vss}
N 4250 1460 4250 1880 {lab=vss}
N 4610 1430 4610 1460 {lab=vss}
N 4610 1460 4610 1880 {lab=vss}
N 2730 465 3070 465 {lab=vctrl}
N 3070 465 3190 465 {lab=vctrl}
N 3190 465 3320 465 {lab=vctrl}
N 3320 465 4810 465 {lab=vctrl}
N 3320 545 4810 545 {lab=vpreset}
N 40 1100 240 1100 {lab=vdd}
N 240 1100 840 1100 {lab=vdd}
N 840 1100 1120 1100 {lab=vdd}
N 1120 1100 1440 1100 {lab=vdd}
N 1440 1100 1720 1100 {lab=vdd}
N 1720 1100 2040 1100 {lab=vdd}
N 2040 1100 2700 1100 {lab=vdd}
N 2700 1100 3060 1100 {lab=vdd}
N 3060 1100 3440 1100 {lab=vdd}
N 3440 1100 4430 1100 {lab=vdd}
N 40 1880 240 1880 {lab=vss}
N 240 1880 520 1880 {lab=vss}
N 520 1880 840 1880 {lab=vss}
N 840 1880 1440 1880 {lab=vss}
N 1440 1880 2040 1880 {lab=vss}
N 2040 1880 2320 1880 {lab=vss}
N 2320 1880 2880 1880 {lab=vss}
N 2880 1880 3440 1880 {lab=vss}
N 3440 1880 3830 1880 {lab=vss}
N 3830 1880 4030 1880 {lab=vss}
N 4030 1880 4250 1880 {lab=vss}
N 4250 1880 4610 1880 {lab=vss}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 920 0 1 {name=p2 lab=vss}
C {iopin.sym} 40 320 0 1 {name=p7 lab=icp_ref}
C {sg13g2_pr/rppd.sym} 200 140 0 0 {name=R1 text_size_3=0 w=0.5u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=10}
T {about 0.1 V of degeneration} 215 185 0 0 0.2 0.2 {}
C {lab_wire.sym} 200 210 0 0 {name=l1 sig_type=std_logic lab=sr}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 260 0 1 {name=M1 l=0.5u w=2u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
T {ten units of 5 uA} 170 300 0 1 0.2 0.2 {}
C {lab_pin.sym} 120 260 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 570 60 0 0 {name=R2 text_size_3=0 w=0.5u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=3}
T {unit degeneration} 585 105 0 0 0.2 0.2 {}
C {lab_wire.sym} 570 200 0 0 {name=l3 sig_type=std_logic lab=t3}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 260 0 0 {name=M2 l=0.5u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
T {three units always on} 580 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 650 260 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 570 325 0 0 {name=l5 sig_type=std_logic lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 380 0 0 {name=M3 l=0.13u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
T {dummy of the code switches} 580 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 650 380 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 380 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 940 140 0 0 {name=R3 text_size_3=0 w=0.5u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit degeneration} 955 185 0 0 0.2 0.2 {}
C {lab_wire.sym} 940 200 0 0 {name=l8 sig_type=std_logic lab=t0}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 260 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code bit 0} 950 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 260 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 940 325 0 0 {name=l10 sig_type=std_logic lab=s0}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 380 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code switch} 950 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 380 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 870 380 0 0 {name=l12 sig_type=std_logic lab=selb0}
C {sg13g2_pr/rppd.sym} 1310 60 0 0 {name=R4 text_size_3=0 w=0.5u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=2}
T {unit degeneration} 1325 105 0 0 0.2 0.2 {}
C {lab_wire.sym} 1310 200 0 0 {name=l13 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 260 0 0 {name=M7 l=0.5u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {code bit 1} 1320 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1390 260 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1310 325 0 0 {name=l15 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 380 0 0 {name=M8 l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {code switch} 1320 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1390 380 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 380 0 0 {name=l17 sig_type=std_logic lab=selb1}
C {sg13g2_pr/rppd.sym} 1680 140 0 0 {name=R5 text_size_3=0 w=0.5u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=4}
T {unit degeneration} 1695 185 0 0 0.2 0.2 {}
C {lab_wire.sym} 1680 200 0 0 {name=l18 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 260 0 0 {name=M10 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {code bit 2} 1690 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 260 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1680 325 0 0 {name=l20 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 380 0 0 {name=M11 l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {code switch} 1690 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 380 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1610 380 0 0 {name=l22 sig_type=std_logic lab=selb2}
C {lab_wire.sym} 1830 460 0 0 {name=l23 sig_type=std_logic lab=iscale}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 580 0 0 {name=MPSEL0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MNSEL0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 40 640 0 0 {name=p8 lab=icp_sel0}
C {lab_pin.sym} 280 640 0 1 {name=l24 sig_type=std_logic lab=selb0}
T {code bit 0, static} 230 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 570 580 0 0 {name=MPSEL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 700 0 0 {name=MNSEL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 490 640 0 0 {name=l25 sig_type=std_logic lab=icp_sel1}
C {lab_pin.sym} 650 640 0 1 {name=l26 sig_type=std_logic lab=selb1}
T {code bit 1, static} 600 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 580 0 0 {name=MPSEL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 700 0 0 {name=MNSEL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 640 0 0 {name=l27 sig_type=std_logic lab=icp_sel2}
C {lab_pin.sym} 1020 640 0 1 {name=l28 sig_type=std_logic lab=selb2}
T {code bit 2, static} 970 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1310 580 0 0 {name=MPHOLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1310 700 0 0 {name=MNHOLD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 640 0 0 {name=l29 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1390 640 0 1 {name=l30 sig_type=std_logic lab=holdb}
T {static} 1340 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 580 0 0 {name=MPPRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 700 0 0 {name=MNPRE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 640 0 0 {name=l31 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1760 640 0 1 {name=l32 sig_type=std_logic lab=presetb}
T {static} 1710 742 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 520 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 660 0 1 {name=M13 l=2u w=32.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one eighteenth of the up sink} 1990 700 0 1 0.2 0.2 {}
C {lab_pin.sym} 1920 660 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2000 725 0 0 {name=l35 sig_type=std_logic lab=sn}
C {sg13g2_pr/rppd.sym} 2000 770 0 1 {name=R6 text_size_3=0 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 60 mV at 35 uA} 1985 815 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 660 0 0 {name=M15 l=2u w=33.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of m13} 2290 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 2340 660 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2280 725 0 0 {name=l37 sig_type=std_logic lab=sn2}
C {sg13g2_pr/rppd.sym} 2280 770 0 0 {name=R8 text_size_3=0 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
T {copy of r6} 2295 815 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2280 60 0 0 {name=R9 text_size_3=0 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 60 mV at 35 uA} 2295 105 0 0 0.2 0.2 {}
C {lab_wire.sym} 2280 218 0 0 {name=l38 sig_type=std_logic lab=sp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 260 0 1 {name=M16 l=1u w=96u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one eighteenth of the down source} 2270 300 0 1 0.2 0.2 {}
C {lab_pin.sym} 2200 260 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2280 500 0 0 {name=l40 sig_type=std_logic lab=pscale}
C {sg13g2_pr/rppd.sym} 2600 140 0 0 {name=R10 text_size_3=0 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=18}
T {about 60 mV of degeneration} 2615 185 0 0 0.2 0.2 {}
C {lab_wire.sym} 2600 222 0 0 {name=l41 sig_type=std_logic lab=spo}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 260 0 0 {name=M17 l=1u w=96u ng=1 m=18 model=sg13_lv_pmos spiceprefix=X}
T {down source, 630 uA at code 4} 2610 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 260 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2660 330 0 0 {name=l43 sig_type=std_logic lab=ps}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 400 0 0 {name=M21 l=0.13u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {down off, sources into dump} 2480 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2550 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 400 0 0 {name=l45 sig_type=std_logic lab=dng}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 400 0 1 {name=M20 l=0.13u w=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {down, sources into vctrl} 2760 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2650 400 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 400 0 1 {name=l47 sig_type=std_logic lab=dnbg}
C {sg13g2_pr/cap_cpara.sym} 2930 360 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
T {switch source} 2945 405 0 0 0.2 0.2 {}
C {lab_pin.sym} 2930 440 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2390 465 0 0 {name=l49 sig_type=std_logic lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 530 0 0 {name=M19 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {up off, sinks from dump} 2480 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 2550 530 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 530 0 0 {name=l51 sig_type=std_logic lab=upbg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 530 0 1 {name=M18 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {up, sinks from vctrl} 2760 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 2650 530 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2800 530 0 1 {name=l53 sig_type=std_logic lab=upg}
C {lab_wire.sym} 2660 600 0 0 {name=l54 sig_type=std_logic lab=ns}
C {sg13g2_pr/cap_cpara.sym} 2930 640 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {switch source} 2945 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 660 0 0 {name=M14 l=2u w=32u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
T {up sink, 630 uA at code 4} 2610 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 660 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2530 660 0 0 {name=l56 sig_type=std_logic lab=iscale}
C {lab_wire.sym} 2600 760 0 0 {name=l57 sig_type=std_logic lab=sno}
C {sg13g2_pr/rppd.sym} 2600 850 0 0 {name=R7 text_size_3=0 w=2u l=15u model=rppd body=vss spiceprefix=X b=0 m=18}
T {about 60 mV of degeneration} 2615 895 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3070 515 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
T {route to
the filter} 3085 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 495 0 1 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {preset gate, small for leakage} 3380 512 0 0 0.2 0.2 {}
C {lab_pin.sym} 3260 495 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3390 495 0 1 {name=l59 sig_type=std_logic lab=preset}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 595 0 1 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {preset gate} 3380 612 0 0 0.2 0.2 {}
C {lab_pin.sym} 3260 595 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3390 595 0 1 {name=l61 sig_type=std_logic lab=presetb}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1270 0 0 {name=MPU1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up switch on, fast} 250 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1380 0 0 {name=MPU2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up switch on, fast} 250 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1540 0 0 {name=MNU1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {up switch off,
in series with MNU3} 250 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1650 0 0 {name=MNU3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lets the up switch
turn off only once the
sink dump switch is on} 250 1690 0 0 0.2 0.2 {}
C {lab_wire.sym} 240 1320 0 0 {name=l62 sig_type=std_logic lab=nu1}
C {lab_pin.sym} 320 1380 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1540 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_wire.sym} 240 1590 0 0 {name=l65 sig_type=std_logic lab=nu3}
C {lab_pin.sym} 170 1270 0 0 {name=l66 sig_type=std_logic lab=hold}
C {lab_pin.sym} 170 1650 0 0 {name=l67 sig_type=std_logic lab=upbg}
C {lab_pin.sym} 140 1460 0 0 {name=l68 sig_type=std_logic lab=upb}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1540 0 0 {name=MNU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off in hold} 530 1580 0 0 0.2 0.2 {}
C {lab_pin.sym} 450 1540 0 0 {name=l69 sig_type=std_logic lab=hold}
C {lab_pin.sym} 580 1460 0 1 {name=l70 sig_type=std_logic lab=upg}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1380 0 0 {name=MPV1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sink dump switch on, fast} 850 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1540 0 0 {name=MNV1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink dump switch off,
in series with MNV3} 850 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1650 0 0 {name=MNV3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lets the sink dump switch
turn off only once the
up switch is on} 850 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1760 0 0 {name=MNV2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink dump switch off} 850 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1540 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_wire.sym} 840 1590 0 0 {name=l72 sig_type=std_logic lab=nu4}
C {lab_pin.sym} 920 1650 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_wire.sym} 840 1700 0 0 {name=l74 sig_type=std_logic lab=nu2}
C {lab_pin.sym} 770 1650 0 0 {name=l75 sig_type=std_logic lab=upg}
C {lab_pin.sym} 770 1760 0 0 {name=l76 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 740 1460 0 0 {name=l77 sig_type=std_logic lab=up}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1380 0 0 {name=MPV2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {on in hold} 1130 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1050 1380 0 0 {name=l78 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1180 1460 0 1 {name=l79 sig_type=std_logic lab=upbg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1270 0 0 {name=MPD3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lets the down switch
turn off only once the
source dump switch is on} 1450 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1380 0 0 {name=MPD1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {down switch off,
in series with MPD3} 1450 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1540 0 0 {name=MND1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {down switch on, fast} 1450 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1650 0 0 {name=MND2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {down switch on, fast} 1450 1690 0 0 0.2 0.2 {}
C {lab_wire.sym} 1440 1320 0 0 {name=l80 sig_type=std_logic lab=nd3}
C {lab_pin.sym} 1520 1380 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1540 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1440 1590 0 0 {name=l83 sig_type=std_logic lab=nd1}
C {lab_pin.sym} 1370 1270 0 0 {name=l84 sig_type=std_logic lab=dng}
C {lab_pin.sym} 1370 1650 0 0 {name=l85 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1340 1460 0 0 {name=l86 sig_type=std_logic lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1380 0 0 {name=MPD2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off in hold} 1730 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1650 1380 0 0 {name=l87 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1780 1460 0 1 {name=l88 sig_type=std_logic lab=dnbg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1160 0 0 {name=MPE1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source dump switch off} 2050 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1270 0 0 {name=MPE3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lets the source dump switch
turn off only once the
down switch is on} 2050 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1380 0 0 {name=MPE2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source dump switch off,
in series with MPE3} 2050 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1540 0 0 {name=MNE1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source dump switch on, fast} 2050 1580 0 0 0.2 0.2 {}
C {lab_wire.sym} 2040 1210 0 0 {name=l89 sig_type=std_logic lab=nd2}
C {lab_pin.sym} 2120 1270 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2040 1320 0 0 {name=l91 sig_type=std_logic lab=nd4}
C {lab_pin.sym} 2120 1380 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1970 1160 0 0 {name=l93 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1970 1270 0 0 {name=l94 sig_type=std_logic lab=dnbg}
C {lab_pin.sym} 1940 1460 0 0 {name=l95 sig_type=std_logic lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1540 0 0 {name=MNE2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {on in hold} 2330 1580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2250 1540 0 0 {name=l96 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2380 1460 0 1 {name=l97 sig_type=std_logic lab=dng}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1160 0 1 {name=M24 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage load} 2690 1200 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 1160 0 0 {name=M25 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage load} 3070 1200 0 0 0.2 0.2 {}
C {lab_wire.sym} 2700 1260 0 0 {name=l98 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1300 0 0 {name=M23 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage, dump input} 2710 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1300 0 1 {name=M22 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage, vctrl input} 3050 1340 0 1 0.2 0.2 {}
C {lab_pin.sym} 2780 1300 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 1300 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2630 1300 0 0 {name=l101 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3130 1300 0 1 {name=l102 sig_type=std_logic lab=vctrl}
C {lab_wire.sym} 2820 1370 0 0 {name=l103 sig_type=std_logic lab=nt}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1430 0 0 {name=M26 l=2u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
T {first stage tail, about 55 uA at code 4} 2890 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 2810 1430 0 0 {name=l104 sig_type=std_logic lab=iscale}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 1160 0 0 {name=MO l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage, four times the load
mirror for no systematic offset} 3450 1200 0 0 0.2 0.2 {}
C {lab_wire.sym} 3120 1230 0 0 {name=l105 sig_type=std_logic lab=o1}
C {sg13g2_pr/cap_cmim.sym} 3280 1270 0 0 {name=CC model=cap_cmim w=10.5e-6 l=10.5e-6 m=1 spiceprefix=X}
T {miller compensation,
170 fF} 3295 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 1400 0 0 {name=MG l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {starves the second stage load
below about 0.5 V, where the
first stage stops and the
lower-half pair holds dump} 3570 1368 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 1400 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3370 1400 0 0 {name=l107 sig_type=std_logic lab=vctrl}
C {lab_wire.sym} 3440 1450 0 0 {name=l108 sig_type=std_logic lab=ng}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 1500 0 0 {name=ML l=2u w=4u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
T {second stage load,
about 80 uA at code 4} 3450 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 3370 1500 0 0 {name=l109 sig_type=std_logic lab=iscale}
C {lab_wire.sym} 3520 1350 0 0 {name=l110 sig_type=std_logic lab=dump}
C {sg13g2_pr/cap_cmim.sym} 3830 1400 0 0 {name=CD model=cap_cmim w=51e-6 l=51e-6 m=1 spiceprefix=X}
T {about 3.9 pF, so that
the followers carry only
the average of the
steered currents} 3845 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4030 1400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {dump line} 4045 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4410 1160 0 0 {name=M31 l=0.5u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {tail, about 20 uA} 4440 1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 4360 1160 0 0 {name=l111 sig_type=std_logic lab=icp_ref}
C {lab_wire.sym} 4370 1230 0 0 {name=l112 sig_type=std_logic lab=pt}
C {sg13g2_pr/sg13_lv_pmos.sym} 4230 1300 0 0 {name=M27 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pair for the lower half} 4260 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 4330 1300 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4180 1300 0 0 {name=l114 sig_type=std_logic lab=vctrl}
C {sg13g2_pr/sg13_lv_pmos.sym} 4630 1300 0 1 {name=M28 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pair for the lower half} 4600 1340 0 1 0.2 0.2 {}
C {lab_pin.sym} 4530 1300 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 4250 1350 0 0 {name=l116 sig_type=std_logic lab=pa}
C {lab_pin.sym} 4670 1360 0 1 {name=l117 sig_type=std_logic lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 4270 1430 0 1 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load mirror} 4240 1470 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4590 1430 0 0 {name=M30 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {load mirror} 4620 1470 0 0 0.2 0.2 {}
C {iopin.sym} 4810 465 0 0 {name=p14 lab=vctrl}
C {iopin.sym} 4810 545 0 0 {name=p13 lab=vpreset}
C {lab_pin.sym} 40 1100 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 1880 0 0 {name=l119 sig_type=std_logic lab=vss}
C {ipin.sym} 40 1520 0 0 {name=p3 lab=up}
C {ipin.sym} 40 1560 0 0 {name=p4 lab=upb}
C {ipin.sym} 40 1600 0 0 {name=p5 lab=dn}
C {ipin.sym} 40 1640 0 0 {name=p6 lab=dnb}
C {ipin.sym} 40 1680 0 0 {name=p11 lab=hold}
C {ipin.sym} 40 1720 0 0 {name=p12 lab=preset}
C {ipin.sym} 40 1760 0 0 {name=p9 lab=icp_sel1}
C {ipin.sym} 40 1800 0 0 {name=p10 lab=icp_sel2}
T {reference and code bits} 160 -70 0 0 0.3 0.3 {}
T {sink and source mirrors} 1700 -70 0 0 0.3 0.3 {}
T {steering switches} 2250 -70 0 0 0.3 0.3 {}
T {tuning line and preset switch} 2720 -70 0 0 0.3 0.3 {}
T {code and control inverters} 60 470 0 0 0.3 0.3 {}
T {up switch drive} 140 1030 0 0 0.3 0.3 {}
T {sink dump switch drive} 740 1030 0 0 0.3 0.3 {}
T {down switch drive} 1340 1030 0 0 0.3 0.3 {}
T {source dump switch drive} 1940 1030 0 0 0.3 0.3 {}
T {dump follower, nmos pair and common-source stage} 2560 1030 0 0 0.3 0.3 {}
T {dump follower, pmos pair} 4190 1030 0 0 0.3 0.3 {}
