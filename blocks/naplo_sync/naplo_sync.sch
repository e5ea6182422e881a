v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 0 1420 0 {lab=vdd}
N -100 160 900 160 {lab=en}
N -100 500 1280 500 {lab=vss}
N -100 860 160 860 {lab=slow}
N 0 600 200 600 {lab=vdd}
N 0 1100 200 1100 {lab=vss}
N 160 800 160 860 {lab=slow}
N 160 860 160 920 {lab=slow}
N 200 600 200 770 {lab=vdd}
N 200 600 480 600 {lab=vdd}
N 200 800 260 800 {lab=vdd}
N 200 830 200 860 {lab=slowb}
N 200 860 200 890 {lab=slowb}
N 200 860 300 860 {lab=slowb}
N 200 920 260 920 {lab=vss}
N 200 950 200 1100 {lab=vss}
N 200 1100 320 1100 {lab=vss}
N 300 860 320 860 {lab=slowb}
N 320 860 440 860 {lab=slowb}
N 320 920 320 1100 {lab=vss}
N 320 1100 480 1100 {lab=vss}
N 440 800 440 860 {lab=slowb}
N 440 860 440 920 {lab=slowb}
N 480 600 480 770 {lab=vdd}
N 480 600 1460 600 {lab=vdd}
N 480 800 540 800 {lab=vdd}
N 480 830 480 860 {lab=slowr}
N 480 860 480 890 {lab=slowr}
N 480 860 600 860 {lab=slowr}
N 480 920 540 920 {lab=vss}
N 480 950 480 1100 {lab=vss}
N 480 1100 600 1100 {lab=vss}
N 600 860 680 860 {lab=slowr}
N 600 920 600 1100 {lab=vss}
N 600 1100 1260 1100 {lab=vss}
N 840 210 900 210 {lab=vss}
N 900 160 900 180 {lab=en}
N 900 160 1140 160 {lab=en}
N 900 240 900 260 {lab=m1}
N 900 260 1140 260 {lab=m1}
N 910 810 970 810 {lab=vss}
N 970 760 970 780 {lab=m1}
N 970 760 1210 760 {lab=m1}
N 970 840 970 860 {lab=mf1}
N 970 860 1210 860 {lab=mf1}
N 1140 160 1140 180 {lab=en}
N 1140 210 1200 210 {lab=vdd}
N 1140 240 1140 260 {lab=m1}
N 1140 260 1190 260 {lab=m1}
N 1190 260 1210 260 {lab=m1}
N 1200 920 1260 920 {lab=vss}
N 1210 260 1210 760 {lab=m1}
N 1210 260 1280 260 {lab=m1}
N 1210 760 1210 780 {lab=m1}
N 1210 810 1270 810 {lab=vdd}
N 1210 840 1210 860 {lab=mf1}
N 1210 860 1260 860 {lab=mf1}
N 1260 860 1260 890 {lab=mf1}
N 1260 860 1400 860 {lab=mf1}
N 1260 950 1260 1100 {lab=vss}
N 1260 1100 1460 1100 {lab=vss}
N 1280 260 1380 260 {lab=m1}
N 1280 320 1280 500 {lab=vss}
N 1280 500 1420 500 {lab=vss}
N 1380 200 1380 260 {lab=m1}
N 1380 260 1380 320 {lab=m1}
N 1400 700 1460 700 {lab=vdd}
N 1400 800 1460 800 {lab=vdd}
N 1400 860 1460 860 {lab=mf1}
N 1400 920 1460 920 {lab=vss}
N 1420 0 1420 170 {lab=vdd}
N 1420 0 2340 0 {lab=vdd}
N 1420 200 1480 200 {lab=vdd}
N 1420 230 1420 260 {lab=mb1}
N 1420 260 1420 290 {lab=mb1}
N 1420 260 1560 260 {lab=mb1}
N 1420 320 1480 320 {lab=vss}
N 1420 350 1420 500 {lab=vss}
N 1420 500 1640 500 {lab=vss}
N 1460 600 1460 670 {lab=vdd}
N 1460 600 4000 600 {lab=vdd}
N 1460 730 1460 750 {lab=mx1}
N 1460 750 1460 770 {lab=mx1}
N 1460 830 1460 860 {lab=mf1}
N 1460 860 1460 890 {lab=mf1}
N 1460 950 1460 1100 {lab=vss}
N 1460 1100 3800 1100 {lab=vss}
N 1500 700 1560 700 {lab=mb1}
N 1500 920 1560 920 {lab=mb1}
N 1560 260 1560 700 {lab=mb1}
N 1560 260 1620 260 {lab=mb1}
N 1560 700 1560 920 {lab=mb1}
N 1620 260 1640 260 {lab=mb1}
N 1640 260 1720 260 {lab=mb1}
N 1640 320 1640 500 {lab=vss}
N 1640 500 2340 500 {lab=vss}
N 1720 160 1720 260 {lab=mb1}
N 1720 160 1860 160 {lab=mb1}
N 1800 210 1860 210 {lab=vss}
N 1860 160 1860 180 {lab=mb1}
N 1860 160 2100 160 {lab=mb1}
N 1860 240 1860 260 {lab=sl1}
N 1860 260 2100 260 {lab=sl1}
N 1870 810 1930 810 {lab=vss}
N 1930 760 1930 780 {lab=sl1}
N 1930 760 2170 760 {lab=sl1}
N 1930 840 1930 860 {lab=qf1}
N 1930 860 2170 860 {lab=qf1}
N 2100 160 2100 180 {lab=mb1}
N 2100 210 2160 210 {lab=vdd}
N 2100 240 2100 260 {lab=sl1}
N 2100 260 2150 260 {lab=sl1}
N 2150 260 2170 260 {lab=sl1}
N 2170 260 2170 760 {lab=sl1}
N 2170 260 2240 260 {lab=sl1}
N 2170 760 2170 780 {lab=sl1}
N 2170 810 2230 810 {lab=vdd}
N 2170 840 2170 860 {lab=qf1}
N 2170 860 2920 860 {lab=qf1}
N 2240 100 2240 260 {lab=sl1}
N 2240 100 2300 100 {lab=sl1}
N 2240 260 2240 320 {lab=sl1}
N 2240 320 2300 320 {lab=sl1}
N 2340 0 2340 70 {lab=vdd}
N 2340 0 2780 0 {lab=vdd}
N 2340 100 2400 100 {lab=vdd}
N 2340 130 2340 150 {lab=sx1}
N 2340 150 2340 170 {lab=sx1}
N 2340 200 2400 200 {lab=vdd}
N 2340 230 2340 260 {lab=q1}
N 2340 260 2340 290 {lab=q1}
N 2340 260 2540 260 {lab=q1}
N 2340 320 2400 320 {lab=vss}
N 2340 350 2340 500 {lab=vss}
N 2340 500 2540 500 {lab=vss}
N 2540 260 2540 290 {lab=q1}
N 2540 260 2620 260 {lab=q1}
N 2540 320 2600 320 {lab=vss}
N 2540 350 2540 500 {lab=vss}
N 2540 500 2640 500 {lab=vss}
N 2620 260 2640 260 {lab=q1}
N 2640 260 2740 260 {lab=q1}
N 2640 320 2640 500 {lab=vss}
N 2640 500 2780 500 {lab=vss}
N 2740 200 2740 260 {lab=q1}
N 2740 260 2740 320 {lab=q1}
N 2780 0 2780 170 {lab=vdd}
N 2780 0 3060 0 {lab=vdd}
N 2780 200 2840 200 {lab=vdd}
N 2780 230 2780 260 {lab=qf1}
N 2780 260 2780 290 {lab=qf1}
N 2780 260 2900 260 {lab=qf1}
N 2780 320 2840 320 {lab=vss}
N 2780 350 2780 500 {lab=vss}
N 2780 500 3060 500 {lab=vss}
N 2900 260 2920 260 {lab=qf1}
N 2920 260 2920 860 {lab=qf1}
N 2920 260 3020 260 {lab=qf1}
N 3020 200 3020 260 {lab=qf1}
N 3020 260 3020 320 {lab=qf1}
N 3060 0 3060 170 {lab=vdd}
N 3060 0 3960 0 {lab=vdd}
N 3060 200 3120 200 {lab=vdd}
N 3060 230 3060 260 {lab=d2}
N 3060 260 3060 290 {lab=d2}
N 3060 260 3180 260 {lab=d2}
N 3060 320 3120 320 {lab=vss}
N 3060 350 3060 500 {lab=vss}
N 3060 500 3200 500 {lab=vss}
N 3180 260 3200 260 {lab=d2}
N 3200 260 3300 260 {lab=d2}
N 3200 320 3200 500 {lab=vss}
N 3200 500 3820 500 {lab=vss}
N 3300 160 3300 260 {lab=d2}
N 3300 160 3440 160 {lab=d2}
N 3380 210 3440 210 {lab=vss}
N 3440 160 3440 180 {lab=d2}
N 3440 160 3680 160 {lab=d2}
N 3440 240 3440 260 {lab=m2}
N 3440 260 3680 260 {lab=m2}
N 3450 810 3510 810 {lab=vss}
N 3510 760 3510 780 {lab=m2}
N 3510 760 3750 760 {lab=m2}
N 3510 840 3510 860 {lab=mf2}
N 3510 860 3750 860 {lab=mf2}
N 3680 160 3680 180 {lab=d2}
N 3680 210 3740 210 {lab=vdd}
N 3680 240 3680 260 {lab=m2}
N 3680 260 3730 260 {lab=m2}
N 3730 260 3750 260 {lab=m2}
N 3740 920 3800 920 {lab=vss}
N 3750 260 3750 760 {lab=m2}
N 3750 260 3820 260 {lab=m2}
N 3750 760 3750 780 {lab=m2}
N 3750 810 3810 810 {lab=vdd}
N 3750 840 3750 860 {lab=mf2}
N 3750 860 3800 860 {lab=mf2}
N 3800 860 3800 890 {lab=mf2}
N 3800 860 3940 860 {lab=mf2}
N 3800 950 3800 1100 {lab=vss}
N 3800 1100 4000 1100 {lab=vss}
N 3820 260 3920 260 {lab=m2}
N 3820 320 3820 500 {lab=vss}
N 3820 500 3960 500 {lab=vss}
N 3920 200 3920 260 {lab=m2}
N 3920 260 3920 320 {lab=m2}
N 3940 700 4000 700 {lab=vdd}
N 3940 800 4000 800 {lab=vdd}
N 3940 860 4000 860 {lab=mf2}
N 3940 920 4000 920 {lab=vss}
N 3960 0 3960 170 {lab=vdd}
N 3960 0 4880 0 {lab=vdd}
N 3960 200 4020 200 {lab=vdd}
N 3960 230 3960 260 {lab=mb2}
N 3960 260 3960 290 {lab=mb2}
N 3960 260 4100 260 {lab=mb2}
N 3960 320 4020 320 {lab=vss}
N 3960 350 3960 500 {lab=vss}
N 3960 500 4180 500 {lab=vss}
N 4000 600 4000 670 {lab=vdd}
N 4000 600 6340 600 {lab=vdd}
N 4000 730 4000 750 {lab=mx2}
N 4000 750 4000 770 {lab=mx2}
N 4000 830 4000 860 {lab=mf2}
N 4000 860 4000 890 {lab=mf2}
N 4000 950 4000 1100 {lab=vss}
N 4000 1100 6340 1100 {lab=vss}
N 4040 700 4100 700 {lab=mb2}
N 4040 920 4100 920 {lab=mb2}
N 4100 260 4100 700 {lab=mb2}
N 4100 260 4160 260 {lab=mb2}
N 4100 700 4100 920 {lab=mb2}
N 4160 260 4180 260 {lab=mb2}
N 4180 260 4260 260 {lab=mb2}
N 4180 320 4180 500 {lab=vss}
N 4180 500 4880 500 {lab=vss}
N 4260 160 4260 260 {lab=mb2}
N 4260 160 4400 160 {lab=mb2}
N 4340 210 4400 210 {lab=vss}
N 4400 160 4400 180 {lab=mb2}
N 4400 160 4640 160 {lab=mb2}
N 4400 240 4400 260 {lab=sl2}
N 4400 260 4640 260 {lab=sl2}
N 4410 810 4470 810 {lab=vss}
N 4470 760 4470 780 {lab=sl2}
N 4470 760 4710 760 {lab=sl2}
N 4470 840 4470 860 {lab=qf2}
N 4470 860 4710 860 {lab=qf2}
N 4640 160 4640 180 {lab=mb2}
N 4640 210 4700 210 {lab=vdd}
N 4640 240 4640 260 {lab=sl2}
N 4640 260 4690 260 {lab=sl2}
N 4690 260 4710 260 {lab=sl2}
N 4710 260 4710 760 {lab=sl2}
N 4710 260 4780 260 {lab=sl2}
N 4710 760 4710 780 {lab=sl2}
N 4710 810 4770 810 {lab=vdd}
N 4710 840 4710 860 {lab=qf2}
N 4710 860 5460 860 {lab=qf2}
N 4780 100 4780 260 {lab=sl2}
N 4780 100 4840 100 {lab=sl2}
N 4780 260 4780 320 {lab=sl2}
N 4780 320 4840 320 {lab=sl2}
N 4880 0 4880 70 {lab=vdd}
N 4880 0 5320 0 {lab=vdd}
N 4880 100 4940 100 {lab=vdd}
N 4880 130 4880 150 {lab=sx2}
N 4880 150 4880 170 {lab=sx2}
N 4880 200 4940 200 {lab=vdd}
N 4880 230 4880 260 {lab=q2}
N 4880 260 4880 290 {lab=q2}
N 4880 260 5080 260 {lab=q2}
N 4880 320 4940 320 {lab=vss}
N 4880 350 4880 500 {lab=vss}
N 4880 500 5080 500 {lab=vss}
N 5080 260 5080 290 {lab=q2}
N 5080 260 5160 260 {lab=q2}
N 5080 320 5140 320 {lab=vss}
N 5080 350 5080 500 {lab=vss}
N 5080 500 5180 500 {lab=vss}
N 5160 260 5180 260 {lab=q2}
N 5180 260 5280 260 {lab=q2}
N 5180 320 5180 500 {lab=vss}
N 5180 500 5320 500 {lab=vss}
N 5280 200 5280 260 {lab=q2}
N 5280 260 5280 320 {lab=q2}
N 5320 0 5320 170 {lab=vdd}
N 5320 0 5600 0 {lab=vdd}
N 5320 200 5380 200 {lab=vdd}
N 5320 230 5320 260 {lab=qf2}
N 5320 260 5320 290 {lab=qf2}
N 5320 260 5440 260 {lab=qf2}
N 5320 320 5380 320 {lab=vss}
N 5320 350 5320 500 {lab=vss}
N 5320 500 5600 500 {lab=vss}
N 5440 260 5460 260 {lab=qf2}
N 5460 260 5460 860 {lab=qf2}
N 5460 260 5560 260 {lab=qf2}
N 5560 200 5560 260 {lab=qf2}
N 5560 260 5560 320 {lab=qf2}
N 5600 0 5600 170 {lab=vdd}
N 5600 0 5940 0 {lab=vdd}
N 5600 200 5660 200 {lab=vdd}
N 5600 230 5600 260 {lab=d3}
N 5600 260 5600 290 {lab=d3}
N 5600 260 5720 260 {lab=d3}
N 5600 320 5660 320 {lab=vss}
N 5600 350 5600 500 {lab=vss}
N 5600 500 5740 500 {lab=vss}
N 5720 260 5740 260 {lab=d3}
N 5740 260 5840 260 {lab=d3}
N 5740 320 5740 500 {lab=vss}
N 5740 500 5940 500 {lab=vss}
N 5840 100 5840 260 {lab=d3}
N 5840 100 5900 100 {lab=d3}
N 5840 260 5840 320 {lab=d3}
N 5840 320 5900 320 {lab=d3}
N 5940 0 5940 70 {lab=vdd}
N 5940 0 6300 0 {lab=vdd}
N 5940 100 6000 100 {lab=vdd}
N 5940 130 5940 150 {lab=n1}
N 5940 150 5940 170 {lab=n1}
N 5940 200 6000 200 {lab=vdd}
N 5940 230 5940 260 {lab=x}
N 5940 260 5940 290 {lab=x}
N 5940 260 6080 260 {lab=x}
N 5940 320 6000 320 {lab=vss}
N 5940 350 5940 500 {lab=vss}
N 5940 500 6100 500 {lab=vss}
N 6080 260 6100 260 {lab=x}
N 6100 260 6220 260 {lab=x}
N 6100 320 6100 500 {lab=vss}
N 6100 500 6300 500 {lab=vss}
N 6220 260 6220 320 {lab=x}
N 6220 320 6260 320 {lab=x}
N 6240 860 6300 860 {lab=pd}
N 6300 0 6300 170 {lab=vdd}
N 6300 0 6660 0 {lab=vdd}
N 6300 200 6360 200 {lab=vdd}
N 6300 230 6300 260 {lab=y}
N 6300 260 6300 290 {lab=y}
N 6300 260 6440 260 {lab=y}
N 6300 320 6360 320 {lab=vss}
N 6300 350 6300 370 {lab=n2}
N 6300 370 6300 390 {lab=n2}
N 6300 420 6360 420 {lab=vss}
N 6300 450 6300 500 {lab=vss}
N 6300 500 6460 500 {lab=vss}
N 6300 800 6300 860 {lab=pd}
N 6300 860 6300 920 {lab=pd}
N 6340 600 6340 770 {lab=vdd}
N 6340 600 6700 600 {lab=vdd}
N 6340 800 6400 800 {lab=vdd}
N 6340 830 6340 860 {lab=pdb}
N 6340 860 6340 890 {lab=pdb}
N 6340 860 6460 860 {lab=pdb}
N 6340 920 6400 920 {lab=vss}
N 6340 950 6340 1100 {lab=vss}
N 6340 1100 7220 1100 {lab=vss}
N 6440 260 6460 260 {lab=y}
N 6460 260 6560 260 {lab=y}
N 6460 320 6460 500 {lab=vss}
N 6460 500 6660 500 {lab=vss}
N 6460 860 6620 860 {lab=pdb}
N 6560 200 6560 260 {lab=y}
N 6560 200 6620 200 {lab=y}
N 6560 260 6560 420 {lab=y}
N 6560 420 6620 420 {lab=y}
N 6620 800 6620 860 {lab=pdb}
N 6620 800 6660 800 {lab=pdb}
N 6660 0 6660 170 {lab=vdd}
N 6660 0 7140 0 {lab=vdd}
N 6660 200 6720 200 {lab=vdd}
N 6660 230 6660 260 {lab=qt}
N 6660 260 6660 290 {lab=qt}
N 6660 260 6800 260 {lab=qt}
N 6660 320 6720 320 {lab=vss}
N 6660 350 6660 370 {lab=n3}
N 6660 370 6660 390 {lab=n3}
N 6660 420 6720 420 {lab=vss}
N 6660 450 6660 500 {lab=vss}
N 6660 500 6820 500 {lab=vss}
N 6700 600 6700 770 {lab=vdd}
N 6700 600 7220 600 {lab=vdd}
N 6700 800 6760 800 {lab=vdd}
N 6700 830 6700 860 {lab=qt}
N 6700 860 6940 860 {lab=qt}
N 6800 260 6820 260 {lab=qt}
N 6820 260 6940 260 {lab=qt}
N 6820 320 6820 500 {lab=vss}
N 6820 500 7140 500 {lab=vss}
N 6940 260 6940 860 {lab=qt}
N 6940 260 7100 260 {lab=qt}
N 6940 860 7220 860 {lab=qt}
N 7100 200 7100 260 {lab=qt}
N 7100 260 7100 320 {lab=qt}
N 7140 0 7140 170 {lab=vdd}
N 7140 200 7200 200 {lab=vdd}
N 7140 230 7140 260 {lab=s}
N 7140 260 7140 290 {lab=s}
N 7140 260 7300 260 {lab=s}
N 7140 320 7200 320 {lab=vss}
N 7140 350 7140 500 {lab=vss}
N 7140 500 7300 500 {lab=vss}
N 7160 800 7220 800 {lab=vdd}
N 7160 920 7220 920 {lab=vss}
N 7220 600 7220 770 {lab=vdd}
N 7220 600 7560 600 {lab=vdd}
N 7220 830 7220 860 {lab=qt}
N 7220 860 7220 890 {lab=qt}
N 7220 950 7220 1100 {lab=vss}
N 7220 1100 7560 1100 {lab=vss}
N 7260 800 7260 860 {lab=s}
N 7260 860 7260 920 {lab=s}
N 7260 860 7440 860 {lab=s}
N 7300 260 7440 260 {lab=s}
N 7300 320 7300 500 {lab=vss}
N 7440 260 7440 860 {lab=s}
N 7440 260 7620 260 {lab=s}
N 7440 860 7520 860 {lab=s}
N 7520 800 7520 860 {lab=s}
N 7520 860 7520 920 {lab=s}
N 7560 600 7560 770 {lab=vdd}
N 7560 800 7620 800 {lab=vdd}
N 7560 830 7560 860 {lab=sb}
N 7560 860 7560 890 {lab=sb}
N 7560 860 7720 860 {lab=sb}
N 7560 920 7620 920 {lab=vss}
N 7560 950 7560 1100 {lab=vss}
N 7560 1100 7720 1100 {lab=vss}
N 7720 860 7820 860 {lab=sb}
N 7720 920 7720 1100 {lab=vss}
T {estimated wiring} 330 960 0 0 0.2 0.2 {}
T {estimated wiring} 610 960 0 0 0.2 0.2 {}
T {slow clock restorers} 120 560 0 0 0.25 0.25 {}
T {restore the divider's clock edges
with a light load on it} 230 630 0 0 0.2 0.2 {}
T {estimated wiring} 1290 360 0 0 0.2 0.2 {}
T {estimated wiring} 1650 360 0 0 0.2 0.2 {}
T {estimated wiring} 2650 360 0 0 0.2 0.2 {}
T {estimated wiring} 3210 360 0 0 0.2 0.2 {}
T {strong loop when the master closes,
so a decision near the clock edge
resolves fast} 920 30 0 0 0.2 0.2 {}
T {wide for the strong loop,
clears the master with pd} 1280 620 0 0 0.2 0.2 {}
T {forces q low with pd} 2360 15 0 0 0.2 0.2 {}
T {drives the next stage from the
feedback node, so the slave loop
carries no output load} 3080 30 0 0 0.2 0.2 {}
T {master loop} 1230 560 0 0 0.25 0.25 {}
T {slave loop} 1900 560 0 0 0.25 0.25 {}
T {first flop} 960 -130 0 0 0.3 0.3 {}
T {master} 960 -80 0 0 0.25 0.25 {}
T {slave} 1800 -80 0 0 0.25 0.25 {}
T {estimated wiring} 3830 360 0 0 0.2 0.2 {}
T {estimated wiring} 4190 360 0 0 0.2 0.2 {}
T {estimated wiring} 5190 360 0 0 0.2 0.2 {}
T {estimated wiring} 5750 360 0 0 0.2 0.2 {}
T {as the first flop} 3460 30 0 0 0.2 0.2 {}
T {as m14} 3820 620 0 0 0.2 0.2 {}
T {as m22} 4900 15 0 0 0.2 0.2 {}
T {as m30} 5620 30 0 0 0.2 0.2 {}
T {master loop} 3770 560 0 0 0.25 0.25 {}
T {slave loop} 4440 560 0 0 0.25 0.25 {}
T {second flop} 3500 -130 0 0 0.3 0.3 {}
T {master} 3500 -80 0 0 0.25 0.25 {}
T {slave} 4340 -80 0 0 0.25 0.25 {}
T {estimated wiring} 6110 360 0 0 0.2 0.2 {}
T {estimated wiring} 6470 360 0 0 0.2 0.2 {}
T {estimated wiring} 6830 360 0 0 0.2 0.2 {}
T {retiming on the fast clock} 5840 -130 0 0 0.3 0.3 {}
T {stage 1} 5880 -80 0 0 0.25 0.25 {}
T {sized as the divider's tspc
stage on the same clock} 5960 20 0 0 0.2 0.2 {}
T {stage 2} 6240 -80 0 0 0.25 0.25 {}
T {stage 3} 6600 -80 0 0 0.25 0.25 {}
T {power-down} 6200 560 0 0 0.25 0.25 {}
T {clears the stage in power-down,
while the clock is held low} 6720 620 0 0 0.2 0.2 {}
T {estimated wiring} 7310 360 0 0 0.2 0.2 {}
T {estimated wiring} 7730 960 0 0 0.2 0.2 {}
T {6 um: drive the cml masters of up to
two gates and 20 ff of wire at ss_hot} 7160 20 0 0 0.2 0.2 {}
T {as m82} 7580 620 0 0 0.2 0.2 {}
T {outputs} 7040 -130 0 0 0.3 0.3 {}
T {weak keeper: holds qt while the clock
rests, and gives the node a dc path} 6960 620 0 0 0.2 0.2 {}
C {iopin.sym} -100 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 500 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 160 0 0 {name=p3 lab=en}
C {ipin.sym} -100 340 0 0 {name=p4 lab=fast}
C {ipin.sym} -100 400 0 0 {name=p5 lab=pd}
C {ipin.sym} -100 860 0 0 {name=p6 lab=slow}
C {lab_pin.sym} 0 600 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 1100 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 800 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 920 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 800 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 260 920 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 890 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 800 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 920 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 800 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 540 920 0 1 {name=l6 lab=vss}
C {lab_wire.sym} 300 860 0 0 {name=l7 lab=slowb}
C {sg13g2_pr/cap_cpara.sym} 600 890 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 680 860 0 1 {name=l8 lab=slowr}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 210 0 1 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 210 2 1 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 210 0 1 {name=l9 lab=slowb}
C {lab_pin.sym} 1100 210 0 0 {name=l10 lab=slowr}
C {lab_pin.sym} 840 210 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1200 210 0 1 {name=l12 lab=vdd}
C {lab_wire.sym} 1190 260 0 0 {name=l13 lab=m1}
C {sg13g2_pr/cap_cpara.sym} 1280 290 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1480 320 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 700 0 1 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 800 0 1 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 920 0 1 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 920 0 1 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l16 lab=mx1}
C {lab_pin.sym} 1500 800 0 1 {name=l17 lab=pd}
C {lab_pin.sym} 1300 920 0 1 {name=l18 lab=pd}
C {lab_pin.sym} 1400 700 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1400 800 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1400 920 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1200 920 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 810 2 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 810 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 810 0 1 {name=l23 lab=slowr}
C {lab_pin.sym} 1170 810 0 0 {name=l24 lab=slowb}
C {lab_pin.sym} 910 810 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1270 810 0 1 {name=l26 lab=vdd}
C {lab_wire.sym} 1400 860 0 0 {name=l27 lab=mf1}
C {sg13g2_pr/cap_cpara.sym} 1640 290 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_wire.sym} 1620 260 0 0 {name=l28 lab=mb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 210 0 1 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 210 2 1 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 210 0 1 {name=l29 lab=slowr}
C {lab_pin.sym} 2060 210 0 0 {name=l30 lab=slowb}
C {lab_pin.sym} 1800 210 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2160 210 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 100 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 200 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 320 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 320 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 150 0 1 {name=l33 lab=sx1}
C {lab_pin.sym} 2300 200 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 2500 320 0 0 {name=l35 lab=pd}
C {lab_pin.sym} 2400 100 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 2400 200 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2400 320 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2600 320 0 1 {name=l39 lab=vss}
C {lab_wire.sym} 2150 260 0 0 {name=l40 lab=sl1}
C {sg13g2_pr/cap_cpara.sym} 2640 290 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 320 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 200 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2840 320 0 1 {name=l42 lab=vss}
C {lab_wire.sym} 2620 260 0 0 {name=l43 lab=q1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 200 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 320 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 200 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 3120 320 0 1 {name=l45 lab=vss}
C {lab_wire.sym} 2900 260 0 0 {name=l46 lab=qf1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 810 2 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 810 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 810 0 1 {name=l47 lab=slowb}
C {lab_pin.sym} 2130 810 0 0 {name=l48 lab=slowr}
C {lab_pin.sym} 1870 810 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2230 810 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 3200 290 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 3180 260 0 0 {name=l51 lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 210 0 1 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 210 2 1 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 210 0 1 {name=l52 lab=slowb}
C {lab_pin.sym} 3640 210 0 0 {name=l53 lab=slowr}
C {lab_pin.sym} 3380 210 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 3740 210 0 1 {name=l55 lab=vdd}
C {lab_wire.sym} 3730 260 0 0 {name=l56 lab=m2}
C {sg13g2_pr/cap_cpara.sym} 3820 290 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 200 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 320 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 200 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 4020 320 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 700 0 1 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4020 800 0 1 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 920 0 1 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 920 0 1 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4000 750 0 1 {name=l59 lab=mx2}
C {lab_pin.sym} 4040 800 0 1 {name=l60 lab=pd}
C {lab_pin.sym} 3840 920 0 1 {name=l61 lab=pd}
C {lab_pin.sym} 3940 700 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 3940 800 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 3940 920 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 3740 920 0 0 {name=l65 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3530 810 2 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3730 810 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3550 810 0 1 {name=l66 lab=slowr}
C {lab_pin.sym} 3710 810 0 0 {name=l67 lab=slowb}
C {lab_pin.sym} 3450 810 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 3810 810 0 1 {name=l69 lab=vdd}
C {lab_wire.sym} 3940 860 0 0 {name=l70 lab=mf2}
C {sg13g2_pr/cap_cpara.sym} 4180 290 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_wire.sym} 4160 260 0 0 {name=l71 lab=mb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4420 210 0 1 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 210 2 1 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4440 210 0 1 {name=l72 lab=slowr}
C {lab_pin.sym} 4600 210 0 0 {name=l73 lab=slowb}
C {lab_pin.sym} 4340 210 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 4700 210 0 1 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 100 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 200 0 0 {name=M53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4860 320 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5060 320 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 150 0 1 {name=l76 lab=sx2}
C {lab_pin.sym} 4840 200 0 0 {name=l77 lab=pd}
C {lab_pin.sym} 5040 320 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 4940 100 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 4940 200 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 4940 320 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 5140 320 0 1 {name=l82 lab=vss}
C {lab_wire.sym} 4690 260 0 0 {name=l83 lab=sl2}
C {sg13g2_pr/cap_cpara.sym} 5180 290 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 200 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 320 0 0 {name=M57 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 200 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 5380 320 0 1 {name=l85 lab=vss}
C {lab_wire.sym} 5160 260 0 0 {name=l86 lab=q2}
C {sg13g2_pr/sg13_lv_pmos.sym} 5580 200 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5580 320 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5660 200 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 5660 320 0 1 {name=l88 lab=vss}
C {lab_wire.sym} 5440 260 0 0 {name=l89 lab=qf2}
C {sg13g2_pr/sg13_lv_nmos.sym} 4490 810 2 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4690 810 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4510 810 0 1 {name=l90 lab=slowb}
C {lab_pin.sym} 4670 810 0 0 {name=l91 lab=slowr}
C {lab_pin.sym} 4410 810 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 4770 810 0 1 {name=l93 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 5740 290 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 5720 260 0 0 {name=l94 lab=d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 5920 100 0 0 {name=M70 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5920 200 0 0 {name=M71 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5920 320 0 0 {name=M72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5940 150 0 1 {name=l95 lab=n1}
C {lab_pin.sym} 5900 200 0 0 {name=l96 lab=fast}
C {lab_pin.sym} 6000 100 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 6000 200 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 6000 320 0 1 {name=l99 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6100 290 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6280 200 0 0 {name=M73 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6280 320 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6280 420 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6300 370 0 1 {name=l100 lab=n2}
C {lab_pin.sym} 6260 200 0 0 {name=l101 lab=fast}
C {lab_pin.sym} 6260 420 0 0 {name=l102 lab=fast}
C {lab_pin.sym} 6360 200 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 6360 320 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 6360 420 0 1 {name=l105 lab=vss}
C {lab_wire.sym} 6080 260 0 0 {name=l106 lab=x}
C {sg13g2_pr/cap_cpara.sym} 6460 290 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6640 200 0 0 {name=M76 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6640 320 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6640 420 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6660 370 0 1 {name=l107 lab=n3}
C {lab_pin.sym} 6620 320 0 0 {name=l108 lab=fast}
C {lab_pin.sym} 6720 200 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 6720 320 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 6720 420 0 1 {name=l111 lab=vss}
C {lab_wire.sym} 6440 260 0 0 {name=l112 lab=y}
C {sg13g2_pr/cap_cpara.sym} 6820 290 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6320 800 0 0 {name=M80 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6320 920 0 0 {name=M81 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6400 800 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 6400 920 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 6240 860 0 0 {name=l115 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 6680 800 0 0 {name=M79 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6760 800 0 1 {name=l116 lab=vdd}
C {lab_wire.sym} 6460 860 0 0 {name=l117 lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 7120 200 0 0 {name=M82 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7120 320 0 0 {name=M83 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7200 200 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 7200 320 0 1 {name=l119 lab=vss}
C {lab_wire.sym} 6800 260 0 0 {name=l120 lab=qt}
C {sg13g2_pr/cap_cpara.sym} 7300 290 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {opin.sym} 7620 260 0 0 {name=p7 lab=s}
C {sg13g2_pr/sg13_lv_pmos.sym} 7540 800 0 0 {name=M84 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7540 920 0 0 {name=M85 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7620 800 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 7620 920 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7720 890 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {opin.sym} 7820 860 0 0 {name=p8 lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} 7240 800 0 1 {name=M86 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7240 920 0 1 {name=M87 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7160 800 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 7160 920 0 0 {name=l124 lab=vss}
