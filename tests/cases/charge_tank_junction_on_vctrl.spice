* a tank whose varactor already has its junctions on vctrl
.subckt naplo_tank tankp tankn vctrl b0 b1 b2 b3 b4 vss
X2 tankp glp cap_cmim w=22.6e-6 l=22.6e-6 m=1
X3 vctrl glp vctrl vss sg13_lv_nmos w=14u l=0.5u ng=7 m=1 rfmode=1
X4 vctrl glp vss rppd w=1e-6 l=9e-6 m=1 b=0
.ends
