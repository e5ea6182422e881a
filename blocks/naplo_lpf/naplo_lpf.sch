v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 0 300 0 {lab=vctrl}
N 300 60 300 130 {lab=mid}
N 300 190 300 260 {lab=vss}
N 0 260 300 260 {lab=vss}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vctrl}
C {iopin.sym} 0 260 0 1 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 300 30 0 0 {name=R1 w=2e-6 l=21.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1
* 2.85 kohm, wide for 1/f noise and matching to the pump's reference resistor
text_size_3=0}
T {2.85 kohm, wide for 1/f noise} 255 10 0 1 0.2 0.2 {}
T {and matching to the pump's reference resistor} 255 30 0 1 0.2 0.2 {}
C {lab_wire.sym} 300 95 0 0 {name=l1 lab=mid}
C {sg13g2_pr/cap_cmim.sym} 300 160 0 0 {name=C1 model=cap_cmim w=73e-6 l=73e-6 m=20 spiceprefix=X}
T {160 pF, zero at 350 kHz with R1} 255 130 0 1 0.2 0.2 {}
