naplo_pfd, naplo_cp and naplo_lpf with naplo_bias, first cut
.param vdd=1.2
.param tref=6.25n
.param tdel=0

* supplies, split to read the pfd and pump current
vbias vdd_b 0 {vdd}
vpfd vdd_p 0 {vdd}
vcp vdd_c 0 {vdd}
vload vdd_l 0 {vdd}

xbias vdd_b 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias
xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u
xdgate ib_gate ib_gate 0 0 sg13_lv_nmos w=2u l=0.5u
xdobuf ib_obuf ib_obuf 0 0 sg13_lv_nmos w=2u l=0.5u
xdtail ib_tail ib_tail vdd_l vdd_l sg13_lv_pmos w=20u l=0.5u

* reference and feedback at 160 MHz through 200 ohm, fb delayed by tdel
vref refs 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
vfb fbs 0 pulse(0 {vdd} {1n+tdel} 50p 50p {tref/2-50p} {tref})
rref refs ref 200
rfb fbs fb 200
vclr pe_clr 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

xpfd vdd_p 0 ref fb up upb dn dnb pe pe_clr 0 naplo_pfd
* both flops start idle, so the first ref edge sets up
.ic v(xpfd.bu)=1.2 v(xpfd.bd)=1.2
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 {vdd}
vhold hold 0 0
vpreset preset 0 0
xcp vdd_c 0 up upb dn dnb icp_ref sel0 sel1 sel2 hold preset vpreset vcp_out naplo_cp

* ammeter for the charge the pump delivers
vq vcp_out vctrl 0
xlpf vctrl 0 naplo_lpf
* stand-in for the two varactor gate nodes of the tank until it is in this bench
xrgate vctrl vgate 0 rppd w=2u l=9.37u m=1 b=0
xcgate vgate 0 cap_cmim w=54.8u l=54.8u m=1
.ic v(vctrl)=0.6 v(xlpf.mid)=0.6 v(vgate)=0.6 v(vcp_out)=0.6

* second bias and pump with static inputs, vctrl forced to read the dc currents
vbias2 vdd_b2 0 {vdd}
vcp2 vdd_c2 0 {vdd}
xbias2 vdd_b2 0 0 jb1 jb2 jb3 jbt icp_ref2 vpreset2 naplo_bias
xd1 jb1 jb1 0 0 sg13_lv_nmos w=2u l=0.5u
xd2 jb2 jb2 0 0 sg13_lv_nmos w=2u l=0.5u
xd3 jb3 jb3 0 0 sg13_lv_nmos w=2u l=0.5u
xd4 jbt jbt vdd_l vdd_l sg13_lv_pmos w=20u l=0.5u
vup2 up2 0 0
vupb2 upb2 0 {vdd}
vdn2 dn2 0 0
vdnb2 dnb2 0 {vdd}
vhold2 hold2 0 0
vforce vforce 0 0.6
xcp2 vdd_c2 0 up2 upb2 dn2 dnb2 icp_ref2 sel0 sel1 sel2 hold2 preset vpreset2 vforce naplo_cp

.control
* dc currents of the pump at the window's edges and centre
alter vup2 dc = 1.2
alter vupb2 dc = 0
dc vforce 0.3 0.9 0.3
let iup = -i(vforce)*1e6
let v03 = iup[0]
let v06 = iup[1]
let v09 = iup[2]
set iup03 = "$&v03"
set iup06 = "$&v06"
set iup09 = "$&v09"
alter vup2 dc = 0
alter vupb2 dc = 1.2
alter vdn2 dc = 1.2
alter vdnb2 dc = 0
dc vforce 0.3 0.9 0.3
let idn = i(vforce)*1e6
let v03 = idn[0]
let v06 = idn[1]
let v09 = idn[2]
set idn03 = "$&v03"
set idn06 = "$&v06"
set idn09 = "$&v09"
alter vhold2 dc = 1.2
alter vup2 dc = 1.2
alter vupb2 dc = 0
dc vforce 0.3 0.9 0.3
let ihold = i(vforce)*1e12
let v03 = ihold[0]
let v06 = ihold[1]
let v09 = ihold[2]
set leak03 = "$&v03"
set leak06 = "$&v06"
set leak09 = "$&v09"
let mis03 = 200*($iup03 - $idn03)/($iup03 + $idn03)
let mis06 = 200*($iup06 - $idn06)/($iup06 + $idn06)
let mis09 = 200*($iup09 - $idn09)/($iup09 + $idn09)
echo "i_up_0v3_ua = $iup03"
echo "i_up_0v6_ua = $iup06"
echo "i_up_0v9_ua = $iup09"
echo "i_dn_0v3_ua = $idn03"
echo "i_dn_0v6_ua = $idn06"
echo "i_dn_0v9_ua = $idn09"
echo "updn_mismatch_0v3_pct = $&mis03"
echo "updn_mismatch_0v6_pct = $&mis06"
echo "updn_mismatch_0v9_pct = $&mis09"
echo "hold_leak_0v3_pa = $leak03"
echo "hold_leak_0v6_pa = $leak06"
echo "hold_leak_0v9_pa = $leak09"
alter vhold2 dc = 0
alter vup2 dc = 0
alter vupb2 dc = 1.2
alter vdn2 dc = 0
alter vdnb2 dc = 1.2

