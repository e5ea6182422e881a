v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -720 300 -720 {lab=vdd}
N 0 -520 260 -520 {lab=pd}
N 0 60 110 60 {lab=inp}
N 0 200 110 200 {lab=inn}
N 100 270 200 270 {lab=ibm}
N 100 270 100 350 {lab=ibm}
N 0 430 100 430 {lab=ib}
N 100 410 100 430 {lab=ib}
N 60 540 60 585 {lab=pd}
N 60 585 60 630 {lab=pd}
N 20 585 60 585 {lab=pd}
N 100 570 100 585 {lab=pdb}
N 100 585 100 600 {lab=pdb}
N 100 585 140 585 {lab=pdb}
N 100 510 100 540 {lab=vdd}
N 100 630 100 660 {lab=vss}
N 0 460 240 460 {lab=vss}
N 170 60 440 60 {lab=clkp}
N 170 200 440 200 {lab=clkn}
N 200 270 240 270 {lab=ibm}
N 200 340 200 270 {lab=ibm}
N 240 -385 240 100 {lab=vcm}
N 240 100 240 130 {lab=vcm}
N 240 130 440 130 {lab=vcm}
N 240 270 480 270 {lab=ibm}
N 240 310 240 270 {lab=ibm}
N 240 340 240 370 {lab=vss}
N 240 370 240 460 {lab=vss}
N 240 460 480 460 {lab=vss}
N 300 -720 800 -720 {lab=vdd}
N 300 -550 300 -720 {lab=vdd}
N 300 -520 300 -550 {lab=vdd}
N 300 -490 300 -475 {lab=vtop}
N 300 -475 300 -460 {lab=vtop}
N 300 -400 300 -385 {lab=vcm}
N 300 -385 240 -385 {lab=vcm}
N 300 -385 300 -370 {lab=vcm}
N 300 -385 560 -385 {lab=vcm}
N 440 60 700 60 {lab=clkp}
N 440 120 440 130 {lab=vcm}
N 440 130 440 140 {lab=vcm}
N 440 200 900 200 {lab=clkn}
N 480 270 1160 270 {lab=ibm}
N 480 310 480 270 {lab=ibm}
N 480 340 480 370 {lab=vss}
N 480 370 480 460 {lab=vss}
N 480 460 1200 460 {lab=vss}
N 700 60 1020 60 {lab=clkp}
N 760 -690 950 -690 {lab=outin}
N 760 -560 660 -560 {lab=outin}
N 760 -560 760 -690 {lab=outin}
N 760 -330 760 -560 {lab=outin}
N 800 -720 1640 -720 {lab=vdd}
N 800 -560 800 -720 {lab=vdd}
N 800 -500 800 -450 {lab=outqn}
N 800 -450 800 -360 {lab=outqn}
N 800 -450 1100 -450 {lab=outqn}
N 800 -330 860 -330 {lab=vss}
N 800 -300 800 -215 {lab=srcm}
N 800 -215 1060 -215 {lab=srcm}
N 900 200 1160 200 {lab=clkn}
N 950 -690 2340 -690 {lab=outin}
N 1020 -140 1020 60 {lab=clkp}
N 1020 60 1160 60 {lab=clkp}
N 1060 -215 1060 -170 {lab=srcm}
N 1060 -215 1100 -215 {lab=srcm}
N 1060 -140 1120 -140 {lab=vss}
N 1060 -110 1060 -50 {lab=tailm}
N 1060 -50 1100 -50 {lab=tailm}
N 1100 -665 1250 -665 {lab=outqn}
N 1100 -450 1100 -665 {lab=outqn}
N 1100 -450 1100 -420 {lab=outqn}
N 1100 -420 1100 -360 {lab=outqn}
N 1100 -330 1040 -330 {lab=vss}
N 1100 -300 1100 -240 {lab=holdm}
N 1100 -240 1200 -240 {lab=holdm}
N 1100 -215 1640 -215 {lab=srcm}
N 1100 -50 1200 -50 {lab=tailm}
N 1140 -330 1160 -330 {lab=outqp}
N 1160 -400 1340 -400 {lab=outqp}
N 1160 -330 1160 -400 {lab=outqp}
N 1160 60 2620 60 {lab=clkp}
N 1160 200 1380 200 {lab=clkn}
N 1160 270 2400 270 {lab=ibm}
N 1160 340 1160 270 {lab=ibm}
N 1200 -240 1340 -240 {lab=holdm}
N 1200 -50 1200 310 {lab=tailm}
N 1200 -50 1280 -50 {lab=tailm}
N 1200 340 1200 370 {lab=vss}
N 1200 370 1200 460 {lab=vss}
N 1200 460 2440 460 {lab=vss}
N 1250 -665 2920 -665 {lab=outqn}
N 1280 -420 1100 -420 {lab=outqn}
N 1280 -330 1280 -420 {lab=outqn}
N 1280 -50 1340 -50 {lab=tailm}
N 1300 -330 1280 -330 {lab=outqn}
N 1340 -450 1340 -400 {lab=outqp}
N 1340 -400 1340 -360 {lab=outqp}
N 1340 -330 1400 -330 {lab=vss}
N 1340 -240 1340 -300 {lab=holdm}
N 1340 -240 1340 -170 {lab=holdm}
N 1340 -140 1280 -140 {lab=vss}
N 1340 -50 1340 -110 {lab=tailm}
N 1380 -140 1380 200 {lab=clkn}
N 1380 200 2260 200 {lab=clkn}
N 1640 -720 2040 -720 {lab=vdd}
N 1640 -560 1640 -720 {lab=vdd}
N 1640 -500 1640 -450 {lab=outqp}
N 1640 -450 1340 -450 {lab=outqp}
N 1640 -450 1640 -385 {lab=outqp}
N 1640 -385 1640 -360 {lab=outqp}
N 1640 -385 1770 -385 {lab=outqp}
N 1640 -330 1580 -330 {lab=vss}
N 1640 -215 1640 -300 {lab=srcm}
N 1680 -640 1770 -640 {lab=outip}
N 1680 -560 1680 -640 {lab=outip}
N 1680 -560 1780 -560 {lab=outip}
N 1680 -330 1680 -560 {lab=outip}
N 1770 -640 2580 -640 {lab=outip}
N 1770 -385 1860 -385 {lab=outqp}
N 1860 -385 2000 -385 {lab=outqp}
N 2000 -615 3200 -615 {lab=outqp}
N 2000 -385 2000 -615 {lab=outqp}
N 2000 -330 2000 -385 {lab=outqp}
N 2040 -720 2880 -720 {lab=vdd}
N 2040 -560 2040 -720 {lab=vdd}
N 2040 -500 2040 -450 {lab=outin}
N 2040 -450 2040 -360 {lab=outin}
N 2040 -450 2340 -450 {lab=outin}
N 2040 -330 2100 -330 {lab=vss}
N 2040 -300 2040 -215 {lab=srcs}
N 2040 -215 2300 -215 {lab=srcs}
N 2260 -140 2260 200 {lab=clkn}
N 2300 -215 2300 -170 {lab=srcs}
N 2300 -215 2340 -215 {lab=srcs}
N 2300 -140 2360 -140 {lab=vss}
N 2300 -110 2300 -50 {lab=tails}
N 2300 -50 2340 -50 {lab=tails}
N 2340 -690 3200 -690 {lab=outin}
N 2340 -450 2340 -690 {lab=outin}
N 2340 -450 2340 -420 {lab=outin}
N 2340 -420 2340 -360 {lab=outin}
N 2340 -330 2280 -330 {lab=vss}
N 2340 -300 2340 -240 {lab=holds}
N 2340 -240 2440 -240 {lab=holds}
N 2340 -215 2880 -215 {lab=srcs}
N 2340 -50 2440 -50 {lab=tails}
N 2380 -330 2400 -330 {lab=outip}
N 2400 -400 2580 -400 {lab=outip}
N 2400 -330 2400 -400 {lab=outip}
N 2400 340 2400 270 {lab=ib}
N 2440 -240 2580 -240 {lab=holds}
N 2440 -50 2440 310 {lab=tails}
N 2440 -50 2520 -50 {lab=tails}
N 2440 340 2440 370 {lab=vss}
N 2440 370 2440 460 {lab=vss}
N 2520 -420 2340 -420 {lab=outin}
N 2520 -330 2520 -420 {lab=outin}
N 2520 -50 2580 -50 {lab=tails}
N 2540 -330 2520 -330 {lab=outin}
N 2580 -640 3200 -640 {lab=outip}
N 2580 -450 2580 -640 {lab=outip}
N 2580 -450 2580 -400 {lab=outip}
N 2580 -400 2580 -360 {lab=outip}
N 2580 -330 2640 -330 {lab=vss}
N 2580 -240 2580 -300 {lab=holds}
N 2580 -240 2580 -170 {lab=holds}
N 2580 -140 2520 -140 {lab=vss}
N 2580 -50 2580 -110 {lab=tails}
N 2620 -140 2620 60 {lab=clkp}
N 2880 -560 2880 -720 {lab=vdd}
N 2880 -500 2880 -450 {lab=outip}
N 2880 -450 2580 -450 {lab=outip}
N 2880 -450 2880 -360 {lab=outip}
N 2880 -330 2820 -330 {lab=vss}
N 2880 -215 2880 -300 {lab=srcs}
N 2920 -665 3200 -665 {lab=outqn}
N 2920 -560 2920 -665 {lab=outqn}
N 2920 -560 3020 -560 {lab=outqn}
N 2920 -330 2920 -560 {lab=outqn}
T {as r5} 900 -555 0 0 0.2 0.2 {}
T {770 ohm, swing for the cmos
converter at ss, -40 C} 1540 -555 0 1 0.2 0.2 {}
T {track pair, narrower
than the hold pair} 822 -284 0 0 0.2 0.2 {}
T {as m10} 1362 -284 0 0 0.2 0.2 {}
T {as m8} 1618 -284 0 1 0.2 0.2 {}
T {hold pair, regenerates so
the divider starts from
its symmetric state} 1130 -310 0 0 0.2 0.2 {}
T {clock switch, no wider
to keep the tank load low} 1082 -94 0 0 0.2 0.2 {}
T {as m6} 1318 -94 0 1 0.2 0.2 {}
T {master tail, 96 units, in triode at
every corner, so its width sets the
latch current at ss, 1.14 V, -40 C} 1222 386 0 0 0.2 0.2 {}
T {tail wire, 30 um} 1295 20 0 0 0.2 0.2 {}
T {as r5} 2140 -555 0 0 0.2 0.2 {}
T {as r5} 2780 -555 0 1 0.2 0.2 {}
T {as m8} 2062 -284 0 0 0.2 0.2 {}
T {as m10} 2602 -284 0 0 0.2 0.2 {}
T {as m8} 2858 -284 0 1 0.2 0.2 {}
T {as m10} 2370 -310 0 0 0.2 0.2 {}
T {as m6} 2322 -94 0 0 0.2 0.2 {}
T {as m6} 2558 -94 0 1 0.2 0.2 {}
T {slave tail, as m3} 2462 386 0 0 0.2 0.2 {}
T {tail wire, 30 um} 2535 20 0 0 0.2 0.2 {}
T {routed round the
latch, so one
side is longer} 675 -490 0 0 0.2 0.2 {}
T {as c6} 1795 -490 0 0 0.2 0.2 {}
T {cross wiring
between the
latches} 1875 -315 0 0 0.2 0.2 {}
T {as c6} 3035 -490 0 0 0.2 0.2 {}
T {input coupling,
about 3x the clock
node so the tank
sees 20 fF} 90 75 0 0 0.2 0.2 {}
T {as c2} 90 215 0 0 0.2 0.2 {}
T {10 kohm, high-pass
corner near 150 MHz} 540 65 0 0 0.2 0.2 {}
T {as r3} 540 155 0 0 0.2 0.2 {}
T {coupling plate and
wire to both latches} 800 80 0 0 0.2 0.2 {}
T {as c4} 1000 155 0 0 0.2 0.2 {}
T {input switch, opens in power-down
so the bias source stops too} 190 480 0 0 0.2 0.2 {}
T {pd inverted} 170 600 0 0 0.2 0.2 {}
T {divider switch, opens
in power-down} 400 -540 0 0 0.2 0.2 {}
T {clock bias about
0.9 V at 45 uA} 400 -445 0 0 0.2 0.2 {}
T {lower leg of the
clock bias} 400 -355 0 0 0.2 0.2 {}
T {clock bias
decoupling} 575 -315 0 0 0.2 0.2 {}
T {bias diode, 50 uA
at about 0.55 V} 262 386 0 0 0.2 0.2 {}
T {power-down, pulls the
mirror gates to vss} 502 386 0 0 0.2 0.2 {}
T {clock input and bias} 60 -770 0 0 0.3 0.3 {}
T {master latch} 800 -770 0 0 0.3 0.3 {}
T {slave latch} 2040 -770 0 0 0.3 0.3 {}
T {ib mirror and power-down} 620 310 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 -530 0 0 {name=R6 w=2u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* as r5}
C {sg13g2_pr/rppd.sym} 1640 -530 0 1 {name=R5 w=2u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 770 ohm, swing for the cmos converter at ss, -40 C}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -330 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* track pair, narrower than the hold pair}
C {lab_pin.sym} 860 -330 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -330 0 1 {name=M10 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair, regenerates so the divider starts from its symmetric state}
C {lab_pin.sym} 1040 -330 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -330 0 0 {name=M11 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m10}
C {lab_pin.sym} 1400 -330 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -330 0 1 {name=M9 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m8}
C {lab_pin.sym} 1580 -330 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -140 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* clock switch, no wider to keep the tank load low}
C {lab_pin.sym} 1120 -140 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -140 0 1 {name=M7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m6}
C {lab_pin.sym} 1280 -140 0 0 {name=l6 lab=vss}
C {lab_wire.sym} 1100 -215 0 0 {name=l7 lab=srcm}
C {lab_wire.sym} 1200 -240 0 0 {name=l8 lab=holdm}
C {lab_wire.sym} 1100 -50 0 0 {name=l9 lab=tailm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 340 0 0 {name=M3 l=0.3u w=2u ng=1 m=96 model=sg13_lv_nmos spiceprefix=X
* master tail, 96 units, in triode at every corner, so its width sets the latch current at ss, 1.14 V, -40 C}
C {sg13g2_pr/cap_cpara.sym} 1280 -20 0 0 {name=C10 model=cparasitic C=6f spiceprefix=X
* tail wire along the 96 units, about 30 um}
C {lab_pin.sym} 1280 10 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 2040 -530 0 0 {name=R8 w=2u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* as r5}
C {sg13g2_pr/rppd.sym} 2880 -530 0 1 {name=R7 w=2u l=5.6u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* as r5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -330 0 0 {name=M14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m8}
C {lab_pin.sym} 2100 -330 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -330 0 1 {name=M16 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m10}
C {lab_pin.sym} 2280 -330 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -330 0 0 {name=M17 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m10}
C {lab_pin.sym} 2640 -330 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -330 0 1 {name=M15 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m8}
C {lab_pin.sym} 2820 -330 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -140 0 0 {name=M12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m6}
C {lab_pin.sym} 2360 -140 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -140 0 1 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
* as m6}
C {lab_pin.sym} 2520 -140 0 0 {name=l16 lab=vss}
C {lab_wire.sym} 2340 -215 0 0 {name=l17 lab=srcs}
C {lab_wire.sym} 2440 -240 0 0 {name=l18 lab=holds}
C {lab_wire.sym} 2340 -50 0 0 {name=l19 lab=tails}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 340 0 0 {name=M4 l=0.3u w=2u ng=1 m=96 model=sg13_lv_nmos spiceprefix=X
* slave tail, as m3}
C {sg13g2_pr/cap_cpara.sym} 2520 -20 0 0 {name=C11 model=cparasitic C=6f spiceprefix=X
* tail wire}
C {lab_pin.sym} 2520 10 0 0 {name=l20 lab=vss}
C {opin.sym} 3200 -690 0 0 {name=p1 lab=outin}
C {opin.sym} 3200 -665 0 0 {name=p2 lab=outqn}
C {opin.sym} 3200 -640 0 0 {name=p3 lab=outip}
C {opin.sym} 3200 -615 0 0 {name=p4 lab=outqp}
C {lab_wire.sym} 950 -690 0 0 {name=l21 lab=outin}
C {lab_wire.sym} 1250 -665 0 0 {name=l22 lab=outqn}
C {lab_wire.sym} 1770 -640 0 0 {name=l23 lab=outip}
C {lab_wire.sym} 1770 -385 0 0 {name=l24 lab=outqp}
C {sg13g2_pr/cap_cpara.sym} 660 -530 0 0 {name=C9 model=cparasitic C=4f spiceprefix=X
* routed round the latch, so one side is longer}
C {lab_pin.sym} 660 -500 0 0 {name=l25 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1780 -530 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X
* as c6}
C {lab_pin.sym} 1780 -500 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1860 -355 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X
* cross wiring between the latches}
C {lab_pin.sym} 1860 -325 0 0 {name=l27 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3020 -530 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X
* as c6}
C {lab_pin.sym} 3020 -500 0 0 {name=l28 lab=vss}
C {iopin.sym} 0 -720 0 1 {name=p5 lab=vdd}
C {iopin.sym} 0 460 0 1 {name=p6 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p7 lab=inp}
C {ipin.sym} 0 200 0 0 {name=p8 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 140 60 3 0 {name=C2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X text_size_5=0
* input coupling, about 3x the clock node so the tank sees 20 fF}
C {sg13g2_pr/cap_cmim.sym} 140 200 3 0 {name=C3 model=cap_cmim w=7u l=7u m=1 spiceprefix=X text_size_5=0
* as c2}
C {sg13g2_pr/rppd.sym} 440 90 0 0 {name=R3 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 10 kohm, high-pass corner near 150 MHz}
C {sg13g2_pr/rppd.sym} 440 170 2 1 {name=R4 w=1u l=38u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* as r3}
C {sg13g2_pr/cap_cpara.sym} 700 90 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X
* coupling plate and wire to both latches}
C {lab_pin.sym} 700 120 0 0 {name=l29 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 170 2 1 {name=C5 model=cparasitic C=3f spiceprefix=X
* as c4}
C {lab_pin.sym} 900 140 0 0 {name=l30 lab=vss}
C {lab_wire.sym} 1160 60 0 0 {name=l31 lab=clkp}
C {lab_wire.sym} 1160 200 0 0 {name=l32 lab=clkn}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -520 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* divider switch, opens in power-down}
C {ipin.sym} 0 -520 0 0 {name=p9 lab=pd}
C {sg13g2_pr/rppd.sym} 300 -430 0 0 {name=R1 w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* clock bias about 0.9 V at 45 uA}
C {sg13g2_pr/rppd.sym} 300 -340 0 0 {name=R2 w=1u l=76u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* lower leg of the clock bias}
C {lab_wire.sym} 300 -475 0 0 {name=l33 lab=vtop}
C {lab_pin.sym} 300 -310 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -355 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X text_size_5=0
* clock bias decoupling}
C {lab_pin.sym} 560 -325 0 0 {name=l35 lab=vss}
C {lab_wire.sym} 240 100 0 0 {name=l36 lab=vcm}
C {iopin.sym} 0 430 0 1 {name=p10 lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 340 0 0 {name=M1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* bias diode, 50 uA at about 0.55 V}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 340 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* power-down, pulls the mirror gates to vss}
C {lab_pin.sym} 440 340 0 0 {name=l37 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 380 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* power-down, opens the bias input so that the bias's 50 uA stops too}
C {lab_pin.sym} 60 380 0 0 {name=l38 lab=pdb}
C {lab_pin.sym} 100 380 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 100 270 0 0 {name=l40 lab=ibm}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 540 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* pd inverted for the input switch}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 630 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* as m19}
C {lab_pin.sym} 20 585 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 140 585 0 1 {name=l42 lab=pdb}
C {lab_pin.sym} 100 510 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 100 660 0 1 {name=l44 lab=vss}
