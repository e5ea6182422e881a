naplo oscillator: core, tank and coil with the divider and gate inputs as load

.param vc=0.6 c0=0 c1=0 c2=0 c3=0 c4=0

vdd vdd 0 {vdd}
vpd pd 0 0

* bias, divider and gate on their own supply, so that i(vdd) is the core's
vddl vddl 0 {vdd}
xbias vddl 0 0 ib_cml ib_gate ib_obuf ib icp_ref vpreset naplo_bias

vctrl vctrl 0 {vc}
vb0 b0 0 {c0*vdd}
vb1 b1 0 {c1*vdd}
vb2 b2 0 {c2*vdd}
vb3 b3 0 {c3*vdd}
vb4 b4 0 {c4*vdd}

xcore vdd 0 ct tankp tankn ib pd naplo_vco_core
xtank tankp tankn vctrl b0 b1 b2 b3 b4 0 naplo_tank
xcoil tankp tankn ct 0 naplo_coil

* the divider and the output gate on the tank, their outputs loaded by their next stages' inputs
xdiv2 vddl 0 tankp tankn d2ip d2in d2qp d2qn ib_cml pd naplo_div2cml
xd2ip d2ip 0 cparasitic c=8f
xd2in d2in 0 cparasitic c=8f
xd2qp d2qp 0 cparasitic c=8f
xd2qn d2qn 0 cparasitic c=8f
xgate vddl 0 tankp tankn vddl gp gn ib_gate pd naplo_gate
xgp gp 0 cparasitic c=20f
xgn gn 0 cparasitic c=20f

* start kick
ikick tankn tankp pulse(0 1m 0.1n 20p 20p 100p 1)

.control
let target = 5.12
set ampmin = 10

* band corners and middle over the window
foreach code 0 8 16 24 31
  foreach vi 3 6 9
    let cc = $code
    let b0v = cc - 2*floor(cc/2)
    let b1v = floor(cc/2) - 2*floor(cc/4)
    let b2v = floor(cc/4) - 2*floor(cc/8)
    let b3v = floor(cc/8) - 2*floor(cc/16)
    let b4v = floor(cc/16)
    let vv = $vi/10
    alterparam c0 = $&b0v
    alterparam c1 = $&b1v
    alterparam c2 = $&b2v
    alterparam c3 = $&b3v
    alterparam c4 = $&b4v
    alterparam vc = $&vv
    reset
    * 5 ps print step, because 2 ps made the first time step fail at ff, -40 C
    tran 5p 11n 0 4p
    let vd = v(tankp) - v(tankn)
    meas tran ta when vd=0 rise=1 from=6n
    meas tran tb when vd=0 rise=21 from=6n
    meas tran vmax max vd from=6n
    meas tran vmin min vd from=6n
    let f = 20/(tb - ta)/1e9
    let amp = (vmax - vmin)/2
    echo f_c{$code}_v0p{$vi}_ghz = $&f
    set fv{$vi} = "$&f"
    if amp < $ampmin
      set ampmin = "$&amp"
    end
    destroy all
  end
  let k = ($fv9 - $fv3)*1000/0.6
  echo kvco_c{$code}_mhz_per_v = $&k
  set fm{$code} = $fv6
  set fa{$code} = $fv3
  set fb{$code} = $fv9
end
echo amp_min_diff_v = $ampmin

let step = ($fm0 - $fm31)*1000/31
let span = ($fa16 - $fb16)*1000
let overlap = (span - step)/span*100
echo step_mhz = $&step
echo band_overlap_c16_pct = $&overlap

