* three fingers of one switch with alternating diffusions, one grounding finger, a capacitor and
* a varactor of two fingers whose first carries the whole vss net's diffusion
.subckt cell a b g vss
X1 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=3u w=1u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.5p pd=4u as=0 ps=0 w=1u l=0.13u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=0.13u pre_layout=0
X5 a b cap_cmim l=4u w=4u
X6 vss b vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=1084p ps=2.59m w=2u l=0.75u pre_layout=0 rfmode=1
X7 vss b vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.75u pre_layout=0 rfmode=1
Cw0 a vss 1.5e-15
.ends cell