* aligned edges: reset pulse, drift and supply over cycles 3 to 6
* note that the pump moves vctrl by about Icp x 0.87 kohm during any net pulse, so
* charge from long offsets is compliance limited and the currents come from the dc runs
tran 2p 39n 0 5p
meas tran t_up_r when v(up)=0.6 rise=1 td=19n
meas tran t_up_f when v(up)=0.6 fall=1 td=19n
meas tran t_dn_r when v(dn)=0.6 rise=1 td=19n
meas tran t_dn_f when v(dn)=0.6 fall=1 td=19n
let reset_pulse_ps = (t_up_f - t_up_r)*1e12
let dn_pulse_ps = (t_dn_f - t_dn_r)*1e12
let up_dn_skew_ps = (t_up_r - t_dn_r)*1e12
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "dn_pulse_ps = $&dn_pulse_ps"
echo "up_dn_skew_ps = $&up_dn_skew_ps"
meas tran q0 integ i(vq) from=13.5n to=38.5n
meas tran v_a find v(xlpf.mid) at=13.5n
meas tran v_b find v(xlpf.mid) at=38.5n
meas tran i_pfd avg i(vpfd) from=13.5n to=38.5n
meas tran i_cp avg i(vcp) from=13.5n to=38.5n
meas tran pe_aligned find v(pe) at=38.5n
let q_aligned_fc = q0*1e15/4
let drift_uv = (v_b - v_a)*1e6/4
let i_pfd_ua = -i_pfd*1e6
let i_cp_ua = -i_cp*1e6
echo "q_aligned_fc = $&q_aligned_fc"
echo "vctrl_drift_uv_per_cycle = $&drift_uv"
echo "i_pfd_ua = $&i_pfd_ua"
echo "i_cp_ua = $&i_cp_ua"
echo "pe_aligned_v = $&pe_aligned"

set q0v = "$&q_aligned_fc"

* fb earlier in 40 ps steps until the net charge changes sign
alterparam tdel = -40p
reset
tran 2p 39n 0 5p
meas tran q1 integ i(vq) from=13.5n to=38.5n
let q1c = q1*1e15/4
set q1v = "$&q1c"
alterparam tdel = -80p
reset
tran 2p 39n 0 5p
meas tran q2 integ i(vq) from=13.5n to=38.5n
let q2c = q2*1e15/4
set q2v = "$&q2c"
alterparam tdel = -120p
reset
tran 2p 39n 0 5p
meas tran q3 integ i(vq) from=13.5n to=38.5n
let q3c = q3*1e15/4
set q3v = "$&q3c"
echo "q_fb_early40_fc = $q1v"
echo "q_fb_early80_fc = $q2v"
echo "q_fb_early120_fc = $q3v"
let qa = $q0v
let qb = $q1v
let td = 0
if qa*qb > 0
  let qa = $q1v
  let qb = $q2v
  let td = -40
end
if qa*qb > 0
  let qa = $q2v
  let qb = $q3v
  let td = -80
end
if qa*qb > 0
  echo "spe_first_found = 0"
else
  let spe = td - 40*qa/(qa - qb)
  echo "spe_first_found = 1"
  echo "spe_first_ps = $&spe"
end

* ref leading by 1 ns, the flag must set
alterparam tdel = 1n
reset
tran 2p 39n 0 5p
meas tran ql integ i(vq) from=13.5n to=38.5n
meas tran pe_lead find v(pe) at=38.5n
let ql_fc = ql*1e15/4
echo "q_ref_lead_1ns_fc = $&ql_fc"
echo "pe_ref_lead_1ns_v = $&pe_lead"
.endc
.end
