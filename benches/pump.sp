naplo pump: pfd, pump and filter locked on the divider's feedback, loaded by the tank's gate network
.param tref=6.25n tclk={tref/8}
.param tref0=6n vlock=0.712 vct=0.5

* supplies, the pump on its own
vdd vdd 0 {vdd}
vcp vddc 0 {vdd}

* bias, its other outputs loaded by diodes like their stages' inputs
xbias vdd 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias
xdcml ib_cml ib_cml 0 0 sg13_lv_nmos w=2u l=0.5u
xdgate ib_gate ib_gate 0 0 sg13_lv_nmos w=2u l=0.5u
xdobuf ib_obuf ib_obuf 0 0 sg13_lv_nmos w=2u l=0.5u
xdtail ib_tail ib_tail vdd vdd sg13_lv_pmos w=20u l=0.5u
xw_icp_ref icp_ref 0 cparasitic c=20f
xw_vpreset vpreset 0 cparasitic c=20f

* divide-by-8 clocked at 1.28 GHz through 200 ohm, released from reset with the pfd
vclk clks 0 pulse(0 {vdd} 0.2n 50p 50p {tclk/2-50p} {tclk})
rclk clks d4 200
xw_d4 d4 0 cparasitic c=6f
vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xdiv8 vdd 0 d4 rst fb fb2 naplo_div8
xw_fb fb 0 cparasitic c=30f
xw_fb2 fb2 0 cparasitic c=30f

* reference at 160 MHz through 200 ohm, its first edge placed by the search
vref refs 0 pulse(0 {vdd} {tref0} 50p 50p {tref/2-50p} {tref})
rref refs ref 200
xw_ref ref 0 cparasitic c=30f

xpfd vdd 0 ref fb up upb dn dnb pe pe_clr rst naplo_pfd
vpeclr pe_clr 0 0
xw_pe pe 0 cparasitic c=30f
xw_up up 0 cparasitic c=4f
xw_upb upb 0 cparasitic c=4f
xw_dn dn 0 cparasitic c=4f
xw_dnb dnb 0 cparasitic c=4f

* pump at code 4, 630 uA
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 {vdd}
vhold hold 0 0
vpre preset 0 0
xcp vddc 0 up upb dn dnb icp_ref sel0 sel1 sel2 hold preset vpreset vcp naplo_cp

* ammeter for the charge into the filter and the tank
vq vcp vctrl 0
xlpf vctrl 0 naplo_lpf
xw_vctrl vctrl 0 cparasitic c=20f

* tank with its nodes held by the coil, as at loop frequencies, at the core's mean level,
* and its band bits behind 200 ohm as a logic output drives them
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
vct ct 0 {vct}
xw_tankp tankp 0 cparasitic c=8f
xw_tankn tankn 0 cparasitic c=8f

* thermometer, read to pick the corner's lock voltage
btemp temperature 0 v = temper
rtemp temperature 0 1k

.ic v(vctrl)={vlock} v(xlpf.mid)={vlock} v(xtank.glp)={vlock} v(xtank.gln)={vlock} v(xtank.ghp)={vlock} v(xtank.ghn)={vlock}
.options method=trap

.control
set numdgt=10

* first feedback edge after the reset release
tran 10p 7n 0 20p
meas tran vsupply find v(vdd) at=1n
meas tran celsius find v(temperature) at=1n
let half = vsupply/2
meas tran tfb when v(fb)=$&half rise=1
set halfs = "$&half"

* tuning voltage where the loop locks 5.12 GHz at this corner (spur bench, schematic)
let lock = 0.712
if celsius > 75
  let lock = 0.684
end
set locks = "$&lock"
alterparam vlock = $locks
echo "vctrl_start_v = $locks"

* each run puts ref's first edge near the first fb edge and reads the delay and the charge over
* cycles 2 and 3. The first two runs lie at least 10 ps apart, so that their secant is not lost in the
* integration noise of about 0.1 fC, and the third lands on its zero and is corrected along it.
let stop = tfb + 2.5*6.25e-9 + 0.3e-9
set stops = "$&stop"
let start = tfb - 30e-12
set starts = "$&start"
set k = 0
set restoring = 1
foreach run a b c
  let go = $restoring
  if go > 0
    alterparam tref0 = $starts
    reset
    tran 10p $stops 0 20p
    let kk = $k
    meas tran r2 when v(ref)=$halfs rise=2
    meas tran r3 when v(ref)=$halfs rise=3
    meas tran f2 when v(fb)=$halfs rise=2
    meas tran f3 when v(fb)=$halfs rise=3
    let tfrom = r2 - 3.125e-9
    let tto = r3 + 3.125e-9
    meas tran qwin integ i(vq) from=$&tfrom to=$&tto
    let s = ((f2 - r2) + (f3 - r3))*0.5e12
    let q = qwin*0.5e15
    echo "delay_{$run}_ps = $&s"
    echo "charge_{$run}_fc = $&q"
    if kk = 0
      let step = q/0.45
      if step >= 0
        if step < 10
          let step = 10
        end
      else
        if step > -10
          let step = -10
        end
      end
      set sa = "$&s"
      set qa = "$&q"
    end
    if kk = 1
      let slope = (q - $qa)/(s - $sa)
      echo "slope_fc_per_ps = $&slope"
      if slope < -3
        echo "Error: charge against delay too steep, slope $&slope fC/ps"
      end
      let step = -q/slope
      set slopes = "$&slope"
      * charge that does not fall as the feedback edge comes later drives the loop away from this
      * delay: it runs to the end of the detector's range, half a period, in the direction of the charge
      if slope > -0.1
        set restoring = 0
        let spe = 3125
        if q < 0
          let spe = -3125
        end
        set spes = "$&spe"
      end
    end
    if kk = 2
      let step = -q/$slopes
      let spe = s + step
      let residual = abs(step)
      echo "search_step_ps = $&residual"
      if residual > 5
        echo "Error: search did not settle, last step $&residual ps"
      end
      set spes = "$&spe"
    end
    let start = $starts - step*1e-12
    set starts = "$&start"
  end
  let kn = $k + 1
  set k = "$&kn"
end

echo "restoring = $restoring"
echo "spe_ps = $spes"
.endc
.end
