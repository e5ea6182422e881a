* naplo_pll: analog top of NAPLO
* Wire loads are estimates for a floorplan of about 300 um by 250 um, at
* 0.2 fF/um for narrow signal wires and 0.1 fF/um for shielded clock wires.
* The coil is naplo_coil, given to the simulator as its own model.

.subckt naplo_pll vdd vss ref clk_outp clk_outn fb fb2 b0 b1 b2 b3 b4
+ icp_sel0 icp_sel1 icp_sel2 pd_bias pd hold preset div_rst out_en pe pe_clr

* bias
xbias vdd vss pd_bias ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias
xw_ib_cml ib_cml vss cparasitic c=20f
xw_ib_gate ib_gate vss cparasitic c=30f
xw_ib_obuf ib_obuf vss cparasitic c=40f
xw_ib_tail ib_tail vss cparasitic c=30f
xw_icp_ref icp_ref vss cparasitic c=20f
xw_vpreset vpreset vss cparasitic c=20f

* phase detector and pump
* the divider reset also holds the PFD idle, so a restart never pairs a stale edge
xpfd vdd vss ref fb up upb dn dnb pe pe_clr div_rst naplo_pfd
xw_ref ref vss cparasitic c=30f
* pe runs to the logic beside fb2
xw_pe pe vss cparasitic c=30f
xw_up up vss cparasitic c=4f
xw_upb upb vss cparasitic c=4f
xw_dn dn vss cparasitic c=4f
xw_dnb dnb vss cparasitic c=4f
xcp vdd vss up upb dn dnb icp_ref icp_sel0 icp_sel1 icp_sel2 hold preset vpreset vctrl naplo_cp

* loop filter and tuning line (pump to filter to tank, about 100 um)
xlpf vctrl vss naplo_lpf
xw_vctrl vctrl vss cparasitic c=20f

* oscillator
xcore vdd vss ct tankp tankn ib_tail pd naplo_vco_core
xcoil tankp tankn ct vss naplo_coil
xtank tankp tankn vctrl b0 b1 b2 b3 b4 vss naplo_tank
xw_tankp tankp vss cparasitic c=8f
xw_tankn tankn vss cparasitic c=8f

* feedback divider
xdiv2 vdd vss tankp tankn d2ip d2in d2qp d2qn ib_cml pd naplo_div2cml
xw_d2ip d2ip vss cparasitic c=4f
xw_d2in d2in vss cparasitic c=4f
* Q also clocks the output gate's flip-flop, about 80 um away
xw_d2qp d2qp vss cparasitic c=12f
xw_d2qn d2qn vss cparasitic c=12f
xdiv4 vdd vss d2ip d2in d4 d4clk pd naplo_div2tspc
* d4 and the converter's clock also run to the output's synchroniser, about 60 um
xw_d4 d4 vss cparasitic c=12f
xw_d4clk d4clk vss cparasitic c=6f
xdiv8 vdd vss d4 div_rst fb fb2 naplo_div8
xw_fb fb vss cparasitic c=30f
xw_fb2 fb2 vss cparasitic c=30f

* output path
* the enable is resolved on the divided clocks and handed to the gate as a CMOS pair
xsync vdd vss d4clk d4 out_en en_s en_sb pd naplo_sync
xw_out_en out_en vss cparasitic c=30f
xw_en_s en_s vss cparasitic c=10f
xw_en_sb en_sb vss cparasitic c=10f
xgate vdd vss tankp tankn d2qp d2qn en_s en_sb gp gn ib_gate pd naplo_gate
xw_gp gp vss cparasitic c=6f
xw_gn gn vss cparasitic c=6f
xobuf vdd vss gp gn clk_outp clk_outn ib_obuf pd naplo_obuf
.ends naplo_pll
