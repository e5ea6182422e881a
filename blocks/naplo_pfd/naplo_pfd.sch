v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 220 0 {}
N 220 0 560 0 {}
N 560 0 900 0 {}
N 900 0 1200 0 {}
N 1200 0 1520 0 {}
N 1520 0 2360 0 {}
N 2360 0 2700 0 {}
N 0 360 220 360 {}
N 220 360 560 360 {}
N 560 360 900 360 {}
N 900 360 1200 360 {}
N 1200 360 1520 360 {}
N 1520 360 2360 360 {}
N 2360 360 2700 360 {}
N 2700 360 2990 360 {}
N 220 0 220 50 {}
N 560 0 560 50 {}
N 900 0 900 50 {}
N 220 310 220 360 {}
N 560 310 560 360 {}
N 900 310 900 360 {}
N 1200 310 1200 360 {}
N 1520 310 1520 360 {}
N 2360 310 2360 360 {}
N 2700 310 2700 360 {}
N 1200 0 1200 150 {}
N 1520 0 1520 150 {}
N 2360 0 2360 150 {}
N 2700 0 2700 150 {}
N 220 110 220 140 {}
N 220 140 220 150 {}
N 220 210 220 230 {}
N 220 230 220 250 {}
N 560 110 560 130 {}
N 560 130 560 150 {}
N 560 210 560 240 {}
N 560 240 560 250 {}
N 900 110 900 130 {}
N 900 130 900 150 {}
N 900 210 900 240 {}
N 900 240 900 250 {}
N 1160 180 1140 180 {}
N 1140 180 1140 230 {}
N 1140 230 1140 280 {}
N 1140 280 1160 280 {}
N 1200 210 1200 230 {}
N 1200 230 1200 250 {}
N 1480 180 1460 180 {}
N 1460 180 1460 230 {}
N 1460 230 1460 280 {}
N 1460 280 1480 280 {}
N 1520 210 1520 230 {}
N 1520 230 1520 250 {}
N 2320 180 2300 180 {}
N 2300 180 2300 250 {}
N 2300 250 2300 280 {}
N 2300 280 2320 280 {}
N 2360 210 2360 230 {}
N 2360 230 2360 250 {}
N 2660 180 2640 180 {}
N 2640 180 2640 280 {}
N 2640 280 2660 280 {}
N 2700 210 2700 230 {}
N 2700 230 2700 250 {}
N 0 180 180 180 {}
N 180 80 150 80 {}
N 180 280 150 280 {}
N 220 230 440 230 {}
N 440 230 440 340 {}
N 440 340 700 340 {}
N 700 340 790 340 {}
N 790 340 790 280 {}
N 790 280 790 130 {}
N 790 130 790 80 {}
N 790 80 860 80 {}
N 790 280 860 280 {}
N 560 130 790 130 {}
N 520 280 500 280 {}
N 860 180 840 180 {}
N 900 130 1110 130 {}
N 1110 130 1120 130 {}
N 1120 130 1120 230 {}
N 1120 230 1140 230 {}
N 1120 130 1120 20 {}
N 500 20 1120 20 {}
N 1120 20 1740 20 {}
N 500 20 500 80 {}
N 500 80 520 80 {}
N 500 80 500 180 {}
N 500 180 520 180 {}
N 1520 230 1740 230 {}
N 1740 230 1740 130 {}
N 1740 130 1740 20 {}
N 1200 230 1420 230 {}
N 1420 230 1455 230 {}
N 1455 230 1460 230 {}
N 1420 230 1420 340 {}
N 1420 340 2640 340 {}
N 2640 340 2640 280 {}
N 1740 130 1850 130 {}
N 1850 130 1850 150 {}
N 1850 130 2110 130 {}
N 2110 130 2110 150 {}
N 1850 210 1850 250 {}
N 1850 250 2110 250 {}
N 2110 250 2290 250 {}
N 2290 250 2300 250 {}
N 2110 210 2110 250 {}
N 1810 180 1790 180 {}
N 1850 180 2050 180 {}
N 2050 180 2070 180 {}
N 2360 230 2580 230 {}
N 2580 230 2580 20 {}
N 2580 20 2930 20 {}
N 2930 20 2930 100 {}
N 2930 100 2990 100 {}
N 2990 100 3460 100 {}
N 2700 230 2990 230 {}
N 2990 230 3460 230 {}
N 2990 290 2990 360 {}
N 220 80 220 50 {}
N 220 180 310 180 {}
N 220 280 220 310 {}
N 560 80 560 50 {}
N 560 180 650 180 {}
N 560 280 560 310 {}
N 900 80 900 50 {}
N 900 180 990 180 {}
N 900 280 900 310 {}
N 1200 180 1200 150 {}
N 1200 280 1200 310 {}
N 1520 180 1520 150 {}
N 1520 280 1520 310 {}
N 2110 180 2200 180 {}
N 2360 180 2360 150 {}
N 2360 280 2360 310 {}
N 2700 180 2700 150 {}
N 2700 280 2700 310 {}
N 0 520 320 520 {}
N 320 520 940 520 {}
N 0 980 320 980 {}
N 320 980 640 980 {}
N 640 980 940 980 {}
N 940 980 1180 980 {}
N 320 520 320 570 {}
N 940 520 940 670 {}
N 320 830 320 980 {}
N 640 930 640 980 {}
N 940 830 940 980 {}
N 1180 810 1180 980 {}
N 320 630 320 650 {}
N 320 650 320 670 {}
N 320 650 630 650 {}
N 630 650 640 650 {}
N 640 650 640 670 {}
N 320 730 320 750 {}
N 320 750 320 770 {}
N 640 730 640 750 {}
N 640 750 640 770 {}
N 320 750 640 750 {}
N 640 750 870 750 {}
N 870 750 880 750 {}
N 640 830 640 860 {}
N 640 860 640 870 {}
N 900 700 880 700 {}
N 880 700 880 750 {}
N 880 750 880 800 {}
N 880 800 900 800 {}
N 940 730 940 750 {}
N 940 750 940 770 {}
N 940 750 1180 750 {}
N 1180 750 1180 750 {}
N 1180 750 1300 750 {}
N 0 650 210 650 {}
N 280 600 210 600 {}
N 210 600 210 650 {}
N 210 650 210 800 {}
N 210 800 280 800 {}
N 280 700 260 700 {}
N 600 700 580 700 {}
N 600 800 580 800 {}
N 600 900 580 900 {}
N 320 600 320 570 {}
N 320 700 410 700 {}
N 320 800 320 830 {}
N 640 700 730 700 {}
N 640 800 730 800 {}
N 640 900 640 930 {}
N 940 700 940 670 {}
N 940 800 940 830 {}
N 0 1140 220 1140 {}
N 220 1140 560 1140 {}
N 560 1140 900 1140 {}
N 900 1140 1200 1140 {}
N 1200 1140 1520 1140 {}
N 1520 1140 2360 1140 {}
N 2360 1140 2700 1140 {}
N 0 1500 220 1500 {}
N 220 1500 560 1500 {}
N 560 1500 900 1500 {}
N 900 1500 1200 1500 {}
N 1200 1500 1520 1500 {}
N 1520 1500 2360 1500 {}
N 2360 1500 2700 1500 {}
N 2700 1500 2990 1500 {}
N 220 1140 220 1190 {}
N 560 1140 560 1190 {}
N 900 1140 900 1190 {}
N 220 1450 220 1500 {}
N 560 1450 560 1500 {}
N 900 1450 900 1500 {}
N 1200 1450 1200 1500 {}
N 1520 1450 1520 1500 {}
N 2360 1450 2360 1500 {}
N 2700 1450 2700 1500 {}
N 1200 1140 1200 1290 {}
N 1520 1140 1520 1290 {}
N 2360 1140 2360 1290 {}
N 2700 1140 2700 1290 {}
N 220 1250 220 1280 {}
N 220 1280 220 1290 {}
N 220 1350 220 1370 {}
N 220 1370 220 1390 {}
N 560 1250 560 1270 {}
N 560 1270 560 1290 {}
N 560 1350 560 1380 {}
N 560 1380 560 1390 {}
N 900 1250 900 1270 {}
N 900 1270 900 1290 {}
N 900 1350 900 1380 {}
N 900 1380 900 1390 {}
N 1160 1320 1140 1320 {}
N 1140 1320 1140 1370 {}
N 1140 1370 1140 1420 {}
N 1140 1420 1160 1420 {}
N 1200 1350 1200 1370 {}
N 1200 1370 1200 1390 {}
N 1480 1320 1460 1320 {}
N 1460 1320 1460 1370 {}
N 1460 1370 1460 1420 {}
N 1460 1420 1480 1420 {}
N 1520 1350 1520 1370 {}
N 1520 1370 1520 1390 {}
N 2320 1320 2300 1320 {}
N 2300 1320 2300 1390 {}
N 2300 1390 2300 1420 {}
N 2300 1420 2320 1420 {}
N 2360 1350 2360 1370 {}
N 2360 1370 2360 1390 {}
N 2660 1320 2640 1320 {}
N 2640 1320 2640 1420 {}
N 2640 1420 2660 1420 {}
N 2700 1350 2700 1370 {}
N 2700 1370 2700 1390 {}
N 0 1320 180 1320 {}
N 180 1220 150 1220 {}
N 180 1420 150 1420 {}
N 220 1370 440 1370 {}
N 440 1370 440 1480 {}
N 440 1480 700 1480 {}
N 700 1480 790 1480 {}
N 790 1480 790 1420 {}
N 790 1420 790 1270 {}
N 790 1270 790 1220 {}
N 790 1220 860 1220 {}
N 790 1420 860 1420 {}
N 560 1270 790 1270 {}
N 520 1420 500 1420 {}
N 860 1320 840 1320 {}
N 900 1270 1110 1270 {}
N 1110 1270 1120 1270 {}
N 1120 1270 1120 1370 {}
N 1120 1370 1140 1370 {}
N 1120 1270 1120 1160 {}
N 500 1160 1120 1160 {}
N 1120 1160 1740 1160 {}
N 500 1160 500 1220 {}
N 500 1220 520 1220 {}
N 500 1220 500 1320 {}
N 500 1320 520 1320 {}
N 1520 1370 1740 1370 {}
N 1740 1370 1740 1270 {}
N 1740 1270 1740 1160 {}
N 1200 1370 1420 1370 {}
N 1420 1370 1455 1370 {}
N 1455 1370 1460 1370 {}
N 1420 1370 1420 1480 {}
N 1420 1480 2640 1480 {}
N 2640 1480 2640 1420 {}
N 1740 1270 1850 1270 {}
N 1850 1270 1850 1290 {}
N 1850 1270 2110 1270 {}
N 2110 1270 2110 1290 {}
N 1850 1350 1850 1390 {}
N 1850 1390 2110 1390 {}
N 2110 1390 2290 1390 {}
N 2290 1390 2300 1390 {}
N 2110 1350 2110 1390 {}
N 1810 1320 1790 1320 {}
N 1850 1320 2050 1320 {}
N 2050 1320 2070 1320 {}
N 2360 1370 2580 1370 {}
N 2580 1370 2580 1160 {}
N 2580 1160 2930 1160 {}
N 2930 1160 2930 1240 {}
N 2930 1240 2990 1240 {}
N 2990 1240 3460 1240 {}
N 2700 1370 2990 1370 {}
N 2990 1370 3460 1370 {}
N 2990 1430 2990 1500 {}
N 220 1220 220 1190 {}
N 220 1320 310 1320 {}
N 220 1420 220 1450 {}
N 560 1220 560 1190 {}
N 560 1320 650 1320 {}
N 560 1420 560 1450 {}
N 900 1220 900 1190 {}
N 900 1320 990 1320 {}
N 900 1420 900 1450 {}
N 1200 1320 1200 1290 {}
N 1200 1420 1200 1450 {}
N 1520 1320 1520 1290 {}
N 1520 1420 1520 1450 {}
N 2110 1320 2200 1320 {}
N 2360 1320 2360 1290 {}
N 2360 1420 2360 1450 {}
N 2700 1320 2700 1290 {}
N 2700 1420 2700 1450 {}
N 0 1660 320 1660 {}
N 320 1660 820 1660 {}
N 820 1660 1000 1660 {}
N 1000 1660 1180 1660 {}
N 1180 1660 1360 1660 {}
N 1360 1660 1540 1660 {}
N 1540 1660 1720 1660 {}
N 1720 1660 2520 1660 {}
N 2520 1660 3180 1660 {}
N 0 2020 320 2020 {}
N 320 2020 640 2020 {}
N 640 2020 820 2020 {}
N 820 2020 1000 2020 {}
N 1000 2020 1180 2020 {}
N 1180 2020 1360 2020 {}
N 1360 2020 1540 2020 {}
N 1540 2020 1720 2020 {}
N 1720 2020 1920 2020 {}
N 1920 2020 2220 2020 {}
N 2220 2020 2520 2020 {}
N 2520 2020 2820 2020 {}
N 2820 2020 3180 2020 {}
N 320 1660 320 1710 {}
N 320 1970 320 2020 {}
N 640 1970 640 2020 {}
N 320 1770 320 1800 {}
N 320 1800 320 1810 {}
N 320 1870 320 1890 {}
N 320 1890 320 1910 {}
N 320 1890 640 1890 {}
N 640 1890 640 1910 {}
N 280 1740 210 1740 {}
N 210 1740 210 1790 {}
N 210 1790 210 1940 {}
N 210 1940 280 1940 {}
N 210 1790 180 1790 {}
N 280 1840 260 1840 {}
N 600 1940 580 1940 {}
N 320 1740 320 1710 {}
N 320 1840 410 1840 {}
N 320 1940 320 1970 {}
N 640 1940 640 1970 {}
N 820 1660 820 1810 {}
N 820 1970 820 2020 {}
N 640 1890 750 1890 {}
N 750 1890 760 1890 {}
N 780 1840 760 1840 {}
N 760 1840 760 1890 {}
N 760 1890 760 1940 {}
N 760 1940 780 1940 {}
N 820 1870 820 1890 {}
N 820 1890 820 1910 {}
N 820 1840 820 1810 {}
N 820 1940 820 1970 {}
N 1000 1660 1000 1810 {}
N 1000 1970 1000 2020 {}
N 820 1890 930 1890 {}
N 930 1890 940 1890 {}
N 960 1840 940 1840 {}
N 940 1840 940 1890 {}
N 940 1890 940 1940 {}
N 940 1940 960 1940 {}
N 1000 1870 1000 1890 {}
N 1000 1890 1000 1910 {}
N 1000 1840 1000 1810 {}
N 1000 1940 1000 1970 {}
N 1180 1660 1180 1810 {}
N 1180 1970 1180 2020 {}
N 1000 1890 1110 1890 {}
N 1110 1890 1120 1890 {}
N 1140 1840 1120 1840 {}
N 1120 1840 1120 1890 {}
N 1120 1890 1120 1940 {}
N 1120 1940 1140 1940 {}
N 1180 1870 1180 1890 {}
N 1180 1890 1180 1910 {}
N 1180 1840 1180 1810 {}
N 1180 1940 1180 1970 {}
N 1360 1660 1360 1810 {}
N 1360 1970 1360 2020 {}
N 1180 1890 1290 1890 {}
N 1290 1890 1300 1890 {}
N 1320 1840 1300 1840 {}
N 1300 1840 1300 1890 {}
N 1300 1890 1300 1940 {}
N 1300 1940 1320 1940 {}
N 1360 1870 1360 1890 {}
N 1360 1890 1360 1910 {}
N 1360 1840 1360 1810 {}
N 1360 1940 1360 1970 {}
N 1540 1660 1540 1810 {}
N 1540 1970 1540 2020 {}
N 1360 1890 1470 1890 {}
N 1470 1890 1480 1890 {}
N 1500 1840 1480 1840 {}
N 1480 1840 1480 1890 {}
N 1480 1890 1480 1940 {}
N 1480 1940 1500 1940 {}
N 1540 1870 1540 1890 {}
N 1540 1890 1540 1910 {}
N 1540 1840 1540 1810 {}
N 1540 1940 1540 1970 {}
N 1720 1660 1720 1810 {}
N 1720 1970 1720 2020 {}
N 1540 1890 1610 1890 {}
N 1610 1890 1620 1890 {}
N 1620 1890 1660 1890 {}
N 1680 1840 1660 1840 {}
N 1660 1840 1660 1890 {}
N 1660 1890 1660 1940 {}
N 1660 1940 1680 1940 {}
N 1720 1870 1720 1890 {}
N 1720 1890 1720 1910 {}
N 1720 1840 1720 1810 {}
N 1720 1940 1720 1970 {}
N 1620 1890 1620 1740 {}
N 1620 1740 1880 1740 {}
N 1720 1890 1830 1890 {}
N 1830 1890 1840 1890 {}
N 1840 1890 1840 1840 {}
N 1840 1840 1880 1840 {}
N 1920 1770 1920 1800 {}
N 1920 1800 1920 1810 {}
N 1920 1870 1920 1890 {}
N 1920 1890 1920 1910 {}
N 1920 1890 2210 1890 {}
N 2210 1890 2220 1890 {}
N 2220 1890 2220 1910 {}
N 1920 1970 1920 2020 {}
N 2220 1970 2220 2020 {}
N 1880 1940 1860 1940 {}
N 2180 1940 2160 1940 {}
N 1920 1740 2010 1740 {}
N 1920 1840 2010 1840 {}
N 1920 1940 1920 1970 {}
N 2220 1940 2220 1970 {}
N 2520 1660 2520 1810 {}
N 2520 1970 2520 2020 {}
N 2480 1840 2460 1840 {}
N 2460 1840 2460 1890 {}
N 2460 1890 2460 1940 {}
N 2460 1940 2480 1940 {}
N 2520 1870 2520 1890 {}
N 2520 1890 2520 1910 {}
N 3180 1660 3180 1810 {}
N 3180 1970 3180 2020 {}
N 3140 1840 3120 1840 {}
N 3120 1840 3120 1890 {}
N 3120 1890 3120 1940 {}
N 3120 1940 3140 1940 {}
N 3180 1870 3180 1890 {}
N 3180 1890 3180 1910 {}
N 2820 1970 2820 2020 {}
N 1920 1710 1920 1680 {}
N 1920 1680 2430 1680 {}
N 2430 1680 2440 1680 {}
N 2440 1680 3400 1680 {}
N 3400 1680 3400 1890 {}
N 3400 1890 3180 1890 {}
N 2440 1680 2440 1890 {}
N 2440 1890 2460 1890 {}
N 2520 1890 2820 1890 {}
N 2820 1890 2820 1910 {}
N 2820 1890 3050 1890 {}
N 3050 1890 3120 1890 {}
N 3050 1890 3050 2000 {}
N 3050 2000 3460 2000 {}
N 2780 1940 2760 1940 {}
N 0 2080 60 2080 {}
N 2520 1840 2520 1810 {}
N 2520 1940 2520 1970 {}
N 2820 1940 2820 1970 {}
N 3180 1840 3180 1810 {}
N 3180 1940 3180 1970 {}
T {route to the pump} 3010 172 0 0 0.2 0.2 {}
T {arm off in reset} 305 74 0 0 0.2 0.2 {}
T {arm while the clock is
low} 305 192 0 0 0.2 0.2 {}
T {reset} 305 274 0 0 0.2 0.2 {}
T {weak keeper, armed with
the clock high} 645 68 0 0 0.2 0.2 {}
T {weak keeper, disarmed
with the clock high} 645 192 0 0 0.2 0.2 {}
T {keeper off while arming} 645 274 0 0 0.2 0.2 {}
T {state low side, reset
pull-up} 985 68 0 0 0.2 0.2 {}
T {clock edge sets the
state} 985 192 0 0 0.2 0.2 {}
T {only when armed} 985 274 0 0 0.2 0.2 {}
T {state, drives reset,
flag and complement} 1285 168 0 0 0.2 0.2 {}
T {weak keeper of the idle
state} 1605 168 0 0 0.2 0.2 {}
T {weak keeper of the set
state} 1605 268 0 0 0.2 0.2 {}
T {pass gate matches the state inverter} 1860 80 0 0 0.2 0.2 {}
T {true output, pass gate
and one stage} 2445 168 0 0 0.2 0.2 {}
T {complement output, two
stages from the state} 2785 168 0 0 0.2 0.2 {}
T {up flop} 0 -60 0 0 0.3 0.3 {}
T {external reset, twice
the and's pull-up so the
reset pulse stays short} 405 582 0 0 0.2 0.2 {}
T {external reset holds
both flops idle while
the divider restarts} 405 782 0 0 0.2 0.2 {}
T {reset and} 660 612 0 0 0.2 0.2 {}
T {reset driver, weak pull-
up for a reset pulse of
about 205 ps, so that
the pump's currents
settle in it} 1025 670 0 0 0.2 0.2 {}
T {reset driver} 1025 794 0 0 0.2 0.2 {}
T {reset to both flops} 1200 850 0 0 0.2 0.2 {}
T {reset: and of both states, or rst} 0 460 0 0 0.3 0.3 {}
T {route to the pump} 3010 1312 0 0 0.2 0.2 {}
T {arm off in reset} 305 1214 0 0 0.2 0.2 {}
T {arm while the clock is
low} 305 1332 0 0 0.2 0.2 {}
T {reset} 305 1414 0 0 0.2 0.2 {}
T {weak keeper, armed with
the clock high} 645 1208 0 0 0.2 0.2 {}
T {weak keeper, disarmed
with the clock high} 645 1332 0 0 0.2 0.2 {}
T {keeper off while arming} 645 1414 0 0 0.2 0.2 {}
T {state low side, reset
pull-up} 985 1208 0 0 0.2 0.2 {}
T {clock edge sets the
state} 985 1332 0 0 0.2 0.2 {}
T {only when armed} 985 1414 0 0 0.2 0.2 {}
T {state, drives reset,
flag and complement} 1285 1308 0 0 0.2 0.2 {}
T {weak keeper of the idle
state} 1605 1308 0 0 0.2 0.2 {}
T {weak keeper of the set
state} 1605 1408 0 0 0.2 0.2 {}
T {pass gate matches the state inverter} 1860 1220 0 0 0.2 0.2 {}
T {true output, pass gate
and one stage} 2445 1308 0 0 0.2 0.2 {}
T {complement output, two
stages from the state} 2785 1308 0 0 0.2 0.2 {}
T {down flop} 0 1080 0 0 0.3 0.3 {}
T {up or dn set: the window
follows every pulse, so
a lag past half a period
is seen} 405 1716 0 0 0.2 0.2 {}
T {sample delay, long channel} 800 1730 0 0 0.2 0.2 {}
T {sample window opens} 2005 1752 0 0 0.2 0.2 {}
T {sample window closes} 2005 1852 0 0 0.2 0.2 {}
T {up still high} 2005 1934 0 0 0.2 0.2 {}
T {dn still high} 2305 1934 0 0 0.2 0.2 {}
T {flag driver, weaker than
the clear} 2605 1828 0 0 0.2 0.2 {}
T {clear overrides the flag
driver} 2905 1928 0 0 0.2 0.2 {}
T {weak flag keeper} 3265 1834 0 0 0.2 0.2 {}
T {phase-error flag: sampled window after each pulse, latched until pe_clr} 0 1600 0 0 0.3 0.3 {}
C {ipin.sym} 0 180 0 0 {name=p3 lab=ref}
C {opin.sym} 3460 100 0 0 {name=p5 lab=up}
C {opin.sym} 3460 230 0 0 {name=p6 lab=upb}
C {ipin.sym} 0 650 0 0 {name=p11 lab=rst}
C {ipin.sym} 0 1320 0 0 {name=p4 lab=fb}
C {opin.sym} 3460 1240 0 0 {name=p7 lab=dn}
C {opin.sym} 3460 1370 0 0 {name=p8 lab=dnb}
C {opin.sym} 3460 2000 0 0 {name=p9 lab=pe}
C {ipin.sym} 0 2080 0 0 {name=p10 lab=pe_clr}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 360 0 1 {name=p2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=MPRu l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 0 0 {name=MPAu l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MNRu l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 80 0 0 {name=MPBu l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 180 0 0 {name=MNCu l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 280 0 0 {name=MNBu l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 80 0 0 {name=MPKAu l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 180 0 0 {name=MNKAu l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 280 0 0 {name=MNKCu l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 180 0 0 {name=MPQu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 280 0 0 {name=MNQu l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 180 0 0 {name=MPKBu l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 280 0 0 {name=MNKBu l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 180 0 0 {name=MPOBu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 280 0 0 {name=MNOBu l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 180 0 0 {name=MNTu l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2090 180 0 0 {name=MPTu l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 180 0 0 {name=MPOu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 280 0 0 {name=MNOu l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1220 0 0 {name=MPRd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1320 0 0 {name=MPAd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1420 0 0 {name=MNRd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1220 0 0 {name=MPBd l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1320 0 0 {name=MNCd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1420 0 0 {name=MNBd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1220 0 0 {name=MPKAd l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1320 0 0 {name=MNKAd l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1420 0 0 {name=MNKCd l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1320 0 0 {name=MPQd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1420 0 0 {name=MNQd l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1320 0 0 {name=MPKBd l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1420 0 0 {name=MNKBd l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 1320 0 0 {name=MPOBd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1420 0 0 {name=MNOBd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 1320 0 0 {name=MNTd l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2090 1320 0 0 {name=MPTd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1320 0 0 {name=MPOd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1420 0 0 {name=MNOd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MPN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 700 0 0 {name=MPN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=MNN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 900 0 0 {name=MNN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 700 0 0 {name=MPR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 800 0 0 {name=MNR3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1740 0 0 {name=MPO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1840 0 0 {name=MPO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1940 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1940 0 0 {name=MNO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1840 0 0 {name=MPD1 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1940 0 0 {name=MND1 l=0.34u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1840 0 0 {name=MPD2 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1940 0 0 {name=MND2 l=0.34u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1840 0 0 {name=MPD3 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1940 0 0 {name=MND3 l=0.34u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1840 0 0 {name=MPD4 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1940 0 0 {name=MND4 l=0.34u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1840 0 0 {name=MPD5 l=0.34u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1940 0 0 {name=MND5 l=0.34u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1840 0 0 {name=MPD6 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1940 0 0 {name=MND6 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1740 0 0 {name=MNS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1840 0 0 {name=MNS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1940 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1940 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1840 0 0 {name=MPPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1940 0 0 {name=MNPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 1840 0 0 {name=MPKP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 1940 0 0 {name=MNKP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1940 0 0 {name=MNCL l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2990 130 0 0 {name=C_up model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2990 260 0 0 {name=C_upb model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2990 1270 0 0 {name=C_dn model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2990 1400 0 0 {name=C_dnb model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1180 780 0 0 {name=C_rst model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 150 80 0 0 {name=l1 lab=reset}
C {lab_pin.sym} 150 280 0 0 {name=l2 lab=reset}
C {lab_pin.sym} 500 280 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 840 180 0 0 {name=l4 lab=ref}
C {lab_pin.sym} 1790 180 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 2990 160 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 310 180 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 650 180 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 990 180 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 2200 180 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1300 750 0 1 {name=l11 lab=reset}
C {lab_pin.sym} 260 700 0 0 {name=l12 lab=qu}
C {lab_pin.sym} 580 700 0 0 {name=l13 lab=qd}
C {lab_pin.sym} 580 800 0 0 {name=l14 lab=qu}
C {lab_pin.sym} 580 900 0 0 {name=l15 lab=qd}
C {lab_pin.sym} 410 700 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 730 700 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 730 800 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 150 1220 0 0 {name=l19 lab=reset}
C {lab_pin.sym} 150 1420 0 0 {name=l20 lab=reset}
C {lab_pin.sym} 500 1420 0 0 {name=l21 lab=fb}
C {lab_pin.sym} 840 1320 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 1790 1320 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2990 1300 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 310 1320 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 650 1320 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 990 1320 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2200 1320 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 180 1790 0 0 {name=l29 lab=qu}
C {lab_pin.sym} 260 1840 0 0 {name=l30 lab=qd}
C {lab_pin.sym} 580 1940 0 0 {name=l31 lab=qd}
C {lab_pin.sym} 410 1840 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1860 1940 0 0 {name=l33 lab=qu}
C {lab_pin.sym} 2160 1940 0 0 {name=l34 lab=qd}
C {lab_pin.sym} 2010 1740 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2010 1840 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2760 1940 0 0 {name=l37 lab=pe_clr}
C {lab_pin.sym} 60 2080 0 1 {name=l38 lab=pe_clr}
C {lab_pin.sym} 0 520 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 0 980 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 0 1140 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 0 1500 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 0 1660 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 0 2020 0 0 {name=l44 lab=vss}
C {lab_wire.sym} 1455 230 0 0 {name=l45 lab=qu}
C {lab_wire.sym} 220 140 0 1 {name=l46 lab=n1u}
C {lab_wire.sym} 700 340 0 0 {name=l47 lab=au}
C {lab_wire.sym} 560 240 0 1 {name=l48 lab=n3u}
C {lab_wire.sym} 1110 130 0 0 {name=l49 lab=bu}
C {lab_wire.sym} 900 240 0 1 {name=l50 lab=n2u}
C {lab_wire.sym} 2290 250 0 0 {name=l51 lab=tu}
C {lab_wire.sym} 2050 180 0 0 {name=l52 lab=vss}
C {lab_wire.sym} 630 650 0 0 {name=l53 lab=rp}
C {lab_wire.sym} 870 750 0 0 {name=l54 lab=rn}
C {lab_wire.sym} 640 860 0 1 {name=l55 lab=n4}
C {lab_wire.sym} 1455 1370 0 0 {name=l56 lab=qd}
C {lab_wire.sym} 220 1280 0 1 {name=l57 lab=n1d}
C {lab_wire.sym} 700 1480 0 0 {name=l58 lab=ad}
C {lab_wire.sym} 560 1380 0 1 {name=l59 lab=n3d}
C {lab_wire.sym} 1110 1270 0 0 {name=l60 lab=bd}
C {lab_wire.sym} 900 1380 0 1 {name=l61 lab=n2d}
C {lab_wire.sym} 2290 1390 0 0 {name=l62 lab=td}
C {lab_wire.sym} 2050 1320 0 0 {name=l63 lab=vss}
C {lab_wire.sym} 930 1890 0 0 {name=l64 lab=d1}
C {lab_wire.sym} 1110 1890 0 0 {name=l65 lab=d2}
C {lab_wire.sym} 1290 1890 0 0 {name=l66 lab=d3}
C {lab_wire.sym} 1470 1890 0 0 {name=l67 lab=d4}
C {lab_wire.sym} 750 1890 0 0 {name=l68 lab=o0}
C {lab_wire.sym} 320 1800 0 1 {name=l69 lab=n5}
C {lab_wire.sym} 1610 1890 0 0 {name=l70 lab=d5}
C {lab_wire.sym} 1830 1890 0 0 {name=l71 lab=d6}
C {lab_wire.sym} 1920 1800 0 1 {name=l72 lab=n6}
C {lab_wire.sym} 2210 1890 0 0 {name=l73 lab=n7}
C {lab_wire.sym} 2430 1680 0 0 {name=l74 lab=pb}
