naplo feedback divider chain over the output band and above it, loaded as in naplo_pll
.param fin=5.12g amp=0.25 trst=0.53n

* supplies, one a block
vcml vdd_cml 0 {vdd}
vtspc vdd_tspc 0 {vdd}
vdiv8 vdd_div8 0 {vdd}
vload vdd_load 0 {vdd}
vpd pd 0 0

* tank nodes on 0.6 V, the gate's clock through its own 30 ohm as in the divider bench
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
* the highest input, in 150 MHz steps from 4.95 to 5.85 GHz, up to which d4 is the tank over 4 and fb the
* tank over 32 at every step, from 0.5 V differential peak, below the tank's swing in the output band
set fmax = 0
foreach f 4.95e9 5.10e9 5.25e9 5.40e9 5.55e9 5.70e9 5.85e9
  alterparam fin = $f
  reset
  tran 3p 16n 0 3p
  let half = v(vdd_div8)[0]/2
  let npt = length(time)
  let late = time[1,npt-1] ge 4e-9
  let tail = floor(npt/2)
  let hd = v(div4) gt half
  let rd = (hd[1,npt-1] - hd[0,npt-2]) gt 0.5
  let nd_all = floor(mean(rd)*(npt - 1) + 0.5)
  let nd = floor(mean(rd*late)*(npt - 1) + 0.5)
  let hf = v(fb) gt half
  let rf = (hf[1,npt-1] - hf[0,npt-2]) gt 0.5
  let nf = floor(mean(rf)*(npt - 1) + 0.5)
  let full = (vecmin(v(div4)[tail,npt-1]) lt 0.2*half) & (vecmax(v(div4)[tail,npt-1]) gt 1.8*half)
  let divides = 0
  if (nd ge 6) & (nf ge 2) & full
    let k1 = nd_all - nd + 1
    meas tran ta when v(div4)=$&half rise=$&k1
    meas tran tb when v(div4)=$&half rise=$&nd_all
    let kf = nf - 1
    meas tran tf1 when v(fb)=$&half rise=$&kf
    meas tran tf2 when v(fb)=$&half rise=$&nf
    let ratio_d4 = (tb - ta)/(nd - 1)*$f
    let ratio_fb = (tf2 - tf1)*$f
    let divides = (abs(ratio_d4 - 4) lt 0.02) & (abs(ratio_fb - 32) lt 0.1)
  end
  if divides
    set fmax = "$f"
    destroy all
  else
    destroy all
    break
  end
end
let divider_fmax_ghz = $fmax/1e9
print divider_fmax_ghz
.endc
.end
