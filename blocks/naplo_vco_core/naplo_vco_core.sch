v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -320 0 0 {name=p2 lab=ct}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=tankp}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=tankn}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=ib}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
* pair, starts with gm 1.7x the tank loss at ss 125 c, code 31}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tankn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
* pair, starts with gm 1.7x the tank loss at ss 125 c, code 31}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=tankn}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=tankp}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 l=0.3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
* diode, short so the tail gate charges within a few ns}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=ib}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=ds}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M4 l=0.3u w=12u ng=2 m=45 model=sg13_lv_pmos spiceprefix=X
* tail, 45 units of the diode for 4.5 ma}
C {lab_pin.sym} 220 230 0 0 {name=l13 lab=ct}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=ibf}
C {lab_pin.sym} 220 170 0 0 {name=l15 lab=ts}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M5 l=0.13u w=5u ng=1 m=45 model=sg13_lv_pmos spiceprefix=X
* power-down switch, about 50 mv at 4.5 ma, leaves the tail gate biased for a fast start}
C {lab_pin.sym} 420 230 0 0 {name=l17 lab=ts}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 420 170 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M6 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
* always on, one unit of m5 so the diode sees the same drop}
C {lab_pin.sym} 620 230 0 0 {name=l21 lab=ds}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 620 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X
* drain wiring to the coil}
C {lab_pin.sym} 0 370 0 0 {name=l25 lab=tankp}
C {lab_pin.sym} 0 430 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X
* drain wiring to the coil}
C {lab_pin.sym} 200 370 0 0 {name=l27 lab=tankn}
C {lab_pin.sym} 200 430 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X
* tail to centre tap}
C {lab_pin.sym} 400 370 0 0 {name=l29 lab=ct}
C {lab_pin.sym} 400 430 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X
* mirror gate line}
C {lab_pin.sym} 600 370 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 600 430 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X
* tail source strap}
C {lab_pin.sym} 800 370 0 0 {name=l33 lab=ts}
C {lab_pin.sym} 800 430 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R1 w=2u l=38u model=rppd body=vss spiceprefix=X b=0 m=1
* 5 kohm into the gate filter, corner near 800 khz}
C {lab_pin.sym} 800 170 0 0 {name=l40 lab=ib}
C {lab_pin.sym} 800 230 0 0 {name=l41 lab=ibf}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C1 model=cap_cmim w=41u l=41u m=16 spiceprefix=X
* 40 pf to vdd, holds the tail's gate against the mirror's 1/f noise}
C {lab_pin.sym} 1000 170 0 0 {name=l42 lab=ibf}
C {lab_pin.sym} 1000 230 0 0 {name=l43 lab=vdd}
