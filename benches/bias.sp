naplo_bias block bench

vbias vdd_b 0 pwl(0 0 10n 0 110n {vdd})
vload vdd_l 0 {vdd}
vpd pd 0 0
xdut vdd_b 0 pd ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias

* nmos diodes of the cml blocks
vmcml ib_cml dcml 0
xdcml dcml dcml 0 0 sg13_lv_nmos w=2u l=0.5u
vmgate ib_gate dgate 0
xdgate dgate dgate 0 0 sg13_lv_nmos w=2u l=0.5u
vmobuf ib_obuf dobuf 0
xdobuf dobuf dobuf 0 0 sg13_lv_nmos w=2u l=0.5u

* pmos diodes of the oscillator tail and the pump reference (degenerated as in the pump)
vmtail dtail ib_tail 0
xdtail dtail dtail vdd_l vdd_l sg13_lv_pmos w=20u l=0.5u
vmcpref dcpref icp_ref 0
xdcpref dcpref dcpref scpref vdd_l sg13_lv_pmos w=2u l=0.5u m=10
xrcpref vdd_l scpref 0 rppd w=0.5u l=38.4u m=10 b=0

.control
tran 1n 2u
let icml = i(vmcml)*1e6
let igate = i(vmgate)*1e6
let iobuf = i(vmobuf)*1e6
let itail = i(vmtail)*1e6
let icpref = i(vmcpref)*1e6
let ibias = -i(vbias)*1e6
meas tran i_cml_ua find icml at=2u
meas tran i_gate_ua find igate at=2u
meas tran i_obuf_ua find iobuf at=2u
meas tran i_tail_ua find itail at=2u
meas tran i_cpref_ua find icpref at=2u
meas tran vpreset_v find v(vpreset) at=2u
meas tran i_bias_ua find ibias at=2u
meas tran v_cml_v find v(ib_cml) at=2u
meas tran v_tail_v find v(ib_tail) at=2u
meas tran v_cpref_v find v(icp_ref) at=2u

* start-up: vdd ramps from 10 ns to 110 ns
let lim_cml = i_cml_ua*0.98
let lim_tail = i_tail_ua*0.98
let lim_cpref = i_cpref_ua*0.98
meas tran t_cml when icml=$&lim_cml rise=1
meas tran t_tail when itail=$&lim_tail rise=1
meas tran t_cpref when icpref=$&lim_cpref rise=1
let start_cml_ns = (t_cml - 10e-9)*1e9
let start_tail_ns = (t_tail - 10e-9)*1e9
let start_cpref_ns = (t_cpref - 10e-9)*1e9
echo "start_cml_ns = $&start_cml_ns"
echo "start_tail_ns = $&start_tail_ns"
echo "start_cpref_ns = $&start_cpref_ns"
* power-down
let vsupply = v(vdd_l)[0]
alter vpd dc = $&vsupply
tran 1n 2u
let ibias_pd = -i(vbias)*1e9
let icml_pd = i(vmcml)*1e9
let itail_pd = i(vmtail)*1e9
meas tran i_bias_pd_na find ibias_pd at=2u
meas tran i_cml_pd_na find icml_pd at=2u
meas tran i_tail_pd_na find itail_pd at=2u
.endc
.end
