v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 230 120 230 {lab=inp}
N 0 80 380 80 {lab=pd}
N 420 80 420 50 {lab=vdd}
N 420 50 420 0 {lab=vdd}
N 420 110 420 130 {lab=vsw}
N 420 130 420 150 {lab=vsw}
N 420 180 510 180 {lab=vdd}
N 420 280 420 310 {lab=vss}
N 420 310 420 480 {lab=vss}
N 420 210 420 230 {lab=bp}
N 420 230 420 250 {lab=bp}
N 380 180 340 180 {lab=ap}
N 340 180 340 230 {lab=ap}
N 340 230 340 280 {lab=ap}
N 340 280 380 280 {lab=ap}
N 180 230 260 230 {lab=ap}
N 260 230 340 230 {lab=ap}
N 340 280 340 420 {lab=ap}
N 340 420 700 420 {lab=ap}
N 700 420 700 360 {lab=ap}
N 420 230 700 230 {lab=bp}
N 700 230 700 300 {lab=bp}
N 1120 280 1120 310 {lab=vss}
N 1120 310 1120 480 {lab=vss}
N 700 230 1120 230 {lab=bp}
N 1120 230 1120 250 {lab=bp}
N 1520 180 1520 150 {lab=vdd}
N 1520 280 1520 310 {lab=vss}
N 1520 150 1520 0 {lab=vdd}
N 1520 310 1520 480 {lab=vss}
N 1520 210 1520 230 {lab=cp}
N 1520 230 1520 250 {lab=cp}
N 1480 180 1430 180 {lab=bp}
N 1430 180 1430 230 {lab=bp}
N 1430 230 1430 280 {lab=bp}
N 1430 280 1480 280 {lab=bp}
N 1120 230 1300 230 {lab=bp}
N 1300 230 1430 230 {lab=bp}
N 1920 180 1920 150 {lab=vdd}
N 1920 280 1920 310 {lab=vss}
N 1920 150 1920 0 {lab=vdd}
N 1920 310 1920 480 {lab=vss}
N 1920 210 1920 230 {lab=clk}
N 1920 230 1920 250 {lab=clk}
N 1880 180 1830 180 {lab=cp}
N 1830 180 1830 230 {lab=cp}
N 1830 230 1830 280 {lab=cp}
N 1830 280 1880 280 {lab=cp}
N 1520 230 1720 230 {lab=cp}
N 1720 230 1830 230 {lab=cp}
N 1920 230 2250 230 {lab=clk}
N 2250 230 2250 270 {lab=clk}
N 2250 330 2250 480 {lab=vss}
N 2250 230 2450 230 {lab=clk}
N 2450 230 2520 230 {lab=clk}
N 0 0 420 0 {lab=vdd}
N 420 0 1520 0 {lab=vdd}
N 1520 0 1920 0 {lab=vdd}
N 0 480 420 480 {lab=vss}
N 420 480 1120 480 {lab=vss}
N 1120 480 1520 480 {lab=vss}
N 1520 480 1920 480 {lab=vss}
N 1920 480 2250 480 {lab=vss}
N 0 830 120 830 {lab=inn}
N 420 750 420 700 {lab=vsw}
N 420 780 510 780 {lab=vdd}
N 420 880 420 910 {lab=vss}
N 420 910 420 1080 {lab=vss}
N 420 810 420 830 {lab=bn}
N 420 830 420 850 {lab=bn}
N 380 780 340 780 {lab=an}
N 340 780 340 830 {lab=an}
N 340 830 340 880 {lab=an}
N 340 880 380 880 {lab=an}
N 180 830 260 830 {lab=an}
N 260 830 340 830 {lab=an}
N 340 880 340 1020 {lab=an}
N 340 1020 700 1020 {lab=an}
N 700 1020 700 960 {lab=an}
N 420 830 700 830 {lab=bn}
N 700 830 700 900 {lab=bn}
N 1120 880 1120 910 {lab=vss}
N 1120 910 1120 1080 {lab=vss}
N 700 830 960 830 {lab=bn}
N 960 830 1120 830 {lab=bn}
N 1120 830 1120 850 {lab=bn}
N 300 1080 420 1080 {lab=vss}
N 420 1080 1120 1080 {lab=vss}
N 420 1380 420 1350 {lab=vdd}
N 420 1580 420 1610 {lab=vss}
N 420 1350 420 1300 {lab=vdd}
N 420 1610 420 1780 {lab=vss}
N 420 1410 420 1430 {lab=n1}
N 420 1430 420 1450 {lab=n1}
N 420 1510 420 1530 {lab=x}
N 420 1530 420 1550 {lab=x}
N 420 1480 510 1480 {lab=vdd}
N 380 1380 330 1380 {lab=qb}
N 330 1380 330 1580 {lab=qb}
N 330 1580 330 1730 {lab=qb}
N 380 1580 330 1580 {lab=qb}
N 800 1380 800 1350 {lab=vdd}
N 800 1580 800 1610 {lab=vss}
N 800 1350 800 1300 {lab=vdd}
N 800 1610 800 1780 {lab=vss}
N 800 1410 800 1430 {lab=y}
N 800 1430 800 1450 {lab=y}
N 800 1510 800 1530 {lab=n2}
N 800 1530 800 1550 {lab=n2}
N 800 1480 890 1480 {lab=vss}
N 420 1530 600 1530 {lab=x}
N 600 1530 700 1530 {lab=x}
N 700 1530 700 1480 {lab=x}
N 700 1480 760 1480 {lab=x}
N 1180 1380 1180 1350 {lab=vdd}
N 1180 1580 1180 1610 {lab=vss}
N 1180 1350 1180 1300 {lab=vdd}
N 1180 1610 1180 1780 {lab=vss}
N 1180 1410 1180 1430 {lab=qb}
N 1180 1430 1180 1450 {lab=qb}
N 1180 1510 1180 1530 {lab=n3}
N 1180 1530 1180 1550 {lab=n3}
N 1180 1480 1270 1480 {lab=vss}
N 1140 1380 1090 1380 {lab=y}
N 1090 1380 1090 1430 {lab=y}
N 1090 1430 1090 1580 {lab=y}
N 1090 1580 1140 1580 {lab=y}
N 800 1430 1000 1430 {lab=y}
N 1000 1430 1090 1430 {lab=y}
N 1180 1430 1380 1430 {lab=qb}
N 1380 1430 1440 1430 {lab=qb}
N 1440 1430 1440 1530 {lab=qb}
N 1440 1530 1440 1730 {lab=qb}
N 1440 1730 330 1730 {lab=qb}
N 1560 1580 1560 1610 {lab=vss}
N 1560 1610 1560 1780 {lab=vss}
N 1840 1630 1840 1780 {lab=vss}
N 2170 1480 2170 1450 {lab=vdd}
N 2170 1580 2170 1610 {lab=vss}
N 2170 1450 2170 1300 {lab=vdd}
N 2170 1610 2170 1780 {lab=vss}
N 2170 1510 2170 1530 {lab=out}
N 2170 1530 2170 1550 {lab=out}
N 2130 1480 2080 1480 {lab=qb}
N 2080 1480 2080 1530 {lab=qb}
N 2080 1530 2080 1580 {lab=qb}
N 2080 1580 2130 1580 {lab=qb}
N 1440 1530 1560 1530 {lab=qb}
N 1560 1530 1560 1550 {lab=qb}
N 1560 1530 1840 1530 {lab=qb}
N 1840 1530 1840 1570 {lab=qb}
N 1840 1530 2080 1530 {lab=qb}
N 2480 1630 2480 1780 {lab=vss}
N 2170 1530 2480 1530 {lab=out}
N 2480 1530 2480 1570 {lab=out}
N 2480 1530 2700 1530 {lab=out}
N 300 1300 420 1300 {lab=vdd}
N 420 1300 800 1300 {lab=vdd}
N 800 1300 1180 1300 {lab=vdd}
N 1180 1300 2170 1300 {lab=vdd}
N 300 1780 420 1780 {lab=vss}
N 420 1780 800 1780 {lab=vss}
N 800 1780 1180 1780 {lab=vss}
N 1180 1780 1560 1780 {lab=vss}
N 1560 1780 1840 1780 {lab=vss}
N 1840 1780 2170 1780 {lab=vss}
N 2170 1780 2480 1780 {lab=vss}
T {cml to cmos converter and clock driver} 0 -70 0 0 0.3 0.3 {}
T {coupling, the cml common
mode is far above the trip
point} 70 160 0 0 0.2 0.2 {}
T {supply switch, wide so the
first trip point stays with
the second} 525 55 0 0 0.2 0.2 {}
T {first gain stage, 2:1 puts
the trip point mid-supply} 525 194 0 0 0.2 0.2 {}
T {as m2} 525 265 0 0 0.2 0.2 {}
T {20 kohm, biases the input
at the trip point; narrow,
for less capacitance on
ap and bp} 830 300 0 0 0.2 0.2 {}
T {holds the clock low in
power-down} 1225 265 0 0 0.2 0.2 {}
T {second gain stage, sized
as the first} 1625 165 0 0 0.2 0.2 {}
T {as m8} 1625 265 0 0 0.2 0.2 {}
T {drives the four clock
gates, full swing at ss_hot} 2025 165 0 0 0.2 0.2 {}
T {as m10} 2025 265 0 0 0.2 0.2 {}
T {local wiring} 2330 293 0 0 0.2 0.2 {}
T {also clocks the output's
synchroniser} 2470 250 0 0 0.2 0.2 {}
T {dummy converter on inn} 0 640 0 0 0.3 0.3 {}
T {as c1} 120 780 0 0 0.2 0.2 {}
T {dummy, loads outin as
outip is loaded} 525 794 0 0 0.2 0.2 {}
T {as m4} 525 865 0 0 0.2 0.2 {}
T {as r1} 830 920 0 0 0.2 0.2 {}
T {as m6} 1225 865 0 0 0.2 0.2 {}
T {tspc divide-by-2 and output driver} 0 1220 0 0 0.3 0.3 {}
T {tspc stages, twice the nmos
for the slower holes} 525 1365 0 0 0.2 0.2 {}
T {as m12} 525 1494 0 0 0.2 0.2 {}
T {tspc stages, small for the
1.3 GHz toggle} 525 1565 0 0 0.2 0.2 {}
T {as m12} 905 1365 0 0 0.2 0.2 {}
T {as m14} 905 1494 0 0 0.2 0.2 {}
T {as m14} 905 1565 0 0 0.2 0.2 {}
T {as m12} 1285 1365 0 0 0.2 0.2 {}
T {as m14} 1285 1494 0 0 0.2 0.2 {}
T {as m14} 1285 1565 0 0 0.2 0.2 {}
T {power-down, gives qb a
level while the clock
stands still} 1665 1565 0 0 0.2 0.2 {}
T {local wiring} 1920 1593 0 0 0.2 0.2 {}
T {drives the seven clock pins
of the static divider} 2275 1465 0 0 0.2 0.2 {}
T {as m22} 2275 1565 0 0 0.2 0.2 {}
T {wire to the static
divider} 2560 1593 0 0 0.2 0.2 {}
T {self-biased converter} 330 -35 0 0 0.25 0.25 {}
T {clamp} 1060 -35 0 0 0.25 0.25 {}
T {second gain stage} 1430 -35 0 0 0.25 0.25 {}
T {clock driver} 1830 -35 0 0 0.25 0.25 {}
T {stage 1} 330 1265 0 0 0.25 0.25 {}
T {stage 2} 710 1265 0 0 0.25 0.25 {}
T {stage 3} 1090 1265 0 0 0.25 0.25 {}
T {power-down} 1480 1265 0 0 0.25 0.25 {}
T {output driver} 2080 1265 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 480 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p3 lab=pd}
C {ipin.sym} 0 230 0 0 {name=p4 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 150 230 3 1 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X text_size_5=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 80 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 180 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l1 lab=vsw}
C {lab_pin.sym} 510 180 0 1 {name=l2 lab=vdd}
C {lab_wire.sym} 260 230 0 0 {name=l3 lab=ap}
C {sg13g2_pr/rppd.sym} 700 330 2 1 {name=R1 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 280 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 280 0 0 {name=l4 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 180 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 280 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1300 230 0 0 {name=l5 lab=bp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 180 0 0 {name=M10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 280 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1720 230 0 0 {name=l6 lab=cp}
C {sg13g2_pr/cap_cpara.sym} 2250 300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {opin.sym} 2520 230 0 0 {name=p7 lab=clk}
C {ipin.sym} 0 830 0 0 {name=p5 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 150 830 3 1 {name=C2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X text_size_5=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 700 0 0 {name=l8 lab=vsw}
C {lab_pin.sym} 510 780 0 1 {name=l9 lab=vdd}
C {lab_wire.sym} 260 830 0 0 {name=l10 lab=an}
C {sg13g2_pr/rppd.sym} 700 930 2 1 {name=R2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 880 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 880 0 0 {name=l11 lab=pd}
C {lab_wire.sym} 960 830 0 0 {name=l12 lab=bn}
C {lab_pin.sym} 300 1080 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 300 1300 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 300 1780 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1380 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1480 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1580 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1430 0 1 {name=l16 lab=n1}
C {lab_pin.sym} 510 1480 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 380 1480 0 0 {name=l18 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1380 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1480 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1580 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1530 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 890 1480 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 760 1380 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 760 1580 0 0 {name=l22 lab=clk}
C {lab_wire.sym} 600 1530 0 0 {name=l23 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1380 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1480 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1580 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1530 0 1 {name=l24 lab=n3}
C {lab_pin.sym} 1270 1480 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1140 1480 0 0 {name=l26 lab=clk}
C {lab_wire.sym} 1000 1430 0 0 {name=l27 lab=y}
C {lab_wire.sym} 1380 1430 0 0 {name=l28 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1580 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1580 0 0 {name=l29 lab=pd}
C {sg13g2_pr/cap_cpara.sym} 1840 1600 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 1480 0 0 {name=M22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1580 0 0 {name=M23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2480 1600 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {opin.sym} 2700 1530 0 0 {name=p6 lab=out}
