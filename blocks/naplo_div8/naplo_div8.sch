v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rst}
C {opin.sym} -400 160 0 0 {name=p5 lab=fb}
C {opin.sym} -400 200 0 0 {name=p6 lab=fb2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_
* smallest drive, two reset pins}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=rst_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_
* first synchroniser stage}
C {lab_pin.sym} -90 180 0 0 {name=l3 lab=in}
C {lab_pin.sym} -90 200 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -90 220 0 0 {name=l5 lab=rst_n}
C {lab_pin.sym} 90 180 0 0 {name=l6 lab=sync1}
C {lab_pin.sym} 90 200 0 0 {name=l7 lab=sync1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_
* second stage, releases the counter on an edge of in}
C {lab_pin.sym} -90 380 0 0 {name=l8 lab=in}
C {lab_pin.sym} -90 400 0 0 {name=l9 lab=sync1}
C {lab_pin.sym} -90 420 0 0 {name=l10 lab=rst_n}
C {lab_pin.sym} 90 380 0 0 {name=l11 lab=run}
C {lab_pin.sym} 90 400 0 0 {name=l12 lab=run_n}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 0 600 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_
* steers any state off the main cycle back onto it}
C {lab_pin.sym} -80 560 0 0 {name=l13 lab=q0_n}
C {lab_pin.sym} -80 600 0 0 {name=l14 lab=q2}
C {lab_pin.sym} -80 640 0 0 {name=l15 lab=q3}
C {lab_pin.sym} 80 600 0 0 {name=l16 lab=d0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 800 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_
* counter stages, smallest drive for one or two pins}
C {lab_pin.sym} -90 780 0 0 {name=l17 lab=in}
C {lab_pin.sym} -90 800 0 0 {name=l18 lab=d0}
C {lab_pin.sym} -90 820 0 0 {name=l19 lab=run}
C {lab_pin.sym} 90 780 0 0 {name=l20 lab=q0}
C {lab_pin.sym} 90 800 0 0 {name=l21 lab=q0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1000 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_
* as x5}
C {lab_pin.sym} -90 980 0 0 {name=l22 lab=in}
C {lab_pin.sym} -90 1000 0 0 {name=l23 lab=q0}
C {lab_pin.sym} -90 1020 0 0 {name=l24 lab=run}
C {lab_pin.sym} 90 980 0 0 {name=l25 lab=q1}
C {lab_pin.sym} 90 1000 0 0 {name=l26 lab=q1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1200 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_
* as x5}
C {lab_pin.sym} -90 1180 0 0 {name=l27 lab=in}
C {lab_pin.sym} -90 1200 0 0 {name=l28 lab=q1}
C {lab_pin.sym} -90 1220 0 0 {name=l29 lab=run}
C {lab_pin.sym} 90 1180 0 0 {name=l30 lab=q2}
C {lab_pin.sym} 90 1200 0 0 {name=l31 lab=q2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1400 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_
* as x5}
C {lab_pin.sym} -90 1380 0 0 {name=l32 lab=in}
C {lab_pin.sym} -90 1400 0 0 {name=l33 lab=q2}
C {lab_pin.sym} -90 1420 0 0 {name=l34 lab=run}
C {lab_pin.sym} 90 1380 0 0 {name=l35 lab=q3}
C {lab_pin.sym} 90 1400 0 0 {name=l36 lab=q3_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1600 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_
* retimes fb to an edge of in, drives the pfd clock pin}
C {lab_pin.sym} -90 1580 0 0 {name=l37 lab=in}
C {lab_pin.sym} -90 1600 0 0 {name=l38 lab=q3}
C {lab_pin.sym} -90 1620 0 0 {name=l39 lab=run}
C {lab_pin.sym} 90 1580 0 0 {name=l40 lab=fb}
C {lab_pin.sym} 90 1600 0 0 {name=l41 lab=fb_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1800 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_
* toggles on q3, its phase to in does not matter}
C {lab_pin.sym} -90 1780 0 0 {name=l42 lab=q3}
C {lab_pin.sym} -90 1800 0 0 {name=l43 lab=fb2_n}
C {lab_pin.sym} -90 1820 0 0 {name=l44 lab=run}
C {lab_pin.sym} 90 1780 0 0 {name=l45 lab=fb2}
C {lab_pin.sym} 90 1800 0 0 {name=l46 lab=fb2_n}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X
* clock wire to seven flip-flops}
C {lab_pin.sym} 0 1970 0 0 {name=l47 lab=in}
C {lab_pin.sym} 0 2030 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2200 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X
* reset wire to six flip-flops}
C {lab_pin.sym} 0 2170 0 0 {name=l49 lab=run}
C {lab_pin.sym} 0 2230 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X
* local output wiring}
C {lab_pin.sym} 0 2370 0 0 {name=l51 lab=fb}
C {lab_pin.sym} 0 2430 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l53 lab=fb2}
C {lab_pin.sym} 300 30 0 0 {name=l54 lab=vss}
