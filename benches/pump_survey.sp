naplo pump survey: currents and dump offset over the window, hold leakage, pfd pulses with aligned edges
.param tref=6.25n vlock=0.712

* pump with static inputs and vctrl forced, on its own bias
vbias vdd_b 0 {vdd}
vcp vdd_c 0 {vdd}
xbias vdd_b 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias
xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u
xdgate ib_gate ib_gate 0 0 sg13_lv_nmos w=2u l=0.5u
xdobuf ib_obuf ib_obuf 0 0 sg13_lv_nmos w=2u l=0.5u
xdtail ib_tail ib_tail vdd_b vdd_b sg13_lv_pmos w=20u l=0.5u
xw_icp_ref icp_ref 0 cparasitic c=20f
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold hold 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 {vdd}
vpre preset 0 0
vforce vforce 0 {vlock}
xcp vdd_c 0 up upb dn dnb icp_ref sel0 sel1 sel2 hold preset vpreset vforce naplo_cp

* pfd with aligned reference and feedback through 200 ohm, loaded by a second pump on its own bias
vpfd vdd_p 0 {vdd}
vcp2 vdd_c2 0 {vdd}
vbias2 vdd_b2 0 {vdd}
xbias2 vdd_b2 0 0 jb_cml jb_gate jb_obuf jb_tail icp_ref2 vpreset2 naplo_bias
xd2cml jb_cml jb_cml 0 0 sg13_lv_nmos w=2u l=0.5u
xd2gate jb_gate jb_gate 0 0 sg13_lv_nmos w=2u l=0.5u
xd2obuf jb_obuf jb_obuf 0 0 sg13_lv_nmos w=2u l=0.5u
xd2tail jb_tail jb_tail vdd_b2 vdd_b2 sg13_lv_pmos w=20u l=0.5u
xw_icp_ref2 icp_ref2 0 cparasitic c=20f
vref refs 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
vfb fbs 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
rref refs ref 200
rfb fbs fb 200
xw_ref ref 0 cparasitic c=30f
xw_fb fb 0 cparasitic c=30f
* the flag is cleared once the start-up cycles are over
vclr pe_clr 0 pwl(0 0 20n 0 20.05n {vdd} 20.5n {vdd} 20.55n 0)
vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xpfd vdd_p 0 ref fb up2 upb2 dn2 dnb2 pe pe_clr rst naplo_pfd
xw_pe pe 0 cparasitic c=30f
xw_up up2 0 cparasitic c=4f
xw_upb upb2 0 cparasitic c=4f
xw_dn dn2 0 cparasitic c=4f
xw_dnb dnb2 0 cparasitic c=4f
vhold2 hold2 0 0
xcp2 vdd_c2 0 up2 upb2 dn2 dnb2 icp_ref2 sel0 sel1 sel2 hold2 preset vpreset2 vcp2out naplo_cp
vq vcp2out vctrl 0
xlpf vctrl 0 naplo_lpf
xw_vctrl vctrl 0 cparasitic c=20f
vb0 b0src 0 0
vb1 b1src 0 {vdd}
vb2 b2src 0 {vdd}
vb3 b3src 0 {vdd}
vb4 b4src 0 0
rb0 b0src b0 200
rb1 b1src b1 200
rb2 b2src b2 200
rb3 b3src b3 200
rb4 b4src b4 200
xtank tankp tankn vctrl b0 b1 b2 b3 b4 0 naplo_tank
xcoil tankp tankn ct 0 naplo_coil
vct ct 0 0.5
.ic v(vctrl)={vlock} v(xlpf.mid)={vlock} v(xtank.glp)={vlock} v(xtank.gln)={vlock} v(xtank.ghp)={vlock} v(xtank.ghn)={vlock}
.options method=trap

.control
set numdgt=10

* window 0.3 V to vdd-0.3 V in 12 steps
op
let top = v(vdd_c) - 0.3
let stepv = (top - 0.3)/12
let half = v(vdd_c)/2
set tops = "$&top"
set steps = "$&stepv"
set halfs = "$&half"

