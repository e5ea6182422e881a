* a cut-down naplo_cp for the pump_paths bench's netlist edits
.subckt naplo_cp vdd vss up upb dn dnb icp_ref icp_sel0 icp_sel1 icp_sel2 hold preset vpreset vctrl
XM18 vctrl upg ns vss sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XM19 dump upbg ns vss sg13_lv_nmos w=20u l=0.13u ng=1 m=1
XM20 vctrl dnbg ps vdd sg13_lv_pmos w=30u l=0.13u ng=1 m=1
XM21 dump dng ps vdd sg13_lv_pmos w=30u l=0.13u ng=1 m=1
XM23 nb dump nt vss sg13_lv_nmos w=8u l=0.5u ng=1 m=1
XMO dump o1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=1 m=1
XCC o1 dump cap_cmim w=10.5e-6 l=10.5e-6 m=1
XC2 dump vss cparasitic C=5f
.ends
.subckt naplo_lpf vctrl vss
XR1 vctrl mid vss rppd w=2e-6 l=21.8e-6 m=1 b=0
.ends
