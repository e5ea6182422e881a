v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -240 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=ib}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* diode, 50 ua}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
* power-down pull-down of the mirror gate}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=68 model=sg13_lv_nmos spiceprefix=X
* 3 ma, 68 times the diode after channel-length loss}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
* switches 3 ma on the gate's 0.4 v swing}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
* switches 3 ma on the gate's 0.4 v swing}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=4u l=2.29u model=rppd body=vss spiceprefix=X b=0 m=1
* 0.45 v swing at 3 ma, wide for the current}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=outp}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=4u l=2.29u model=rppd body=vss spiceprefix=X b=0 m=1
* 0.45 v swing at 3 ma, wide for the current}
C {lab_pin.sym} 1200 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l24 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X
* tail route}
C {lab_pin.sym} 1400 -30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 1400 30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 160 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X
* route to the output pad}
C {lab_pin.sym} 0 130 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 0 190 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 160 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X
* route to the output pad}
C {lab_pin.sym} 200 130 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 200 190 0 0 {name=l30 lab=vss}