* dump offset with both currents steered to dump (plot dc1)
dc vforce 0.3 $tops $steps
let offset = (v(xcp.dump) - v(vforce))*1e3
let offset_worst = vecmax(abs(offset))
let offset_0 = offset[0]
echo "dump_offset_0v3_mv = $&offset_0"
let offset_6 = offset[6]
echo "dump_offset_mid_mv = $&offset_6"
let offset_12 = offset[12]
echo "dump_offset_top_mv = $&offset_12"
echo "dump_offset_worst_mv = $&offset_worst"

* up (sink) current (plot dc2), then down (source) current (plot dc3)
alter vup dc = 1.2
alter vupb dc = 0
dc vforce 0.3 $tops $steps
alter vup dc = 0
alter vupb dc = 1.2
alter vdn dc = 1.2
alter vdnb dc = 0
dc vforce 0.3 $tops $steps
alter vdn dc = 0
alter vdnb dc = 1.2
let iup = -dc2.vforce#branch*1e6
let idn = dc3.vforce#branch*1e6
let mismatch = 200*(iup - idn)/(iup + idn)
let mismatch_low = vecmin(mismatch)
let mismatch_high = vecmax(mismatch)
let iup_0 = iup[0]
echo "i_up_0v3_ua = $&iup_0"
let iup_6 = iup[6]
echo "i_up_mid_ua = $&iup_6"
let iup_12 = iup[12]
echo "i_up_top_ua = $&iup_12"
let idn_0 = idn[0]
echo "i_dn_0v3_ua = $&idn_0"
let idn_6 = idn[6]
echo "i_dn_mid_ua = $&idn_6"
let idn_12 = idn[12]
echo "i_dn_top_ua = $&idn_12"
echo "updn_mismatch_low_pct = $&mismatch_low"
echo "updn_mismatch_high_pct = $&mismatch_high"

* hold leakage into the tuning line, positive into it (plot dc4)
alter vhold dc = 1.2
dc vforce 0.3 $tops $steps
let leak = vforce#branch*1e12
let leak_worst = vecmax(abs(leak))
let leak_0 = leak[0]
echo "hold_leak_0v3_pa = $&leak_0"
let leak_6 = leak[6]
echo "hold_leak_mid_pa = $&leak_6"
let leak_12 = leak[12]
echo "hold_leak_top_pa = $&leak_12"
echo "hold_leak_worst_pa = $&leak_worst"
alter vhold dc = 0

* aligned edges: reset pulse and skew at the third edge, charge and supply over cycles 2 to 5
tran 1p 33n 0 20p
meas tran t_up_r when v(up2)=$halfs rise=3
meas tran t_up_f when v(up2)=$halfs fall=3
meas tran t_dn_r when v(dn2)=$halfs rise=3
meas tran t_dn_f when v(dn2)=$halfs fall=3
let reset_pulse_ps = (t_up_f - t_up_r)*1e12
let dn_pulse_ps = (t_dn_f - t_dn_r)*1e12
let up_dn_skew_ps = (t_up_r - t_dn_r)*1e12
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "dn_pulse_ps = $&dn_pulse_ps"
echo "up_dn_skew_ps = $&up_dn_skew_ps"
meas tran q_aligned integ i(vq) from=7.5n to=32.5n
meas tran i_pfd avg i(vpfd) from=7.5n to=32.5n
meas tran i_cp avg i(vcp2) from=7.5n to=32.5n
meas tran pe_aligned find v(pe) at=32n
let q_aligned_fc = q_aligned*1e15/4
let i_pfd_ua = -i_pfd*1e6
let i_cp_ua = -i_cp*1e6
echo "q_aligned_fc = $&q_aligned_fc"
echo "i_pfd_ua = $&i_pfd_ua"
echo "i_cp_ua = $&i_cp_ua"
echo "pe_aligned_v = $&pe_aligned"
.endc
.end
