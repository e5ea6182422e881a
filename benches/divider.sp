naplo feedback divider chain, tank to fb, loaded as in naplo_pll
.param fin=5.12g amp=0.4 trst=6.03n

* supplies, one a block
vcml vdd_cml 0 {vdd}
vtspc vdd_tspc 0 {vdd}
vdiv8 vdd_div8 0 {vdd}
vload vdd_load 0 {vdd}
vpd pd 0 0

* tank nodes, 0.8 V differential peak on 0.6 V; the gate's clock has its own 30 ohm, so that the
* divider's input current is measured alone
vtankp srcp 0 sin(0.6 {amp} {fin})
vtankn srcn 0 sin(0.6 {-amp} {fin})
rtankp srcp tankp 30
rtankn srcn tankn 30
rgatep srcp gclkp 30
rgaten srcn gclkn 30

* bias from its own block; its other outputs are unused here
xbias vdd_load 0 0 ib ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias

* divider reset, released off the clock grid
vrst rst_src 0 pwl(0 {vdd} {trst} {vdd} {trst+0.05n} 0)
rrst rst_src rst 200

* chain and wires as in naplo_pll
xcml vdd_cml 0 tankp tankn outip outin outqp outqn ib pd naplo_div2cml
xw_d2ip outip 0 cparasitic c=4f
xw_d2in outin 0 cparasitic c=4f
xw_d2qp outqp 0 cparasitic c=12f
xw_d2qn outqn 0 cparasitic c=12f
xtspc vdd_tspc 0 outip outin div4 div4clk pd naplo_div2tspc
xw_d4 div4 0 cparasitic c=12f
xw_d4clk div4clk 0 cparasitic c=6f
xdiv8 vdd_div8 0 div4 rst fb fb2 naplo_div8

* the output path on the divided clocks and Q, enabled as in lock
ven en_src 0 {vdd}
ren en_src en 200
xw_en en 0 cparasitic c=30f
xsync vdd_load 0 div4clk div4 en en_s en_sb pd naplo_sync
xw_en_s en_s 0 cparasitic c=10f
xw_en_sb en_sb 0 cparasitic c=10f
xgate vdd_load 0 gclkp gclkn outqp outqn en_s en_sb gp gn ib_gate pd naplo_gate
xw_gp gp 0 cparasitic c=6f
xw_gn gn 0 cparasitic c=6f
xobuf vdd_load 0 gp gn clk_outp clk_outn ib_obuf pd naplo_obuf
* receiver input and 200 um of wire on each side
xcldp clk_outp 0 cparasitic c=100f
xcldn clk_outn 0 cparasitic c=100f
xwirep clk_outp 0 cparasitic c=40f
xwiren clk_outn 0 cparasitic c=40f

* fb into a pfd flip-flop clock, fb2 into a logic flip-flop d
xfbwire fb 0 cparasitic c=30f
xfbload pfd_q pfd_qn fb vdd_load vdd_load vdd_load 0 sg13g2_dfrbp_1
xfb2wire fb2 0 cparasitic c=30f
xfb2load log_q log_qn 0 fb2 vdd_load vdd_load 0 sg13g2_dfrbp_1

.control
tran 5p 27n

let dcml = v(outip) - v(outin)
let dtank = v(tankp) - v(tankn)
let half = v(vdd_div8)[0]/2

* frequencies
meas tran tc1 when dcml=0 rise=10
meas tran tc2 when dcml=0 rise=50
let f_outip_ghz = 40/(tc2 - tc1)/1e9
meas tran to1 when v(div4)=$&half rise=5
meas tran to2 when v(div4)=$&half rise=25
let f_out_ghz = 20/(to2 - to1)/1e9
meas tran tf1 when v(fb)=$&half rise=1
meas tran tf3 when v(fb)=$&half rise=3
let fb_mhz = 2/(tf3 - tf1)/1e6
meas tran tg1 when v(fb2)=$&half rise=1
meas tran tg2 when v(fb2)=$&half rise=2
let fb2_mhz = 1/(tg2 - tg1)/1e6

* duty cycles over whole periods
let hcml = dcml gt 0
meas tran duty_c avg hcml from=$&tc1 to=$&tc2
let hout = v(div4) gt half
meas tran duty_o avg hout from=$&to1 to=$&to2
let hfb = v(fb) gt half
meas tran duty_f avg hfb from=$&tf1 to=$&tf3
let hfb2 = v(fb2) gt half
meas tran duty_g avg hfb2 from=$&tg1 to=$&tg2
let duty_outip_pct = 100*duty_c
let duty_out_pct = 100*duty_o
let duty_fb_pct = 100*duty_f
let duty_fb2_pct = 100*duty_g

