v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer} 0 -330 0 0 0.4 0.4 {}
T {clock buffer, keeps the load on in small} 160 -270 0 0 0.2 0.2 {}
T {drives seven flip-flops} 460 -240 0 0 0.2 0.2 {}
T {input wire to} 40 110 0 0 0.2 0.2 {}
T {the clock buffer} 40 130 0 0 0.2 0.2 {}
T {clock wire to} 400 110 0 0 0.2 0.2 {}
T {seven flip-flops} 400 130 0 0 0.2 0.2 {}
T {clock wire to} 700 110 0 0 0.2 0.2 {}
T {seven flip-flops} 700 130 0 0 0.2 0.2 {}
T {reset} 0 250 0 0 0.4 0.4 {}
T {reset polarity for the first stage} 160 575 0 0 0.2 0.2 {}
T {sync stage 1} 1020 -330 0 0 0.4 0.4 {}
T {pass gate, strong enough against the keeper at ss_hot} 1020 -270 0 0 0.2 0.2 {}
T {gate with reset, series nmos sized for the fall} 1490 -240 0 0 0.2 0.2 {}
T {weak keeper, a driver through a pass gate overrides it} 1530 575 0 0 0.2 0.2 {}
T {output gate with reset, wide series pmos} 2380 -270 0 0 0.2 0.2 {}
T {sync stage 2} 2800 -330 0 0 0.4 0.4 {}
T {master inverter} 3270 -240 0 0 0.2 0.2 {}
T {run_n} 4500 -330 0 0 0.4 0.4 {}
T {reset to six flip-flops} 4500 -270 0 0 0.2 0.2 {}
T {reset wire to} 4700 110 0 0 0.2 0.2 {}
T {six flip-flops} 4700 130 0 0 0.2 0.2 {}
T {next state} 100 720 0 0 0.4 0.4 {}
T {steers any state off the main cycle back onto it, wide series pmos} 100 780 0 0 0.2 0.2 {}
T {counter bit 0} 640 720 0 0 0.4 0.4 {}
T {counter bit 1} 2420 720 0 0 0.4 0.4 {}
T {counter bit 2} 120 1770 0 0 0.4 0.4 {}
T {counter bit 3} 1720 1770 0 0 0.4 0.4 {}
T {q3_n} 3420 1770 0 0 0.4 0.4 {}
T {clock phase of the fb2 stage} 3420 1830 0 0 0.2 0.2 {}
T {retime} 2520 2820 0 0 0.4 0.4 {}
T {retimed output, gated by run} 3700 2880 0 0 0.2 0.2 {}
T {fb buffer} 4220 2820 0 0 0.4 0.4 {}
T {drives the fb wire with an edge as fast as the reference's,} 4220 2880 0 0 0.2 0.2 {}
T {because the pfd's input stage times a slow edge late} 4220 2900 0 0 0.2 0.2 {}
T {local output wiring} 4640 3260 0 0 0.2 0.2 {}
T {fb2 toggle} 2720 3870 0 0 0.4 0.4 {}
T {local output wiring} 4620 4310 0 0 0.2 0.2 {}
T {fb2 driver} 4420 3870 0 0 0.4 0.4 {}
T {drives the fb2 wire} 4420 3900 0 0 0.2 0.2 {}
N -200 -360 -200 -200 {lab=vdd}
N 60 0 60 20 {lab=in}
N 60 80 60 200 {lab=vss}
N 280 -60 280 -90 {lab=vdd}
N 280 -90 280 -200 {lab=vdd}
N 280 60 280 90 {lab=vss}
N 280 90 280 200 {lab=vss}
N 280 -30 280 0 {lab=clkb}
N 280 0 280 30 {lab=clkb}
N 240 -60 240 0 {lab=in}
N 240 0 240 60 {lab=in}
N -200 0 240 0 {lab=in}
N 420 0 420 20 {lab=clkb}
N 420 80 420 200 {lab=vss}
N 580 -60 580 -90 {lab=vdd}
N 580 -90 580 -200 {lab=vdd}
N 580 60 580 90 {lab=vss}
N 580 90 580 200 {lab=vss}
N 580 -30 580 0 {lab=clk}
N 580 0 580 30 {lab=clk}
N 540 -60 540 0 {lab=clkb}
N 540 0 540 60 {lab=clkb}
N 280 0 540 0 {lab=clkb}
N 720 0 720 20 {lab=clk}
N 720 80 720 200 {lab=vss}
N 580 0 800 0 {lab=clk}
N 280 380 280 350 {lab=vdd}
N 280 350 280 320 {lab=vdd}
N 280 500 280 530 {lab=vss}
N 280 530 280 560 {lab=vss}
N 280 410 280 440 {lab=rst_n}
N 280 440 280 470 {lab=rst_n}
N 240 380 240 440 {lab=rst}
N 240 440 240 500 {lab=rst}
N -200 440 240 440 {lab=rst}
N 280 440 400 440 {lab=rst_n}
N 1000 -200 1000 -50 {lab=vdd}
N 1130 -30 1130 -50 {lab=vdd}
N 1130 -50 1330 -50 {lab=vdd}
N 1330 -50 1330 -30 {lab=vdd}
N 1130 30 1130 50 {lab=sy1_m1}
N 1130 50 1330 50 {lab=sy1_m1}
N 1330 50 1330 30 {lab=sy1_m1}
N 1130 0 1030 0 {lab=vss}
N 1030 0 1030 200 {lab=vss}
N 1330 0 1430 0 {lab=vdd}
N 1430 0 1430 -200 {lab=vdd}
N 1000 -50 1130 -50 {lab=vdd}
N 1590 -60 1590 -90 {lab=vdd}
N 1590 -90 1590 -200 {lab=vdd}
N 1790 -60 1790 -90 {lab=vdd}
N 1790 -90 1790 -200 {lab=vdd}
N 1590 160 1590 190 {lab=vss}
N 1590 190 1590 200 {lab=vss}
N 1590 60 1690 60 {lab=vss}
N 1690 60 1690 200 {lab=vss}
N 1590 -30 1590 0 {lab=sy1_m2}
N 1590 0 1590 30 {lab=sy1_m2}
N 1790 -30 1790 0 {lab=sy1_m2}
N 1590 0 1790 0 {lab=sy1_m2}
N 1550 -60 1550 0 {lab=sy1_m1}
N 1550 0 1550 60 {lab=sy1_m1}
N 1590 90 1590 130 {lab=sy1_ma}
N 1590 110 1560 110 {lab=sy1_ma}
N 1330 50 1550 50 {lab=sy1_m1}
N 1670 380 1670 350 {lab=vdd}
N 1670 350 1670 320 {lab=vdd}
N 1670 500 1670 530 {lab=vss}
N 1670 530 1670 560 {lab=vss}
N 1670 410 1670 440 {lab=sy1_m1}
N 1670 440 1670 470 {lab=sy1_m1}
N 1710 380 1710 440 {lab=sy1_m2}
N 1710 440 1710 500 {lab=sy1_m2}
N 1470 50 1470 440 {lab=sy1_m1}
N 1470 440 1670 440 {lab=sy1_m1}
N 1790 0 1890 0 {lab=sy1_m2}
N 1890 -50 1890 0 {lab=sy1_m2}
N 1890 0 1890 440 {lab=sy1_m2}
N 1890 440 1710 440 {lab=sy1_m2}
N 2020 -30 2020 -50 {lab=sy1_m2}
N 2020 -50 2220 -50 {lab=sy1_m2}
N 2220 -50 2220 -30 {lab=sy1_m2}
N 2020 30 2020 50 {lab=sy1_s1}
N 2020 50 2220 50 {lab=sy1_s1}
N 2220 50 2220 30 {lab=sy1_s1}
N 2020 0 1920 0 {lab=vss}
N 1920 0 1920 200 {lab=vss}
N 2220 0 2320 0 {lab=vdd}
N 2320 0 2320 -200 {lab=vdd}
N 1890 -50 2020 -50 {lab=sy1_m2}
N 2480 -160 2480 -190 {lab=vdd}
N 2480 -190 2480 -200 {lab=vdd}
N 2480 -60 2580 -60 {lab=vdd}
N 2580 -60 2580 -200 {lab=vdd}
N 2480 60 2480 90 {lab=vss}
N 2480 90 2480 200 {lab=vss}
N 2680 60 2680 90 {lab=vss}
N 2680 90 2680 200 {lab=vss}
N 2480 -30 2480 0 {lab=sync1}
N 2480 0 2480 30 {lab=sync1}
N 2680 30 2680 0 {lab=sync1}
N 2480 0 2680 0 {lab=sync1}
N 2440 -60 2440 0 {lab=sy1_s1}
N 2440 0 2440 60 {lab=sy1_s1}
N 2480 -130 2480 -90 {lab=sy1_sa}
N 2480 -110 2450 -110 {lab=sy1_sa}
N 2220 50 2440 50 {lab=sy1_s1}
N 2560 380 2560 350 {lab=vdd}
N 2560 350 2560 320 {lab=vdd}
N 2560 500 2560 530 {lab=vss}
N 2560 530 2560 560 {lab=vss}
N 2560 410 2560 440 {lab=sy1_s1}
N 2560 440 2560 470 {lab=sy1_s1}
N 2600 380 2600 440 {lab=sync1}
N 2600 440 2600 500 {lab=sync1}
N 2360 50 2360 440 {lab=sy1_s1}
N 2360 440 2560 440 {lab=sy1_s1}
N 2680 0 2780 0 {lab=sync1}
N 2780 0 2780 440 {lab=sync1}
N 2780 440 2600 440 {lab=sync1}
N 2780 0 2780 -50 {lab=sync1}
N 2910 -30 2910 -50 {lab=sync1}
N 2910 -50 3110 -50 {lab=sync1}
N 3110 -50 3110 -30 {lab=sync1}
N 2910 30 2910 50 {lab=sy2_m1}
N 2910 50 3110 50 {lab=sy2_m1}
N 3110 50 3110 30 {lab=sy2_m1}
N 2910 0 2810 0 {lab=vss}
N 2810 0 2810 200 {lab=vss}
N 3110 0 3210 0 {lab=vdd}
N 3210 0 3210 -200 {lab=vdd}
N 2780 -50 2910 -50 {lab=sync1}
N 3370 -60 3370 -90 {lab=vdd}
N 3370 -90 3370 -200 {lab=vdd}
N 3370 60 3370 90 {lab=vss}
N 3370 90 3370 200 {lab=vss}
N 3370 -30 3370 0 {lab=sy2_m2}
N 3370 0 3370 30 {lab=sy2_m2}
N 3330 -60 3330 0 {lab=sy2_m1}
N 3330 0 3330 60 {lab=sy2_m1}
N 3110 50 3330 50 {lab=sy2_m1}
N 3370 380 3370 350 {lab=vdd}
N 3370 350 3370 320 {lab=vdd}
N 3370 500 3370 530 {lab=vss}
N 3370 530 3370 560 {lab=vss}
N 3370 410 3370 440 {lab=sy2_m1}
N 3370 440 3370 470 {lab=sy2_m1}
N 3410 380 3410 440 {lab=sy2_m2}
N 3410 440 3410 500 {lab=sy2_m2}
N 3250 50 3250 440 {lab=sy2_m1}
N 3250 440 3370 440 {lab=sy2_m1}
N 3370 0 3490 0 {lab=sy2_m2}
N 3490 -50 3490 0 {lab=sy2_m2}
N 3490 0 3490 440 {lab=sy2_m2}
N 3490 440 3410 440 {lab=sy2_m2}
N 3620 -30 3620 -50 {lab=sy2_m2}
N 3620 -50 3820 -50 {lab=sy2_m2}
N 3820 -50 3820 -30 {lab=sy2_m2}
N 3620 30 3620 50 {lab=sy2_s1}
N 3620 50 3820 50 {lab=sy2_s1}
N 3820 50 3820 30 {lab=sy2_s1}
N 3620 0 3520 0 {lab=vss}
N 3520 0 3520 200 {lab=vss}
N 3820 0 3920 0 {lab=vdd}
N 3920 0 3920 -200 {lab=vdd}
N 3490 -50 3620 -50 {lab=sy2_m2}
N 4080 -160 4080 -190 {lab=vdd}
N 4080 -190 4080 -200 {lab=vdd}
N 4080 -60 4180 -60 {lab=vdd}
N 4180 -60 4180 -200 {lab=vdd}
N 4080 60 4080 90 {lab=vss}
N 4080 90 4080 200 {lab=vss}
N 4280 60 4280 90 {lab=vss}
N 4280 90 4280 200 {lab=vss}
N 4080 -30 4080 0 {lab=run}
N 4080 0 4080 30 {lab=run}
N 4280 30 4280 0 {lab=run}
N 4080 0 4280 0 {lab=run}
N 4040 -60 4040 0 {lab=sy2_s1}
N 4040 0 4040 60 {lab=sy2_s1}
N 4080 -130 4080 -90 {lab=sy2_sa}
N 4080 -110 4050 -110 {lab=sy2_sa}
N 3820 50 4040 50 {lab=sy2_s1}
N 4160 380 4160 350 {lab=vdd}
N 4160 350 4160 320 {lab=vdd}
N 4160 500 4160 530 {lab=vss}
N 4160 530 4160 560 {lab=vss}
N 4160 410 4160 440 {lab=sy2_s1}
N 4160 440 4160 470 {lab=sy2_s1}
N 4200 380 4200 440 {lab=run}
N 4200 440 4200 500 {lab=run}
N 3960 50 3960 440 {lab=sy2_s1}
N 3960 440 4160 440 {lab=sy2_s1}
N 4280 0 4380 0 {lab=run}
N 4380 0 4380 440 {lab=run}
N 4380 440 4200 440 {lab=run}
N 4580 -60 4580 -90 {lab=vdd}
N 4580 -90 4580 -200 {lab=vdd}
N 4580 60 4580 90 {lab=vss}
N 4580 90 4580 200 {lab=vss}
N 4580 -30 4580 0 {lab=run_n}
N 4580 0 4580 30 {lab=run_n}
N 4540 -60 4540 0 {lab=run}
N 4540 0 4540 60 {lab=run}
N 4380 0 4540 0 {lab=run}
N 4720 0 4720 20 {lab=run_n}
N 4720 80 4720 200 {lab=vss}
N 4580 0 4800 0 {lab=run_n}
N 180 890 180 860 {lab=vdd}
N 180 860 180 850 {lab=vdd}
N 420 890 420 860 {lab=vdd}
N 420 860 420 850 {lab=vdd}
N 180 1210 180 1240 {lab=vss}
N 180 1240 180 1250 {lab=vss}
N 420 1110 420 1140 {lab=vss}
N 420 1140 420 1250 {lab=vss}
N 180 990 520 990 {lab=vdd}
N 520 990 520 850 {lab=vdd}
N 180 1110 280 1110 {lab=vss}
N 280 1110 280 1250 {lab=vss}
N 180 920 180 940 {lab=a21}
N 180 940 180 960 {lab=a21}
N 420 920 420 940 {lab=a21}
N 420 940 180 940 {lab=a21}
N 180 1140 180 1180 {lab=a21n}
N 180 1160 150 1160 {lab=a21n}
N 180 1020 180 1050 {lab=d0}
N 180 1050 180 1080 {lab=d0}
N 420 1080 420 1050 {lab=d0}
N 180 1050 420 1050 {lab=d0}
N 420 1050 620 1050 {lab=d0}
N 620 1050 620 1000 {lab=d0}
N 750 1020 750 1000 {lab=d0}
N 750 1000 950 1000 {lab=d0}
N 950 1000 950 1020 {lab=d0}
N 750 1080 750 1100 {lab=c0_m1}
N 750 1100 950 1100 {lab=c0_m1}
N 950 1100 950 1080 {lab=c0_m1}
N 750 1050 650 1050 {lab=vss}
N 650 1050 650 1250 {lab=vss}
N 950 1050 1050 1050 {lab=vdd}
N 1050 1050 1050 850 {lab=vdd}
N 620 1000 750 1000 {lab=d0}
N 1210 990 1210 960 {lab=vdd}
N 1210 960 1210 850 {lab=vdd}
N 1410 990 1410 960 {lab=vdd}
N 1410 960 1410 850 {lab=vdd}
N 1210 1210 1210 1240 {lab=vss}
N 1210 1240 1210 1250 {lab=vss}
N 1210 1110 1310 1110 {lab=vss}
N 1310 1110 1310 1250 {lab=vss}
N 1210 1020 1210 1050 {lab=c0_m2}
N 1210 1050 1210 1080 {lab=c0_m2}
N 1410 1020 1410 1050 {lab=c0_m2}
N 1210 1050 1410 1050 {lab=c0_m2}
N 1170 990 1170 1050 {lab=c0_m1}
N 1170 1050 1170 1110 {lab=c0_m1}
N 1210 1140 1210 1180 {lab=c0_ma}
N 1210 1160 1180 1160 {lab=c0_ma}
N 950 1100 1170 1100 {lab=c0_m1}
N 1290 1430 1290 1400 {lab=vdd}
N 1290 1400 1290 1370 {lab=vdd}
N 1290 1550 1290 1580 {lab=vss}
N 1290 1580 1290 1610 {lab=vss}
N 1290 1460 1290 1490 {lab=c0_m1}
N 1290 1490 1290 1520 {lab=c0_m1}
N 1330 1430 1330 1490 {lab=c0_m2}
N 1330 1490 1330 1550 {lab=c0_m2}
N 1090 1100 1090 1490 {lab=c0_m1}
N 1090 1490 1290 1490 {lab=c0_m1}
N 1410 1050 1510 1050 {lab=c0_m2}
N 1510 1000 1510 1050 {lab=c0_m2}
N 1510 1050 1510 1490 {lab=c0_m2}
N 1510 1490 1330 1490 {lab=c0_m2}
N 1640 1020 1640 1000 {lab=c0_m2}
N 1640 1000 1840 1000 {lab=c0_m2}
N 1840 1000 1840 1020 {lab=c0_m2}
N 1640 1080 1640 1100 {lab=q0_n}
N 1640 1100 1840 1100 {lab=q0_n}
N 1840 1100 1840 1080 {lab=q0_n}
N 1640 1050 1540 1050 {lab=vss}
N 1540 1050 1540 1250 {lab=vss}
N 1840 1050 1940 1050 {lab=vdd}
N 1940 1050 1940 850 {lab=vdd}
N 1510 1000 1640 1000 {lab=c0_m2}
N 2100 890 2100 860 {lab=vdd}
N 2100 860 2100 850 {lab=vdd}
N 2100 990 2200 990 {lab=vdd}
N 2200 990 2200 850 {lab=vdd}
N 2100 1110 2100 1140 {lab=vss}
N 2100 1140 2100 1250 {lab=vss}
N 2300 1110 2300 1140 {lab=vss}
N 2300 1140 2300 1250 {lab=vss}
N 2100 1020 2100 1050 {lab=q0}
N 2100 1050 2100 1080 {lab=q0}
N 2300 1080 2300 1050 {lab=q0}
N 2100 1050 2300 1050 {lab=q0}
N 2060 990 2060 1050 {lab=q0_n}
N 2060 1050 2060 1110 {lab=q0_n}
N 2100 920 2100 960 {lab=c0_sa}
N 2100 940 2070 940 {lab=c0_sa}
N 1840 1100 2060 1100 {lab=q0_n}
N 2180 1430 2180 1400 {lab=vdd}
N 2180 1400 2180 1370 {lab=vdd}
N 2180 1550 2180 1580 {lab=vss}
N 2180 1580 2180 1610 {lab=vss}
N 2180 1460 2180 1490 {lab=q0_n}
N 2180 1490 2180 1520 {lab=q0_n}
N 2220 1430 2220 1490 {lab=q0}
N 2220 1490 2220 1550 {lab=q0}
N 1980 1100 1980 1490 {lab=q0_n}
N 1980 1490 2180 1490 {lab=q0_n}
N 2300 1050 2400 1050 {lab=q0}
N 2400 1050 2400 1490 {lab=q0}
N 2400 1490 2220 1490 {lab=q0}
N 2400 1050 2400 1000 {lab=q0}
N 2530 1020 2530 1000 {lab=q0}
N 2530 1000 2730 1000 {lab=q0}
N 2730 1000 2730 1020 {lab=q0}
N 2530 1080 2530 1100 {lab=c1_m1}
N 2530 1100 2730 1100 {lab=c1_m1}
N 2730 1100 2730 1080 {lab=c1_m1}
N 2530 1050 2430 1050 {lab=vss}
N 2430 1050 2430 1250 {lab=vss}
N 2730 1050 2830 1050 {lab=vdd}
N 2830 1050 2830 850 {lab=vdd}
N 2400 1000 2530 1000 {lab=q0}
N 2990 990 2990 960 {lab=vdd}
N 2990 960 2990 850 {lab=vdd}
N 2990 1110 2990 1140 {lab=vss}
N 2990 1140 2990 1250 {lab=vss}
N 2990 1020 2990 1050 {lab=c1_m2}
N 2990 1050 2990 1080 {lab=c1_m2}
N 2950 990 2950 1050 {lab=c1_m1}
N 2950 1050 2950 1110 {lab=c1_m1}
N 2730 1100 2950 1100 {lab=c1_m1}
N 2990 1430 2990 1400 {lab=vdd}
N 2990 1400 2990 1370 {lab=vdd}
N 2990 1550 2990 1580 {lab=vss}
N 2990 1580 2990 1610 {lab=vss}
N 2990 1460 2990 1490 {lab=c1_m1}
N 2990 1490 2990 1520 {lab=c1_m1}
N 3030 1430 3030 1490 {lab=c1_m2}
N 3030 1490 3030 1550 {lab=c1_m2}
N 2870 1100 2870 1490 {lab=c1_m1}
N 2870 1490 2990 1490 {lab=c1_m1}
N 2990 1050 3110 1050 {lab=c1_m2}
N 3110 1000 3110 1050 {lab=c1_m2}
N 3110 1050 3110 1490 {lab=c1_m2}
N 3110 1490 3030 1490 {lab=c1_m2}
N 3240 1020 3240 1000 {lab=c1_m2}
N 3240 1000 3440 1000 {lab=c1_m2}
N 3440 1000 3440 1020 {lab=c1_m2}
N 3240 1080 3240 1100 {lab=c1_s1}
N 3240 1100 3440 1100 {lab=c1_s1}
N 3440 1100 3440 1080 {lab=c1_s1}
N 3240 1050 3140 1050 {lab=vss}
N 3140 1050 3140 1250 {lab=vss}
N 3440 1050 3540 1050 {lab=vdd}
N 3540 1050 3540 850 {lab=vdd}
N 3110 1000 3240 1000 {lab=c1_m2}
N 3700 890 3700 860 {lab=vdd}
N 3700 860 3700 850 {lab=vdd}
N 3700 990 3800 990 {lab=vdd}
N 3800 990 3800 850 {lab=vdd}
N 3700 1110 3700 1140 {lab=vss}
N 3700 1140 3700 1250 {lab=vss}
N 3900 1110 3900 1140 {lab=vss}
N 3900 1140 3900 1250 {lab=vss}
N 3700 1020 3700 1050 {lab=q1}
N 3700 1050 3700 1080 {lab=q1}
N 3900 1080 3900 1050 {lab=q1}
N 3700 1050 3900 1050 {lab=q1}
N 3660 990 3660 1050 {lab=c1_s1}
N 3660 1050 3660 1110 {lab=c1_s1}
N 3700 920 3700 960 {lab=c1_sa}
N 3700 940 3670 940 {lab=c1_sa}
N 3440 1100 3660 1100 {lab=c1_s1}
N 3780 1430 3780 1400 {lab=vdd}
N 3780 1400 3780 1370 {lab=vdd}
N 3780 1550 3780 1580 {lab=vss}
N 3780 1580 3780 1610 {lab=vss}
N 3780 1460 3780 1490 {lab=c1_s1}
N 3780 1490 3780 1520 {lab=c1_s1}
N 3820 1430 3820 1490 {lab=q1}
N 3820 1490 3820 1550 {lab=q1}
N 3580 1100 3580 1490 {lab=c1_s1}
N 3580 1490 3780 1490 {lab=c1_s1}
N 3900 1050 4000 1050 {lab=q1}
N 4000 1050 4000 1490 {lab=q1}
N 4000 1490 3820 1490 {lab=q1}
N 4000 1050 4100 1050 {lab=q1}
N 0 2050 100 2050 {lab=q1}
N 230 2070 230 2050 {lab=q1}
N 230 2050 430 2050 {lab=q1}
N 430 2050 430 2070 {lab=q1}
N 230 2130 230 2150 {lab=c2_m1}
N 230 2150 430 2150 {lab=c2_m1}
N 430 2150 430 2130 {lab=c2_m1}
N 230 2100 130 2100 {lab=vss}
N 130 2100 130 2300 {lab=vss}
N 430 2100 530 2100 {lab=vdd}
N 530 2100 530 1900 {lab=vdd}
N 100 2050 230 2050 {lab=q1}
N 690 2040 690 2010 {lab=vdd}
N 690 2010 690 1900 {lab=vdd}
N 690 2160 690 2190 {lab=vss}
N 690 2190 690 2300 {lab=vss}
N 690 2070 690 2100 {lab=c2_m2}
N 690 2100 690 2130 {lab=c2_m2}
N 650 2040 650 2100 {lab=c2_m1}
N 650 2100 650 2160 {lab=c2_m1}
N 430 2150 650 2150 {lab=c2_m1}
N 690 2480 690 2450 {lab=vdd}
N 690 2450 690 2420 {lab=vdd}
N 690 2600 690 2630 {lab=vss}
N 690 2630 690 2660 {lab=vss}
N 690 2510 690 2540 {lab=c2_m1}
N 690 2540 690 2570 {lab=c2_m1}
N 730 2480 730 2540 {lab=c2_m2}
N 730 2540 730 2600 {lab=c2_m2}
N 570 2150 570 2540 {lab=c2_m1}
N 570 2540 690 2540 {lab=c2_m1}
N 690 2100 810 2100 {lab=c2_m2}
N 810 2050 810 2100 {lab=c2_m2}
N 810 2100 810 2540 {lab=c2_m2}
N 810 2540 730 2540 {lab=c2_m2}
N 940 2070 940 2050 {lab=c2_m2}
N 940 2050 1140 2050 {lab=c2_m2}
N 1140 2050 1140 2070 {lab=c2_m2}
N 940 2130 940 2150 {lab=c2_s1}
N 940 2150 1140 2150 {lab=c2_s1}
N 1140 2150 1140 2130 {lab=c2_s1}
N 940 2100 840 2100 {lab=vss}
N 840 2100 840 2300 {lab=vss}
N 1140 2100 1240 2100 {lab=vdd}
N 1240 2100 1240 1900 {lab=vdd}
N 810 2050 940 2050 {lab=c2_m2}
N 1400 1940 1400 1910 {lab=vdd}
N 1400 1910 1400 1900 {lab=vdd}
N 1400 2040 1500 2040 {lab=vdd}
N 1500 2040 1500 1900 {lab=vdd}
N 1400 2160 1400 2190 {lab=vss}
N 1400 2190 1400 2300 {lab=vss}
N 1600 2160 1600 2190 {lab=vss}
N 1600 2190 1600 2300 {lab=vss}
N 1400 2070 1400 2100 {lab=q2}
N 1400 2100 1400 2130 {lab=q2}
N 1600 2130 1600 2100 {lab=q2}
N 1400 2100 1600 2100 {lab=q2}
N 1360 2040 1360 2100 {lab=c2_s1}
N 1360 2100 1360 2160 {lab=c2_s1}
N 1400 1970 1400 2010 {lab=c2_sa}
N 1400 1990 1370 1990 {lab=c2_sa}
N 1140 2150 1360 2150 {lab=c2_s1}
N 1480 2480 1480 2450 {lab=vdd}
N 1480 2450 1480 2420 {lab=vdd}
N 1480 2600 1480 2630 {lab=vss}
N 1480 2630 1480 2660 {lab=vss}
N 1480 2510 1480 2540 {lab=c2_s1}
N 1480 2540 1480 2570 {lab=c2_s1}
N 1520 2480 1520 2540 {lab=q2}
N 1520 2540 1520 2600 {lab=q2}
N 1280 2150 1280 2540 {lab=c2_s1}
N 1280 2540 1480 2540 {lab=c2_s1}
N 1600 2100 1700 2100 {lab=q2}
N 1700 2100 1700 2540 {lab=q2}
N 1700 2540 1520 2540 {lab=q2}
N 1700 2100 1700 2050 {lab=q2}
N 1830 2070 1830 2050 {lab=q2}
N 1830 2050 2030 2050 {lab=q2}
N 2030 2050 2030 2070 {lab=q2}
N 1830 2130 1830 2150 {lab=c3_m1}
N 1830 2150 2030 2150 {lab=c3_m1}
N 2030 2150 2030 2130 {lab=c3_m1}
N 1830 2100 1730 2100 {lab=vss}
N 1730 2100 1730 2300 {lab=vss}
N 2030 2100 2130 2100 {lab=vdd}
N 2130 2100 2130 1900 {lab=vdd}
N 1700 2050 1830 2050 {lab=q2}
N 2290 2040 2290 2010 {lab=vdd}
N 2290 2010 2290 1900 {lab=vdd}
N 2290 2160 2290 2190 {lab=vss}
N 2290 2190 2290 2300 {lab=vss}
N 2290 2070 2290 2100 {lab=c3_m2}
N 2290 2100 2290 2130 {lab=c3_m2}
N 2250 2040 2250 2100 {lab=c3_m1}
N 2250 2100 2250 2160 {lab=c3_m1}
N 2030 2150 2250 2150 {lab=c3_m1}
N 2290 2480 2290 2450 {lab=vdd}
N 2290 2450 2290 2420 {lab=vdd}
N 2290 2600 2290 2630 {lab=vss}
N 2290 2630 2290 2660 {lab=vss}
N 2290 2510 2290 2540 {lab=c3_m1}
N 2290 2540 2290 2570 {lab=c3_m1}
N 2330 2480 2330 2540 {lab=c3_m2}
N 2330 2540 2330 2600 {lab=c3_m2}
N 2170 2150 2170 2540 {lab=c3_m1}
N 2170 2540 2290 2540 {lab=c3_m1}
N 2290 2100 2410 2100 {lab=c3_m2}
N 2410 2050 2410 2100 {lab=c3_m2}
N 2410 2100 2410 2540 {lab=c3_m2}
N 2410 2540 2330 2540 {lab=c3_m2}
N 2540 2070 2540 2050 {lab=c3_m2}
N 2540 2050 2740 2050 {lab=c3_m2}
N 2740 2050 2740 2070 {lab=c3_m2}
N 2540 2130 2540 2150 {lab=c3_s1}
N 2540 2150 2740 2150 {lab=c3_s1}
N 2740 2150 2740 2130 {lab=c3_s1}
N 2540 2100 2440 2100 {lab=vss}
N 2440 2100 2440 2300 {lab=vss}
N 2740 2100 2840 2100 {lab=vdd}
N 2840 2100 2840 1900 {lab=vdd}
N 2410 2050 2540 2050 {lab=c3_m2}
N 3000 1940 3000 1910 {lab=vdd}
N 3000 1910 3000 1900 {lab=vdd}
N 3000 2040 3100 2040 {lab=vdd}
N 3100 2040 3100 1900 {lab=vdd}
N 3000 2160 3000 2190 {lab=vss}
N 3000 2190 3000 2300 {lab=vss}
N 3200 2160 3200 2190 {lab=vss}
N 3200 2190 3200 2300 {lab=vss}
N 3000 2070 3000 2100 {lab=q3}
N 3000 2100 3000 2130 {lab=q3}
N 3200 2130 3200 2100 {lab=q3}
N 3000 2100 3200 2100 {lab=q3}
N 2960 2040 2960 2100 {lab=c3_s1}
N 2960 2100 2960 2160 {lab=c3_s1}
N 3000 1970 3000 2010 {lab=c3_sa}
N 3000 1990 2970 1990 {lab=c3_sa}
N 2740 2150 2960 2150 {lab=c3_s1}
N 3080 2480 3080 2450 {lab=vdd}
N 3080 2450 3080 2420 {lab=vdd}
N 3080 2600 3080 2630 {lab=vss}
N 3080 2630 3080 2660 {lab=vss}
N 3080 2510 3080 2540 {lab=c3_s1}
N 3080 2540 3080 2570 {lab=c3_s1}
N 3120 2480 3120 2540 {lab=q3}
N 3120 2540 3120 2600 {lab=q3}
N 2880 2150 2880 2540 {lab=c3_s1}
N 2880 2540 3080 2540 {lab=c3_s1}
N 3200 2100 3300 2100 {lab=q3}
N 3300 2100 3300 2540 {lab=q3}
N 3300 2540 3120 2540 {lab=q3}
N 3500 2040 3500 2010 {lab=vdd}
N 3500 2010 3500 1900 {lab=vdd}
N 3500 2160 3500 2190 {lab=vss}
N 3500 2190 3500 2300 {lab=vss}
N 3500 2070 3500 2100 {lab=q3_n}
N 3500 2100 3500 2130 {lab=q3_n}
N 3460 2040 3460 2100 {lab=q3}
N 3460 2100 3460 2160 {lab=q3}
N 3300 2100 3460 2100 {lab=q3}
N 3500 2100 3620 2100 {lab=q3_n}
N 2400 3100 2500 3100 {lab=q3}
N 2630 3120 2630 3100 {lab=q3}
N 2630 3100 2830 3100 {lab=q3}
N 2830 3100 2830 3120 {lab=q3}
N 2630 3180 2630 3200 {lab=rt_m1}
N 2630 3200 2830 3200 {lab=rt_m1}
N 2830 3200 2830 3180 {lab=rt_m1}
N 2630 3150 2530 3150 {lab=vss}
N 2530 3150 2530 3350 {lab=vss}
N 2830 3150 2930 3150 {lab=vdd}
N 2930 3150 2930 2950 {lab=vdd}
N 2500 3100 2630 3100 {lab=q3}
N 3090 3090 3090 3060 {lab=vdd}
N 3090 3060 3090 2950 {lab=vdd}
N 3090 3210 3090 3240 {lab=vss}
N 3090 3240 3090 3350 {lab=vss}
N 3090 3120 3090 3150 {lab=rt_m2}
N 3090 3150 3090 3180 {lab=rt_m2}
N 3050 3090 3050 3150 {lab=rt_m1}
N 3050 3150 3050 3210 {lab=rt_m1}
N 2830 3200 3050 3200 {lab=rt_m1}
N 3090 3530 3090 3500 {lab=vdd}
N 3090 3500 3090 3470 {lab=vdd}
N 3090 3650 3090 3680 {lab=vss}
N 3090 3680 3090 3710 {lab=vss}
N 3090 3560 3090 3590 {lab=rt_m1}
N 3090 3590 3090 3620 {lab=rt_m1}
N 3130 3530 3130 3590 {lab=rt_m2}
N 3130 3590 3130 3650 {lab=rt_m2}
N 2970 3200 2970 3590 {lab=rt_m1}
N 2970 3590 3090 3590 {lab=rt_m1}
N 3090 3150 3210 3150 {lab=rt_m2}
N 3210 3100 3210 3150 {lab=rt_m2}
N 3210 3150 3210 3590 {lab=rt_m2}
N 3210 3590 3130 3590 {lab=rt_m2}
N 3340 3120 3340 3100 {lab=rt_m2}
N 3340 3100 3540 3100 {lab=rt_m2}
N 3540 3100 3540 3120 {lab=rt_m2}
N 3340 3180 3340 3200 {lab=rt_s1}
N 3340 3200 3540 3200 {lab=rt_s1}
N 3540 3200 3540 3180 {lab=rt_s1}
N 3340 3150 3240 3150 {lab=vss}
N 3240 3150 3240 3350 {lab=vss}
N 3540 3150 3640 3150 {lab=vdd}
N 3640 3150 3640 2950 {lab=vdd}
N 3210 3100 3340 3100 {lab=rt_m2}
N 3800 2990 3800 2960 {lab=vdd}
N 3800 2960 3800 2950 {lab=vdd}
N 3800 3090 3900 3090 {lab=vdd}
N 3900 3090 3900 2950 {lab=vdd}
N 3800 3210 3800 3240 {lab=vss}
N 3800 3240 3800 3350 {lab=vss}
N 4000 3210 4000 3240 {lab=vss}
N 4000 3240 4000 3350 {lab=vss}
N 3800 3120 3800 3150 {lab=fbi}
N 3800 3150 3800 3180 {lab=fbi}
N 4000 3180 4000 3150 {lab=fbi}
N 3800 3150 4000 3150 {lab=fbi}
N 3760 3090 3760 3150 {lab=rt_s1}
N 3760 3150 3760 3210 {lab=rt_s1}
N 3800 3020 3800 3060 {lab=rt_sa}
N 3800 3040 3770 3040 {lab=rt_sa}
N 3540 3200 3760 3200 {lab=rt_s1}
N 3880 3530 3880 3500 {lab=vdd}
N 3880 3500 3880 3470 {lab=vdd}
N 3880 3650 3880 3680 {lab=vss}
N 3880 3680 3880 3710 {lab=vss}
N 3880 3560 3880 3590 {lab=rt_s1}
N 3880 3590 3880 3620 {lab=rt_s1}
N 3920 3530 3920 3590 {lab=fbi}
N 3920 3590 3920 3650 {lab=fbi}
N 3680 3200 3680 3590 {lab=rt_s1}
N 3680 3590 3880 3590 {lab=rt_s1}
N 4000 3150 4100 3150 {lab=fbi}
N 4100 3150 4100 3590 {lab=fbi}
N 4100 3590 3920 3590 {lab=fbi}
N 4300 3090 4300 3060 {lab=vdd}
N 4300 3060 4300 2950 {lab=vdd}
N 4300 3210 4300 3240 {lab=vss}
N 4300 3240 4300 3350 {lab=vss}
N 4300 3120 4300 3150 {lab=fbn}
N 4300 3150 4300 3180 {lab=fbn}
N 4260 3090 4260 3150 {lab=fbi}
N 4260 3150 4260 3210 {lab=fbi}
N 4100 3150 4260 3150 {lab=fbi}
N 4520 3090 4520 3060 {lab=vdd}
N 4520 3060 4520 2950 {lab=vdd}
N 4520 3210 4520 3240 {lab=vss}
N 4520 3240 4520 3350 {lab=vss}
N 4520 3120 4520 3150 {lab=fb}
N 4520 3150 4520 3180 {lab=fb}
N 4480 3090 4480 3150 {lab=fbn}
N 4480 3150 4480 3210 {lab=fbn}
N 4300 3150 4480 3150 {lab=fbn}
N 4660 3150 4660 3170 {lab=fb}
N 4660 3230 4660 3350 {lab=vss}
N 4520 3150 4800 3150 {lab=fb}
N 2830 4170 2830 4150 {lab=fb2}
N 2830 4150 3030 4150 {lab=fb2}
N 3030 4150 3030 4170 {lab=fb2}
N 2830 4230 2830 4250 {lab=tf_m1}
N 2830 4250 3030 4250 {lab=tf_m1}
N 3030 4250 3030 4230 {lab=tf_m1}
N 2830 4200 2730 4200 {lab=vss}
N 2730 4200 2730 4400 {lab=vss}
N 3030 4200 3130 4200 {lab=vdd}
N 3130 4200 3130 4000 {lab=vdd}
N 2700 4150 2830 4150 {lab=fb2}
N 3290 4140 3290 4110 {lab=vdd}
N 3290 4110 3290 4000 {lab=vdd}
N 3290 4260 3290 4290 {lab=vss}
N 3290 4290 3290 4400 {lab=vss}
N 3290 4170 3290 4200 {lab=tf_m2}
N 3290 4200 3290 4230 {lab=tf_m2}
N 3250 4140 3250 4200 {lab=tf_m1}
N 3250 4200 3250 4260 {lab=tf_m1}
N 3030 4250 3250 4250 {lab=tf_m1}
N 3290 4580 3290 4550 {lab=vdd}
N 3290 4550 3290 4520 {lab=vdd}
N 3290 4700 3290 4730 {lab=vss}
N 3290 4730 3290 4760 {lab=vss}
N 3290 4610 3290 4640 {lab=tf_m1}
N 3290 4640 3290 4670 {lab=tf_m1}
N 3330 4580 3330 4640 {lab=tf_m2}
N 3330 4640 3330 4700 {lab=tf_m2}
N 3170 4250 3170 4640 {lab=tf_m1}
N 3170 4640 3290 4640 {lab=tf_m1}
N 3290 4200 3410 4200 {lab=tf_m2}
N 3410 4150 3410 4200 {lab=tf_m2}
N 3410 4200 3410 4640 {lab=tf_m2}
N 3410 4640 3330 4640 {lab=tf_m2}
N 3540 4170 3540 4150 {lab=tf_m2}
N 3540 4150 3740 4150 {lab=tf_m2}
N 3740 4150 3740 4170 {lab=tf_m2}
N 3540 4230 3540 4250 {lab=tf_s1}
N 3540 4250 3740 4250 {lab=tf_s1}
N 3740 4250 3740 4230 {lab=tf_s1}
N 3540 4200 3440 4200 {lab=vss}
N 3440 4200 3440 4400 {lab=vss}
N 3740 4200 3840 4200 {lab=vdd}
N 3840 4200 3840 4000 {lab=vdd}
N 3410 4150 3540 4150 {lab=tf_m2}
N 4000 4140 4000 4110 {lab=vdd}
N 4000 4110 4000 4000 {lab=vdd}
N 4200 4140 4200 4110 {lab=vdd}
N 4200 4110 4200 4000 {lab=vdd}
N 4000 4360 4000 4390 {lab=vss}
N 4000 4390 4000 4400 {lab=vss}
N 4000 4260 4100 4260 {lab=vss}
N 4100 4260 4100 4400 {lab=vss}
N 4000 4170 4000 4200 {lab=tf_x}
N 4000 4200 4000 4230 {lab=tf_x}
N 4200 4170 4200 4200 {lab=tf_x}
N 4000 4200 4200 4200 {lab=tf_x}
N 3960 4140 3960 4200 {lab=tf_s1}
N 3960 4200 3960 4260 {lab=tf_s1}
N 4000 4290 4000 4330 {lab=tf_sa}
N 4000 4310 3970 4310 {lab=tf_sa}
N 3740 4250 3960 4250 {lab=tf_s1}
N 4080 4580 4080 4550 {lab=vdd}
N 4080 4550 4080 4520 {lab=vdd}
N 4080 4700 4080 4730 {lab=vss}
N 4080 4730 4080 4760 {lab=vss}
N 4080 4610 4080 4640 {lab=tf_s1}
N 4080 4640 4080 4670 {lab=tf_s1}
N 4120 4580 4120 4640 {lab=tf_x}
N 4120 4640 4120 4700 {lab=tf_x}
N 3880 4250 3880 4640 {lab=tf_s1}
N 3880 4640 4080 4640 {lab=tf_s1}
N 4200 4200 4300 4200 {lab=tf_x}
N 4300 4200 4300 4640 {lab=tf_x}
N 4300 4640 4120 4640 {lab=tf_x}
N 4500 4140 4500 4110 {lab=vdd}
N 4500 4110 4500 4000 {lab=vdd}
N 4500 4260 4500 4290 {lab=vss}
N 4500 4290 4500 4400 {lab=vss}
N 4500 4170 4500 4200 {lab=fb2}
N 4500 4200 4500 4230 {lab=fb2}
N 4460 4140 4460 4200 {lab=tf_x}
N 4460 4200 4460 4260 {lab=tf_x}
N 4300 4200 4460 4200 {lab=tf_x}
N 4640 4200 4640 4220 {lab=fb2}
N 4640 4280 4640 4400 {lab=vss}
N 4500 4200 4800 4200 {lab=fb2}
N 4740 4200 4740 3940 {lab=fb2}
N 4740 3940 2700 3940 {lab=fb2}
N 2700 3940 2700 4150 {lab=fb2}
N -200 -200 4580 -200 {lab=vdd}
N -200 200 4720 200 {lab=vss}
N 0 320 4160 320 {lab=vdd}
N 0 560 4160 560 {lab=vss}
N 0 850 3800 850 {lab=vdd}
N 0 1250 3900 1250 {lab=vss}
N 1130 1370 3780 1370 {lab=vdd}
N 1130 1610 3780 1610 {lab=vss}
N 0 1900 3500 1900 {lab=vdd}
N 0 2300 3500 2300 {lab=vss}
N 530 2420 3080 2420 {lab=vdd}
N 530 2660 3080 2660 {lab=vss}
N 2300 2950 4520 2950 {lab=vdd}
N 2300 3350 4660 3350 {lab=vss}
N 2930 3470 3880 3470 {lab=vdd}
N 2930 3710 3880 3710 {lab=vss}
N 2500 4000 4500 4000 {lab=vdd}
N 2500 4400 4640 4400 {lab=vss}
N 3130 4520 4080 4520 {lab=vdd}
N 3130 4760 4080 4760 {lab=vss}
C {iopin.sym} -200 -360 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=in}
C {ipin.sym} -200 440 0 0 {name=p4 lab=rst}
C {opin.sym} 4800 3150 0 0 {name=p5 lab=fb}
C {opin.sym} 4800 4200 0 0 {name=p6 lab=fb2}
C {sg13g2_pr/cap_cpara.sym} 60 50 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -60 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 50 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -60 0 0 {name=M5 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 400 0 0 0 {name=l1 lab=clkb}
C {sg13g2_pr/cap_cpara.sym} 720 50 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 0 0 1 {name=l2 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 380 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 500 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 440 0 1 {name=l3 lab=rst_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 1 {name=M7 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1310 0 2 1 {name=M8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 0 0 1 {name=l4 lab=clkb}
C {lab_pin.sym} 1290 0 0 0 {name=l5 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1570 -60 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1770 -60 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1570 60 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1570 160 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 110 0 0 {name=l6 lab=sy1_ma}
C {lab_pin.sym} 1750 -60 0 0 {name=l7 lab=rst_n}
C {lab_pin.sym} 1550 160 0 0 {name=l8 lab=rst_n}
C {lab_wire.sym} 1530 50 0 0 {name=l9 lab=sy1_m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1690 380 0 1 {name=M13 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1690 500 0 1 {name=M14 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 1 {name=M15 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 2 1 {name=M16 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 1 {name=l10 lab=clk}
C {lab_pin.sym} 2180 0 0 0 {name=l11 lab=clkb}
C {lab_wire.sym} 1980 -50 0 0 {name=l12 lab=sy1_m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -160 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -60 0 0 {name=M18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 60 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 60 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2450 -110 0 0 {name=l13 lab=sy1_sa}
C {lab_pin.sym} 2440 -160 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 2640 60 0 0 {name=l15 lab=rst}
C {lab_wire.sym} 2420 50 0 0 {name=l16 lab=sy1_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 380 0 1 {name=M21 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 500 0 1 {name=M22 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2770 0 0 0 {name=l17 lab=sync1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2930 0 0 1 {name=M23 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3090 0 2 1 {name=M24 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2950 0 0 1 {name=l18 lab=clkb}
C {lab_pin.sym} 3070 0 0 0 {name=l19 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 -60 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 60 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3310 50 0 0 {name=l20 lab=sy2_m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3390 380 0 1 {name=M27 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3390 500 0 1 {name=M28 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 0 0 1 {name=M29 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 2 1 {name=M30 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 0 0 1 {name=l21 lab=clk}
C {lab_pin.sym} 3780 0 0 0 {name=l22 lab=clkb}
C {lab_wire.sym} 3580 -50 0 0 {name=l23 lab=sy2_m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 -160 0 0 {name=M31 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 -60 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 60 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 60 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4050 -110 0 0 {name=l24 lab=sy2_sa}
C {lab_pin.sym} 4040 -160 0 0 {name=l25 lab=rst}
C {lab_pin.sym} 4240 60 0 0 {name=l26 lab=rst}
C {lab_wire.sym} 4020 50 0 0 {name=l27 lab=sy2_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 380 0 1 {name=M35 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 500 0 1 {name=M36 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4370 0 0 0 {name=l28 lab=run}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 -60 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 60 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4720 50 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4800 0 0 1 {name=l29 lab=run_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 890 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 890 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 990 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1110 0 0 {name=M42 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1210 0 0 {name=M43 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1110 0 0 {name=M44 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 360 940 0 0 {name=l30 lab=a21}
C {lab_pin.sym} 150 1160 0 0 {name=l31 lab=a21n}
C {lab_pin.sym} 140 890 0 0 {name=l32 lab=q0_n}
C {lab_pin.sym} 380 890 0 0 {name=l33 lab=q2}
C {lab_pin.sym} 140 990 0 0 {name=l34 lab=q3}
C {lab_pin.sym} 140 1110 0 0 {name=l35 lab=q0_n}
C {lab_pin.sym} 140 1210 0 0 {name=l36 lab=q2}
C {lab_pin.sym} 380 1110 0 0 {name=l37 lab=q3}
C {lab_wire.sym} 600 1050 0 0 {name=l38 lab=d0}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 1050 0 1 {name=M45 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 930 1050 2 1 {name=M46 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 790 1050 0 1 {name=l39 lab=clkb}
C {lab_pin.sym} 910 1050 0 0 {name=l40 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1190 990 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1390 990 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 1110 0 0 {name=M49 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 1210 0 0 {name=M50 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1160 0 0 {name=l41 lab=c0_ma}
C {lab_pin.sym} 1370 990 0 0 {name=l42 lab=run}
C {lab_pin.sym} 1170 1210 0 0 {name=l43 lab=run}
C {lab_wire.sym} 1150 1100 0 0 {name=l44 lab=c0_m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1310 1430 0 1 {name=M51 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1310 1550 0 1 {name=M52 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1050 0 1 {name=M53 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1050 2 1 {name=M54 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1050 0 1 {name=l45 lab=clk}
C {lab_pin.sym} 1800 1050 0 0 {name=l46 lab=clkb}
C {lab_wire.sym} 1600 1000 0 0 {name=l47 lab=c0_m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 890 0 0 {name=M55 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 990 0 0 {name=M56 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1110 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1110 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 940 0 0 {name=l48 lab=c0_sa}
C {lab_pin.sym} 2060 890 0 0 {name=l49 lab=run_n}
C {lab_pin.sym} 2260 1110 0 0 {name=l50 lab=run_n}
C {lab_wire.sym} 2040 1100 0 0 {name=l51 lab=q0_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1430 0 1 {name=M59 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1550 0 1 {name=M60 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2390 1050 0 0 {name=l52 lab=q0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1050 0 1 {name=M61 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2710 1050 2 1 {name=M62 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 1050 0 1 {name=l53 lab=clkb}
C {lab_pin.sym} 2690 1050 0 0 {name=l54 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 2970 990 0 0 {name=M63 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2970 1110 0 0 {name=M64 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2930 1100 0 0 {name=l55 lab=c1_m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3010 1430 0 1 {name=M65 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3010 1550 0 1 {name=M66 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 1050 0 1 {name=M67 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 1050 2 1 {name=M68 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 1050 0 1 {name=l56 lab=clk}
C {lab_pin.sym} 3400 1050 0 0 {name=l57 lab=clkb}
C {lab_wire.sym} 3200 1000 0 0 {name=l58 lab=c1_m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 890 0 0 {name=M69 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 990 0 0 {name=M70 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 1110 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 1110 0 0 {name=M72 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 940 0 0 {name=l59 lab=c1_sa}
C {lab_pin.sym} 3660 890 0 0 {name=l60 lab=run_n}
C {lab_pin.sym} 3860 1110 0 0 {name=l61 lab=run_n}
C {lab_wire.sym} 3640 1100 0 0 {name=l62 lab=c1_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1430 0 1 {name=M73 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1550 0 1 {name=M74 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3990 1050 0 0 {name=l63 lab=q1}
C {lab_pin.sym} 4100 1050 0 1 {name=l64 lab=q1}
C {lab_pin.sym} 0 2050 0 0 {name=l65 lab=q1}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2100 0 1 {name=M75 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 2100 2 1 {name=M76 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 2100 0 1 {name=l66 lab=clkb}
C {lab_pin.sym} 390 2100 0 0 {name=l67 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 670 2040 0 0 {name=M77 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 670 2160 0 0 {name=M78 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 630 2150 0 0 {name=l68 lab=c2_m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 710 2480 0 1 {name=M79 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 2600 0 1 {name=M80 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2100 0 1 {name=M81 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2100 2 1 {name=M82 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2100 0 1 {name=l69 lab=clk}
C {lab_pin.sym} 1100 2100 0 0 {name=l70 lab=clkb}
C {lab_wire.sym} 900 2050 0 0 {name=l71 lab=c2_m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1940 0 0 {name=M83 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 2040 0 0 {name=M84 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 2160 0 0 {name=M85 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 2160 0 0 {name=M86 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1990 0 0 {name=l72 lab=c2_sa}
C {lab_pin.sym} 1360 1940 0 0 {name=l73 lab=run_n}
C {lab_pin.sym} 1560 2160 0 0 {name=l74 lab=run_n}
C {lab_wire.sym} 1340 2150 0 0 {name=l75 lab=c2_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2480 0 1 {name=M87 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2600 0 1 {name=M88 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1690 2100 0 0 {name=l76 lab=q2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 2100 0 1 {name=M89 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2010 2100 2 1 {name=M90 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 2100 0 1 {name=l77 lab=clkb}
C {lab_pin.sym} 1990 2100 0 0 {name=l78 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 2270 2040 0 0 {name=M91 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2270 2160 0 0 {name=M92 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2230 2150 0 0 {name=l79 lab=c3_m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2310 2480 0 1 {name=M93 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 2600 0 1 {name=M94 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2100 0 1 {name=M95 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 2100 2 1 {name=M96 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 2100 0 1 {name=l80 lab=clk}
C {lab_pin.sym} 2700 2100 0 0 {name=l81 lab=clkb}
C {lab_wire.sym} 2500 2050 0 0 {name=l82 lab=c3_m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 1940 0 0 {name=M97 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 2040 0 0 {name=M98 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 2160 0 0 {name=M99 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 2160 0 0 {name=M100 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 1990 0 0 {name=l83 lab=c3_sa}
C {lab_pin.sym} 2960 1940 0 0 {name=l84 lab=run_n}
C {lab_pin.sym} 3160 2160 0 0 {name=l85 lab=run_n}
C {lab_wire.sym} 2940 2150 0 0 {name=l86 lab=c3_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 2480 0 1 {name=M101 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2600 0 1 {name=M102 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3290 2100 0 0 {name=l87 lab=q3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 2040 0 0 {name=M103 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 2160 0 0 {name=M104 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2100 0 1 {name=l88 lab=q3_n}
C {lab_pin.sym} 2400 3100 0 0 {name=l89 lab=q3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 3150 0 1 {name=M105 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2810 3150 2 1 {name=M106 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 3150 0 1 {name=l90 lab=clkb}
C {lab_pin.sym} 2790 3150 0 0 {name=l91 lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 3070 3090 0 0 {name=M107 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3070 3210 0 0 {name=M108 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3030 3200 0 0 {name=l92 lab=rt_m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3110 3530 0 1 {name=M109 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3110 3650 0 1 {name=M110 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 3150 0 1 {name=M111 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 3150 2 1 {name=M112 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 3150 0 1 {name=l93 lab=clk}
C {lab_pin.sym} 3500 3150 0 0 {name=l94 lab=clkb}
C {lab_wire.sym} 3300 3100 0 0 {name=l95 lab=rt_m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 2990 0 0 {name=M113 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 3090 0 0 {name=M114 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 3210 0 0 {name=M115 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 3210 0 0 {name=M116 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 3040 0 0 {name=l96 lab=rt_sa}
C {lab_pin.sym} 3760 2990 0 0 {name=l97 lab=run_n}
C {lab_pin.sym} 3960 3210 0 0 {name=l98 lab=run_n}
C {lab_wire.sym} 3740 3200 0 0 {name=l99 lab=rt_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 3530 0 1 {name=M117 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 3650 0 1 {name=M118 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4090 3150 0 0 {name=l100 lab=fbi}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 3090 0 0 {name=M135 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 3210 0 0 {name=M136 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 3090 0 0 {name=M137 l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 3210 0 0 {name=M138 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4450 3150 0 0 {name=l101 lab=fbn}
C {sg13g2_pr/cap_cpara.sym} 4660 3200 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 4200 0 1 {name=M119 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3010 4200 2 1 {name=M120 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 4200 0 1 {name=l102 lab=q3_n}
C {lab_pin.sym} 2990 4200 0 0 {name=l103 lab=q3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3270 4140 0 0 {name=M121 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3270 4260 0 0 {name=M122 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 3230 4250 0 0 {name=l104 lab=tf_m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3310 4580 0 1 {name=M123 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3310 4700 0 1 {name=M124 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 4200 0 1 {name=M125 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 4200 2 1 {name=M126 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 4200 0 1 {name=l105 lab=q3}
C {lab_pin.sym} 3700 4200 0 0 {name=l106 lab=q3_n}
C {lab_wire.sym} 3500 4150 0 0 {name=l107 lab=tf_m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 4140 0 0 {name=M127 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 4140 0 0 {name=M128 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 4260 0 0 {name=M129 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 4360 0 0 {name=M130 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 4310 0 0 {name=l108 lab=tf_sa}
C {lab_pin.sym} 4160 4140 0 0 {name=l109 lab=run}
C {lab_pin.sym} 3960 4360 0 0 {name=l110 lab=run}
C {lab_wire.sym} 3940 4250 0 0 {name=l111 lab=tf_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 4580 0 1 {name=M131 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 4700 0 1 {name=M132 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 4290 4200 0 0 {name=l112 lab=tf_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 4140 0 0 {name=M133 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 4260 0 0 {name=M134 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4640 4250 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_wire.sym} 2960 3940 0 0 {name=l113 lab=fb2}
C {lab_pin.sym} 0 320 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 0 560 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 0 850 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 0 1250 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1130 1370 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1130 1610 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 0 1900 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 0 2300 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 530 2420 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 530 2660 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2300 2950 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 2300 3350 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2930 3470 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 2930 3710 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2500 4000 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 2500 4400 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 3130 4520 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 3130 4760 0 0 {name=l131 lab=vss}
