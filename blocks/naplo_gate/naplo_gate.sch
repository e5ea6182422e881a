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
C {opin.sym} 4480 220 0 0 {name=p6 lab=outp}
C {opin.sym} 4480 130 0 0 {name=p7 lab=outn}
C {ipin.sym} 0 1210 0 0 {name=p8 lab=ib}
C {ipin.sym} 0 1270 0 0 {name=p9 lab=pd}
N 0 345 140 345 {lab=en}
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
N 180 230 180 260 {lab=vdd}
N 180 290 180 345 {lab=enb}
N 180 345 180 400 {lab=enb}
N 180 345 250 345 {lab=enb}
N 180 430 180 460 {lab=vss}
N 180 460 180 660 {lab=vss}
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
N 340 230 340 260 {lab=vdd}
N 340 290 340 345 {lab=ena}
N 340 345 340 400 {lab=ena}
N 340 345 410 345 {lab=ena}
N 340 430 340 460 {lab=vss}
N 340 460 340 660 {lab=vss}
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
N 680 1070 680 1200 {lab=vb}
N 680 1070 790 1070 {lab=vb}
N 680 1260 680 1370 {lab=vss}
N 680 1370 840 1370 {lab=vss}
N 740.0 215 752 215 {lab=vss}
N 752 215 752 260 {lab=vss}
N 752 260 760 260 {lab=vss}
N 760 0 760 40 {lab=vdd}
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
N 1020 990 1020 1010 {lab=ckp}
N 1020 990 1260 990 {lab=ckp}
N 1020 1070 1020 1370 {lab=vss}
N 1020 1370 1100 1370 {lab=vss}
N 1100 1150 1100 1170 {lab=ckn}
N 1100 1150 1540 1150 {lab=ckn}
N 1100 1230 1100 1370 {lab=vss}
N 1100 1370 1400 1370 {lab=vss}
N 1200 260 1200 365 {lab=lsp}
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
C {sg13g2_pr/cap_cpara.sym} 1700 980 0 0 {name=C13 model=cparasitic C=4f spiceprefix=X
* clock route to three pairs}
C {sg13g2_pr/cap_cpara.sym} 2060 955 0 0 {name=C14 model=cparasitic C=4f spiceprefix=X
* clock route to three pairs}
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
T {clock route to
three pairs} 1715 1000 0 0 0.2 0.2 {}
T {clock route to
three pairs} 2075 975 0 0 0.2 0.2 {}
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
T {clock coupling and buffer bias} 40 740 0 0 0.3 0.3 {}
T {clock buffer} 1260 740 0 0 0.3 0.3 {}
T {clock to the latches and the gate} 1800 740 0 0 0.3 0.3 {}
N 960 0 960 40 {lab=vdd}
N 1160 0 1160 40 {lab=vdd}
N 960 260 968 260 {lab=vss}
N 968 215 968 260 {lab=vss}
N 1152 260 1160 260 {lab=vss}
N 1152 215 1152 260 {lab=vss}
N 960 100 960 130 {lab=q0p}
N 960 130 960 230 {lab=q0p}
N 1160 100 1160 150 {lab=q0n}
N 1160 150 1160 230 {lab=q0n}
N 960 290 960 340 {lab=a0}
N 1160 290 1160 340 {lab=a0}
N 960 340 1060 340 {lab=a0}
N 1060 340 1160 340 {lab=a0}
N 1060 430 1068 430 {lab=vss}
N 1068 385 1068 430 {lab=vss}
N 1060 340 1060 400 {lab=a0}
N 1260 430 1268 430 {lab=vss}
N 1268 385 1268 430 {lab=vss}
N 1260 0 1260 400 {lab=vdd}
N 1060 460 1060 490 {lab=t0}
N 1260 460 1260 490 {lab=t0}
N 1060 490 1160 490 {lab=t0}
N 1160 490 1260 490 {lab=t0}
N 1160 550 1160 580 {lab=vss}
N 1160 490 1160 520 {lab=t0}
N 1160 580 1160 660 {lab=vss}
N 1370 260 1400 260 {lab=vss}
N 1580 260 1610 260 {lab=vss}
N 960 130 1400 130 {lab=q0p}
N 1400 130 1400 180 {lab=q0p}
N 1400 180 1400 230 {lab=q0p}
N 1160 150 1580 150 {lab=q0n}
N 1580 150 1580 190 {lab=q0n}
N 1580 190 1580 230 {lab=q0n}
N 1440 260 1460 260 {lab=q0n}
N 1460 190 1460 200 {lab=q0n}
N 1460 190 1580 190 {lab=q0n}
N 1520 260 1540 260 {lab=q0p}
N 1520 180 1520 200 {lab=q0p}
N 1400 180 1520 180 {lab=q0p}
N 1400 290 1400 370 {lab=h0}
N 1580 290 1580 370 {lab=h0}
N 1400 370 1490 370 {lab=h0}
N 1490 370 1580 370 {lab=h0}
N 1490 550 1490 580 {lab=vss}
N 1490 370 1490 430 {lab=h0}
N 1490 490 1490 520 {lab=hs0}
N 1490 580 1490 660 {lab=vss}
N 1400 130 1700 130 {lab=q0p}
N 1580 150 1720 150 {lab=q0n}
N 1860 0 1860 40 {lab=vdd}
N 2060 0 2060 40 {lab=vdd}
N 1860 260 1868 260 {lab=vss}
N 1868 215 1868 260 {lab=vss}
N 2052 260 2060 260 {lab=vss}
N 2052 215 2052 260 {lab=vss}
N 1860 100 1860 130 {lab=q1p}
N 1860 130 1860 230 {lab=q1p}
N 2060 100 2060 150 {lab=q1n}
N 2060 150 2060 230 {lab=q1n}
N 1860 290 1860 340 {lab=a1}
N 2060 290 2060 340 {lab=a1}
N 1860 340 1960 340 {lab=a1}
N 1960 340 2060 340 {lab=a1}
N 1960 430 1968 430 {lab=vss}
N 1968 385 1968 430 {lab=vss}
N 1960 340 1960 400 {lab=a1}
N 2160 430 2168 430 {lab=vss}
N 2168 385 2168 430 {lab=vss}
N 2160 0 2160 400 {lab=vdd}
N 1960 460 1960 490 {lab=t1}
N 2160 460 2160 490 {lab=t1}
N 1960 490 2060 490 {lab=t1}
N 2060 490 2160 490 {lab=t1}
N 2060 550 2060 580 {lab=vss}
N 2060 490 2060 520 {lab=t1}
N 2060 580 2060 660 {lab=vss}
N 2270 260 2300 260 {lab=vss}
N 2480 260 2510 260 {lab=vss}
N 1860 130 2300 130 {lab=q1p}
N 2300 130 2300 180 {lab=q1p}
N 2300 180 2300 230 {lab=q1p}
N 2060 150 2480 150 {lab=q1n}
N 2480 150 2480 190 {lab=q1n}
N 2480 190 2480 230 {lab=q1n}
N 2340 260 2360 260 {lab=q1n}
N 2360 190 2360 200 {lab=q1n}
N 2360 190 2480 190 {lab=q1n}
N 2420 260 2440 260 {lab=q1p}
N 2420 180 2420 200 {lab=q1p}
N 2300 180 2420 180 {lab=q1p}
N 2300 290 2300 370 {lab=h1}
N 2480 290 2480 370 {lab=h1}
N 2300 370 2390 370 {lab=h1}
N 2390 370 2480 370 {lab=h1}
N 2390 550 2390 580 {lab=vss}
N 2390 370 2390 430 {lab=h1}
N 2390 490 2390 520 {lab=hs1}
N 2390 580 2390 660 {lab=vss}
N 2300 130 2600 130 {lab=q1p}
N 2480 150 2620 150 {lab=q1n}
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
N 3060 430 3068 430 {lab=vss}
N 3068 385 3068 430 {lab=vss}
N 3060 0 3060 400 {lab=vdd}
N 2860 460 2860 490 {lab=t2}
N 3060 460 3060 490 {lab=t2}
N 2860 490 2960 490 {lab=t2}
N 2960 490 3060 490 {lab=t2}
N 2960 550 2960 580 {lab=vss}
N 2960 490 2960 520 {lab=t2}
N 2960 580 2960 660 {lab=vss}
N 3170 260 3200 260 {lab=vss}
N 3380 260 3410 260 {lab=vss}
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
N 3290 550 3290 580 {lab=vss}
N 3290 370 3290 430 {lab=h2}
N 3290 490 3290 520 {lab=hs2}
N 3290 580 3290 660 {lab=vss}
N 3200 130 3500 130 {lab=q2p}
N 3380 150 3520 150 {lab=q2n}
N 1720 150 1800 150 {lab=q0n}
N 1800 150 1800 260 {lab=q0n}
N 1800 260 1820 260 {lab=q0n}
N 1700 130 1700 365 {lab=q0p}
N 1700 365 2100 365 {lab=q0p}
N 2100 260 2100 365 {lab=q0p}
N 1700 365 1700 410 {lab=q0p}
N 1700 470 1700 660 {lab=vss}
N 1800 260 1800 410 {lab=q0n}
N 1800 470 1800 660 {lab=vss}
N 2620 150 2700 150 {lab=q1n}
N 2700 150 2700 260 {lab=q1n}
N 2700 260 2720 260 {lab=q1n}
N 2600 130 2600 365 {lab=q1p}
N 2600 365 3000 365 {lab=q1p}
N 3000 260 3000 365 {lab=q1p}
N 2600 365 2600 410 {lab=q1p}
N 2600 470 2600 660 {lab=vss}
N 2700 260 2700 410 {lab=q1n}
N 2700 470 2700 660 {lab=vss}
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
N 0 0 180 0 {lab=vdd}
N 180 0 340 0 {lab=vdd}
N 340 0 520 0 {lab=vdd}
N 520 0 760 0 {lab=vdd}
N 760 0 960 0 {lab=vdd}
N 960 0 1160 0 {lab=vdd}
N 1160 0 1260 0 {lab=vdd}
N 1260 0 1860 0 {lab=vdd}
N 1860 0 2060 0 {lab=vdd}
N 2060 0 2160 0 {lab=vdd}
N 2160 0 2760 0 {lab=vdd}
N 2760 0 2960 0 {lab=vdd}
N 2960 0 3060 0 {lab=vdd}
N 3060 0 3700 0 {lab=vdd}
N 3700 0 3900 0 {lab=vdd}
N 0 660 180 660 {lab=vss}
N 180 660 340 660 {lab=vss}
N 340 660 640 660 {lab=vss}
N 640 660 1160 660 {lab=vss}
N 1160 660 1490 660 {lab=vss}
N 1490 660 1700 660 {lab=vss}
N 1700 660 1800 660 {lab=vss}
N 1800 660 2060 660 {lab=vss}
N 2060 660 2390 660 {lab=vss}
N 2390 660 2600 660 {lab=vss}
N 2600 660 2700 660 {lab=vss}
N 2700 660 2960 660 {lab=vss}
N 2960 660 3290 660 {lab=vss}
N 3290 660 3500 660 {lab=vss}
N 3500 660 3600 660 {lab=vss}
N 3600 660 3940 660 {lab=vss}
N 3940 660 4280 660 {lab=vss}
N 4280 660 4360 660 {lab=vss}
N 4360 660 4380 660 {lab=vss}
C {sg13g2_pr/rppd.sym} 960 70 0 0 {name=R20 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.22 v held at 300 ua}
C {sg13g2_pr/rppd.sym} 1160 70 0 0 {name=R21 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.22 v held at 300 ua}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 260 0 0 {name=M40 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide, steers on a 0.22 v input}
C {lab_pin.sym} 968 215 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 260 0 1 {name=M41 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide, steers on a 0.22 v input}
C {lab_pin.sym} 1152 215 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1060 340 0 0 {name=l103 sig_type=std_logic lab=a0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 430 0 0 {name=M42 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* passes the track current}
C {lab_pin.sym} 1068 385 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 430 0 0 {name=l105 sig_type=std_logic lab=kn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 430 0 0 {name=M43 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* dumps it while the latch holds}
C {lab_pin.sym} 1268 385 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 430 0 0 {name=l107 sig_type=std_logic lab=kp}
C {lab_wire.sym} 1160 490 0 0 {name=l108 sig_type=std_logic lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 550 0 0 {name=M44 l=0.5u w=8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
* track tail, 500 ua}
C {lab_pin.sym} 1120 550 0 0 {name=l109 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 260 0 1 {name=M46 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair; 6 or 10 um gave shorter pulses at ss_hot}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=M47 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair; 6 or 10 um gave shorter pulses at ss_hot}
C {lab_pin.sym} 1370 260 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1610 260 0 1 {name=l111 sig_type=std_logic lab=vss}
N 1460 200 1460 260 {lab=q0n}
N 1520 200 1520 260 {lab=q0p}
T {mos hold pairs: npn13g2 pairs resolved faster but stop ngspice at
band steps at tt and ss_hot (doc/failures)} 1370 -45 0 0 0.2 0.2 {}
C {lab_wire.sym} 1490 370 0 0 {name=l112 sig_type=std_logic lab=h0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 550 0 0 {name=M45 l=0.5u w=8u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X
* hold tail, 300 ua}
C {lab_pin.sym} 1450 550 0 0 {name=l113 sig_type=std_logic lab=ib}
C {sg13g2_pr/rppd.sym} 1490 460 0 0 {name=R40 w=1u l=0.4u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* common mode only, 170 ohm}
C {lab_wire.sym} 1700 130 0 0 {name=l114 sig_type=std_logic lab=q0p}
C {lab_wire.sym} 1720 150 0 0 {name=l115 sig_type=std_logic lab=q0n}
T {0.22 v held at 300 ua} 975 101 0 0 0.2 0.2 {}
T {0.22 v held at 300 ua} 1175 101 0 0 0.2 0.2 {}
T {wide, steers on
a 0.22 v input} 980 296 0 0 0.2 0.2 {}
T {passes the
track current} 930 466 0 0 0.2 0.2 {}
T {dumps it while
the latch holds} 1275 466 0 0 0.2 0.2 {}
T {track tail, 500 ua} 1171 586 0 0 0.2 0.2 {}
T {hold tail, 300 ua} 1501 586 0 0 0.2 0.2 {}
T {held current never
switched, so no clock
switch sits under
the pair} 1588 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1860 70 0 0 {name=R22 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.22 v held at 300 ua}
C {sg13g2_pr/rppd.sym} 2060 70 0 0 {name=R23 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.22 v held at 300 ua}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 260 0 0 {name=M50 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide, steers on a 0.22 v input}
C {lab_pin.sym} 1868 215 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 260 0 1 {name=M51 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide, steers on a 0.22 v input}
C {lab_pin.sym} 2052 215 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1960 340 0 0 {name=l118 sig_type=std_logic lab=a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 430 0 0 {name=M52 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* passes the track current}
C {lab_pin.sym} 1968 385 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 430 0 0 {name=l120 sig_type=std_logic lab=kp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 430 0 0 {name=M53 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* dumps it while the latch holds}
C {lab_pin.sym} 2168 385 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 430 0 0 {name=l122 sig_type=std_logic lab=kn}
C {lab_wire.sym} 2060 490 0 0 {name=l123 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 550 0 0 {name=M54 l=0.5u w=8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
* track tail, 500 ua}
C {lab_pin.sym} 2020 550 0 0 {name=l124 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 260 0 1 {name=M56 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair; 6 or 10 um gave shorter pulses at ss_hot}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 260 0 0 {name=M57 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair; 6 or 10 um gave shorter pulses at ss_hot}
C {lab_pin.sym} 2270 260 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2510 260 0 1 {name=l126 sig_type=std_logic lab=vss}
N 2360 200 2360 260 {lab=q1n}
N 2420 200 2420 260 {lab=q1p}
C {lab_wire.sym} 2390 370 0 0 {name=l127 sig_type=std_logic lab=h1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2370 550 0 0 {name=M55 l=0.5u w=8u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X
* hold tail, 300 ua}
C {lab_pin.sym} 2350 550 0 0 {name=l128 sig_type=std_logic lab=ib}
C {sg13g2_pr/rppd.sym} 2390 460 0 0 {name=R41 w=1u l=0.4u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* common mode only, 170 ohm}
C {lab_wire.sym} 2600 130 0 0 {name=l129 sig_type=std_logic lab=q1p}
C {lab_wire.sym} 2620 150 0 0 {name=l130 sig_type=std_logic lab=q1n}
T {0.22 v held at 300 ua} 1875 101 0 0 0.2 0.2 {}
T {0.22 v held at 300 ua} 2075 101 0 0 0.2 0.2 {}
T {wide, steers on
a 0.22 v input} 1880 296 0 0 0.2 0.2 {}
T {passes the
track current} 1830 466 0 0 0.2 0.2 {}
T {dumps it while
the latch holds} 2175 466 0 0 0.2 0.2 {}
T {track tail, 500 ua} 2071 586 0 0 0.2 0.2 {}
T {hold tail, 300 ua} 2401 586 0 0 0.2 0.2 {}
T {held current never
switched, so no clock
switch sits under
the pair} 2488 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2760 70 0 0 {name=R24 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.22 v held at 300 ua}
C {sg13g2_pr/rppd.sym} 2960 70 0 0 {name=R25 w=1u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* 0.22 v held at 300 ua}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 260 0 0 {name=M60 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide, steers on a 0.22 v input}
C {lab_pin.sym} 2768 215 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 260 0 1 {name=M61 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* wide, steers on a 0.22 v input}
C {lab_pin.sym} 2952 215 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2860 340 0 0 {name=l133 sig_type=std_logic lab=a2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 430 0 0 {name=M62 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* passes the track current}
C {lab_pin.sym} 2868 385 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 430 0 0 {name=l135 sig_type=std_logic lab=kn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 430 0 0 {name=M63 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* dumps it while the latch holds}
C {lab_pin.sym} 3068 385 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 430 0 0 {name=l137 sig_type=std_logic lab=kp}
C {lab_wire.sym} 2960 490 0 0 {name=l138 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 550 0 0 {name=M64 l=0.5u w=8u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
* track tail, 500 ua}
C {lab_pin.sym} 2920 550 0 0 {name=l139 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 260 0 1 {name=M66 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair; 6 or 10 um gave shorter pulses at ss_hot}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 260 0 0 {name=M67 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* hold pair; 6 or 10 um gave shorter pulses at ss_hot}
C {lab_pin.sym} 3170 260 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3410 260 0 1 {name=l141 sig_type=std_logic lab=vss}
N 3260 200 3260 260 {lab=q2n}
N 3320 200 3320 260 {lab=q2p}
C {lab_wire.sym} 3290 370 0 0 {name=l142 sig_type=std_logic lab=h2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3270 550 0 0 {name=M65 l=0.5u w=8u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X
* hold tail, 300 ua}
C {lab_pin.sym} 3250 550 0 0 {name=l143 sig_type=std_logic lab=ib}
C {sg13g2_pr/rppd.sym} 3290 460 0 0 {name=R42 w=1u l=0.4u model=rppd body=vss spiceprefix=X b=0 m=1 text_size_3=0
* common mode only, 170 ohm}
C {lab_wire.sym} 3500 130 0 0 {name=l144 sig_type=std_logic lab=q2p}
C {lab_wire.sym} 3520 150 0 0 {name=l145 sig_type=std_logic lab=q2n}
T {0.22 v held at 300 ua} 2775 101 0 0 0.2 0.2 {}
T {0.22 v held at 300 ua} 2975 101 0 0 0.2 0.2 {}
T {wide, steers on
a 0.22 v input} 2780 296 0 0 0.2 0.2 {}
T {passes the
track current} 2730 466 0 0 0.2 0.2 {}
T {dumps it while
the latch holds} 3075 466 0 0 0.2 0.2 {}
T {track tail, 500 ua} 2971 586 0 0 0.2 0.2 {}
T {hold tail, 300 ua} 3301 586 0 0 0.2 0.2 {}
T {held current never
switched, so no clock
switch sits under
the pair} 3388 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 440 0 0 {name=C22 model=cparasitic C=2f spiceprefix=X
* latch to latch}
C {sg13g2_pr/cap_cpara.sym} 1800 440 0 0 {name=C23 model=cparasitic C=2f spiceprefix=X
* latch to latch}
T {latch to
latch} 1680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 440 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X
* latch to latch}
C {sg13g2_pr/cap_cpara.sym} 2700 440 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X
* latch to latch}
T {latch to
latch} 2580 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 440 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X
* latch to gate}
C {sg13g2_pr/cap_cpara.sym} 3600 440 0 0 {name=C27 model=cparasitic C=2f spiceprefix=X
* latch to gate}
T {latch to
gate} 3480 560 0 0 0.2 0.2 {}
T {latch 0, tracks while kn is high, decides} 920 -60 0 0 0.3 0.3 {}
T {latch 1, tracks while kp is high} 1820 -60 0 0 0.3 0.3 {}
T {latch 2, tracks while kn is high, gates the output} 2720 -60 0 0 0.3 0.3 {}