* delay from the tank crossing that launched an fb edge, stage by stage
meas tran tfb when v(fb)=$&half rise=3
let tw = tfb - 0.7n
meas tran tin when v(div4)=$&half rise=1 td=$&tw
let tw = tin - 0.35n
meas tran tclk when v(div4clk)=$&half rise=1 td=$&tw
let tw = tclk - 0.35n
meas tran tcml when dcml=0 fall=1 td=$&tw
let tw = tcml - 0.19n
meas tran ttank when dtank=0 fall=1 td=$&tw
let div_delay_ns = (tfb - ttank)*1e9
let d_cml_ps = (tcml - ttank)*1e12
let d_conv_ps = (tclk - tcml)*1e12
let d_tspc_ps = (tin - tclk)*1e12
let d_div8_ps = (tfb - tin)*1e12

* capacitance that the divider puts on tankp, from the fundamental over 50 periods
meas tran tz1 when dtank=0 rise=20
meas tran tz2 when dtank=0 rise=70
let omega = 2*pi*50/(tz2 - tz1)
let itank = -i(vtankp)
let icos = itank*cos(omega*time)
let isin = itank*sin(omega*time)
let vcos = v(tankp)*cos(omega*time)
let vsin = v(tankp)*sin(omega*time)
meas tran ic integ icos from=$&tz1 to=$&tz2
meas tran is integ isin from=$&tz1 to=$&tz2
meas tran vc integ vcos from=$&tz1 to=$&tz2
meas tran vs integ vsin from=$&tz1 to=$&tz2
let cin_tank_ff = (ic*vs - is*vc)/(vc*vc + vs*vs)/omega*1e15

* counted start after the reset release
meas tran trst when v(rst)=$&half fall=1
meas tran fb_reset_max_v max v(fb) from=1n to=6n
meas tran tfb1 when v(fb)=$&half rise=1
meas tran tedge1 when v(div4)=$&half rise=1 td=$&trst
let tw = tfb1 - 0.7n
meas tran tedge when v(div4)=$&half rise=1 td=$&tw
let fb_start_ns = (tfb1 - trst)*1e9
let fb_start_edges = 1 + (tedge - tedge1)*f_out_ghz*1e9

* setup of the counter, its one gated path
meas tran td0 when v(xdiv8.d0)=$&half fall=1
let tw = td0 - 0.7n
meas tran tin2 when v(div4)=$&half rise=1 td=$&tw
let count_path_ps = (td0 - tin2)*1e12

* supply currents over one fb2 period
meas tran icml avg i(vcml) from=$&tg1 to=$&tg2
meas tran itspc avg i(vtspc) from=$&tg1 to=$&tg2
meas tran idiv8 avg i(vdiv8) from=$&tg1 to=$&tg2
let i_div2cml_ma = -icml*1e3
let i_div2tspc_ma = -itspc*1e3
let i_div8_ma = -idiv8*1e3

print f_outip_ghz f_out_ghz fb_mhz fb2_mhz
print duty_outip_pct duty_out_pct duty_fb_pct duty_fb2_pct
print div_delay_ns d_cml_ps d_conv_ps d_tspc_ps d_div8_ps
print fb_start_ns fb_start_edges count_path_ps
print i_div2cml_ma i_div2tspc_ma i_div8_ma cin_tank_ff
destroy all

* input margin: smallest tank swing that still gives a full-swing divide-by-4, at both ends of the bank
foreach f 4.5e9 6e9
  set smallest = 0
  foreach a 0.40 0.30 0.25 0.20 0.17 0.14 0.12 0.10 0.08
    alterparam fin = $f
    alterparam amp = $a
    reset
    tran 5p 8n 0 4p
    let half = v(vdd_div8)[0]/2
    let npt = length(time)
    let tail = floor(npt/2)
    let late = time[1,npt-1] ge 3e-9
    let high = v(div4) gt half
    let rising = (high[1,npt-1] - high[0,npt-2]) gt 0.5
    let edges = mean(rising*late)*(npt - 1)
    let expected = 5e-9*$f/4
    let low_level = vecmin(v(div4)[tail,npt-1])
    let high_level = vecmax(v(div4)[tail,npt-1])
    let divides = (abs(edges - expected) le 1) & (low_level lt 0.2*half) & (high_level gt 1.8*half)
    let swing = 2*$a
    if divides
      set smallest = "$&swing"
      destroy all
    else
      destroy all
      break
    end
  end
  if $f < 5e9
    set edge = low
  else
    set edge = high
  end
  if $smallest > 0
    echo "div_min_swing_{$edge}_v = $smallest"
  else
    echo "the divider does not divide at $f Hz with 0.8 V differential peak"
  end
end
.endc
.end
