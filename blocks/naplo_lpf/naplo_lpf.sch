v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -200 100 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R1 w=2e-6 l=21.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* 2.85 kohm, wide for 1/f noise and matching to the pump's reference resistor}
C {lab_pin.sym} 0 -90 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 -30 0 0 {name=l2 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=C1 model=cap_cmim w=73e-6 l=73e-6 m=20 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 0 90 0 0 {name=l4 lab=vss}