* code nearest the target at mid window, by interpolating 1/f^2 (bank capacitance)
let fm = vector(5)
let fm[0] = $fm0
let fm[1] = $fm8
let fm[2] = $fm16
let fm[3] = $fm24
let fm[4] = $fm31
let cm = vector(5)
let cm[0] = 0
let cm[1] = 8
let cm[2] = 16
let cm[3] = 24
let cm[4] = 31
let codeest = -1
let i = 0
while i < 4
  if (fm[i] >= target) & (fm[i+1] < target)
    let x = (1/target^2 - 1/fm[i]^2)/(1/fm[i+1]^2 - 1/fm[i]^2)
    let codeest = floor(cm[i] + x*(cm[i+1] - cm[i]) + 0.5)
  end
  let i = i + 1
end
if codeest < 0
  echo target frequency is outside the bank at mid window
  quit 1
end
set code = "$&codeest"

* tuning curve of that band, moved one code if the band at mid window is more than half a step off
let tries = 0
while tries < 2
  let cc = $code
  let b0v = cc - 2*floor(cc/2)
  let b1v = floor(cc/2) - 2*floor(cc/4)
  let b2v = floor(cc/4) - 2*floor(cc/8)
  let b3v = floor(cc/8) - 2*floor(cc/16)
  let b4v = floor(cc/16)
  alterparam c0 = $&b0v
  alterparam c1 = $&b1v
  alterparam c2 = $&b2v
  alterparam c3 = $&b3v
  alterparam c4 = $&b4v
  foreach vi 3 4 5 6 7 8 9
    let vv = $vi/10
    alterparam vc = $&vv
    reset
    tran 5p 11n 0 4p
    let vd = v(tankp) - v(tankn)
    meas tran ta when vd=0 rise=1 from=6n
    meas tran tb when vd=0 rise=21 from=6n
    let f = 20/(tb - ta)/1e9
    echo f_c{$code}_v0p{$vi}_ghz = $&f
    set t{$vi} = "$&f"
    destroy all
  end
  let tf = vector(7)
  let tf[0] = $t3
  let tf[1] = $t4
  let tf[2] = $t5
  let tf[3] = $t6
  let tf[4] = $t7
  let tf[5] = $t8
  let tf[6] = $t9
  let err = (tf[3] - target)*1000
  let tries = tries + 1
  if abs(err) <= step/2
    break
  end
  if tries = 2
    break
  end
  let cc = $code - 1
  if err > 0
    let cc = $code + 1
  end
  set code = "$&cc"
end
echo code_5g12 = $code
let k = (tf[6] - tf[0])*1000/0.6
echo kvco_mhz_per_v = $&k
let klo = (tf[3] - tf[0])*1000/0.3
let khi = (tf[6] - tf[3])*1000/0.3
echo kvco_low_half_mhz_per_v = $&klo
echo kvco_high_half_mhz_per_v = $&khi

* tuning voltage at the target and the local gain there
let vstar = -1
let i = 0
while i < 6
  if (tf[i] >= target) & (tf[i+1] < target)
    let vstar = 0.3 + 0.1*(i + (tf[i] - target)/(tf[i] - tf[i+1]))
  end
  let i = i + 1
end
if vstar < 0
  echo target frequency is outside band $code
  quit 1
end
echo vctrl_5g12_v = $&vstar
set vstar = "$&vstar"

foreach j 1 3 2
  let vv = $vstar + ($j - 2)*0.05
  alterparam vc = $&vv
  reset
  tran 5p 11n 0 4p
  let vd = v(tankp) - v(tankn)
  meas tran ta when vd=0 rise=1 from=6n
  meas tran tb when vd=0 rise=21 from=6n
  meas tran vmax max vd from=6n
  meas tran vmin min vd from=6n
  meas tran idd avg i(vdd) from=6n
  let f = 20/(tb - ta)/1e9
  set g{$j} = "$&f"
  let amp = (vmax - vmin)/2
  let icore = -idd*1000
  set ampc = "$&amp"
  set icorec = "$&icore"
  destroy all
end
let kloc = ($g3 - $g1)*1000/0.1
echo kvco_5g12_mhz_per_v = $&kloc
echo f_5g12_ghz = $g2
echo amp_diff_v = $ampc
echo i_core_ma = $icorec
.endc

.end
