* a flat tank in the form of an extraction: renumbered devices, one finger carrying the diffusion of the vss net, wiring capacitance on the gate nodes
.subckt naplo_tank tankp tankn vctrl b0 b1 b2 b3 b4 vss
X0 tankp s0p cap_cmim w=4.0e-6 l=4.0e-6 m=1
X1 s0p b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X2 tankp glp cap_cmim w=22.6e-6 l=22.6e-6 m=1
X3 vss glp vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=1.08459n ps=2.5884m w=2u l=0.5u pre_layout=0 rfmode=1
X4 vctrl glp vss rppd w=1e-6 l=9e-6 m=1 b=0
X5 tankn gln cap_cmim w=22.6e-6
+ l=22.6e-6 m=1
X6 vss gln vss vss sg13_lv_nmos w=14u l=0.5u ng=7 m=1 rfmode=1
X7 vctrl gln vss rppd w=1e-6 l=9e-6 m=1 b=0
X8 tankp tankn cap_cmim w=17.4e-6 l=17.4e-6 m=1
C0 glp vss 1.5f
C1 glp tankp 0.4f
C2 gln b1 0.2f
.ends
