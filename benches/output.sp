output path: naplo_gate into naplo_obuf at 5.12 GHz

.param tper=195.3125p
.param tedge=50p

vddg vddg 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 0

* bias from its own block; its other outputs are unused here
xbias vddb 0 0 ib_cml ibg ibo ib_tail icp_ref vpreset naplo_bias

* tank-like clock, 0.8 V differential peak on 0.6 V
vckp ckps 0 dc 0.6 sin(0.6 0.4 5.12g) ac 0.5
vckn ckns 0 dc 0.6 sin(0.6 -0.4 5.12g) ac 0.5 180
rckp ckps clkp 30
rckn ckns clkn 30

* enable edges at phases 0, 0.3, 0.55, 0.8, 0.15, 0.45, 0.7, 0.95 of a period, 8 periods apart
ven ens 0 pwl(0 0
+ {(10+0.00)*tper} 0 {(10+0.00)*tper+tedge} {vdd}
+ {(18+0.30)*tper} {vdd} {(18+0.30)*tper+tedge} 0
+ {(26+0.55)*tper} 0 {(26+0.55)*tper+tedge} {vdd}
+ {(34+0.80)*tper} {vdd} {(34+0.80)*tper+tedge} 0
+ {(42+0.15)*tper} 0 {(42+0.15)*tper+tedge} {vdd}
+ {(50+0.45)*tper} {vdd} {(50+0.45)*tper+tedge} 0
+ {(58+0.70)*tper} 0 {(58+0.70)*tper+tedge} {vdd}
+ {(66+0.95)*tper} {vdd} {(66+0.95)*tper+tedge} 0)
ren ens en 200

xgate vddg 0 clkp clkn en go gon ibg pd naplo_gate
xobuf vddo 0 go gon outp outn ibo pd naplo_obuf

* receiver input and 200 um of wire on each side
xcldp outp 0 cparasitic c=100f
xcldn outn 0 cparasitic c=100f
xwirep outp 0 cparasitic c=40f
xwiren outn 0 cparasitic c=40f

.control
tran 0.5p 14.5n 0 2p
let vd = v(outp) - v(outn)
let tper = 195.3125e-12

* differential peak-to-peak swing, supply currents
meas tran vd_max max vd from=3n to=3.5n
meas tran vd_min min vd from=3n to=3.5n
let out_swing_v = vd_max - vd_min
meas tran ig avg i(vddg) from=2.5n to=3.5n
meas tran io avg i(vddo) from=2.5n to=3.5n
let i_gate_ma = -ig * 1e3
let i_obuf_ma = -io * 1e3

* crossings of the differential output, counted first so that every measure finds its crossing
let pos = vd gt 0
let npt = length(vd)
let flips = abs(pos[1,npt-1] - pos[0,npt-2])
let ncross = floor(mean(flips) * (npt - 1) + 0.5)
let tcross = vector(ncross)
let k = 1
while k <= ncross
  meas tran tc when vd=0 cross=$&k
  let tcross[k-1] = tc
  let k = k + 1
end

* shortest interval between crossings, high or low
let shortest = 1
let j = 1
while j < ncross
  let width = tcross[j] - tcross[j-1]
  if width < shortest
    let shortest = width
  end
  let j = j + 1
end
let shortest_pulse_pct_first = shortest / tper * 100

* duty cycle of the fourth output period
meas tran thigh trig vd val=0 rise=4 targ vd val=0 fall=4
meas tran tcyc trig vd val=0 rise=4 targ vd val=0 rise=5
let duty_cycle_pct = thigh / tcyc * 100

* enable delay in clock cycles, to the first output edge after each enable edge
let on_min = 100
let on_max = 0
let off_min = 100
let off_max = 0
let e = 1
while e <= 4
  meas tran ten when v(en)=0.6 rise=$&e
  let first = -1
  let j = 0
  while j < ncross
    if tcross[j] > ten
      let first = tcross[j]
      break
    end
    let j = j + 1
  end
  let dl = (first - ten) / tper
  if dl < on_min
    let on_min = dl
  end
  if dl > on_max
    let on_max = dl
  end
  meas tran tef when v(en)=0.6 fall=$&e
  let last = -1
  let j = 0
  while j < ncross
    if tcross[j] > tef
      if tcross[j] < tef + 8 * tper
        let last = tcross[j]
      end
    end
    let j = j + 1
  end
  let dl = (last - tef) / tper
  if dl < off_min
    let off_min = dl
  end
  if dl > off_max
    let off_max = dl
  end
  let e = e + 1
end

echo "out_swing_v = $&out_swing_v"
echo "shortest_pulse_pct_first = $&shortest_pulse_pct_first"
echo "duty_cycle_pct = $&duty_cycle_pct"
echo "output_edges = $&ncross"
echo "en_on_delay_cyc_min = $&on_min"
echo "en_on_delay_cyc_max = $&on_max"
echo "en_off_delay_cyc_min = $&off_min"
echo "en_off_delay_cyc_max = $&off_max"
echo "i_gate_ma = $&i_gate_ma"
echo "i_obuf_ma = $&i_obuf_ma"

* input capacitance per side on the tank, differential drive
ac lin 1 5.12g 5.12g
let cin = imag(-i(vckp) / v(clkp)) / (2 * pi * 5.12e9)
let cin_ff = real(cin) * 1e15
echo "cin_ff = $&cin_ff"
.endc

.end
