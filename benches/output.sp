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

* enable edges at phases 0, 0.3, 0.55, 0.8, 0.15, 0.45, 0.7, 0.95 of a period, 32 periods apart, longer
* than the synchroniser's latency of up to 16 periods
ven ens 0 pwl(0 0
+ {(16+0.00)*tper} 0 {(16+0.00)*tper+tedge} {vdd}
+ {(48+0.30)*tper} {vdd} {(48+0.30)*tper+tedge} 0
+ {(80+0.55)*tper} 0 {(80+0.55)*tper+tedge} {vdd}
+ {(112+0.80)*tper} {vdd} {(112+0.80)*tper+tedge} 0
+ {(144+0.15)*tper} 0 {(144+0.15)*tper+tedge} {vdd}
+ {(176+0.45)*tper} {vdd} {(176+0.45)*tper+tedge} 0
+ {(208+0.70)*tper} 0 {(208+0.70)*tper+tedge} {vdd}
+ {(240+0.95)*tper} {vdd} {(240+0.95)*tper+tedge} 0)
ren ens en 200

* the feedback divider's first stages, whose clocks the synchroniser and the gate's flip-flop take
vddd vddd 0 {vdd}
vdds vdds 0 {vdd}
xdiv2 vddd 0 clkp clkn d2ip d2in d2qp d2qn ib_cml pd naplo_div2cml
xw_d2ip d2ip 0 cparasitic c=4f
xw_d2in d2in 0 cparasitic c=4f
xw_d2qp d2qp 0 cparasitic c=12f
xw_d2qn d2qn 0 cparasitic c=12f
xdiv4 vddd 0 d2ip d2in d4 d4clk pd naplo_div2tspc
xw_d4 d4 0 cparasitic c=18f
xw_d4clk d4clk 0 cparasitic c=6f
* the synchroniser's flops start cleared, as after a power-down
vpdsync pdsyncs 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpdsync pdsyncs pdsync 200
xsync vdds 0 d4clk d4 en en_s en_sb pdsync naplo_sync
xw_en_s en_s 0 cparasitic c=10f
xw_en_sb en_sb 0 cparasitic c=10f
xgate vddg 0 clkp clkn d2qp d2qn en_s en_sb go gon ibg pd naplo_gate
xobuf vddo 0 go gon outp outn ibo pd naplo_obuf

* receiver input and 200 um of wire on each side
xcldp outp 0 cparasitic c=100f
xcldn outn 0 cparasitic c=100f
xwirep outp 0 cparasitic c=40f
xwiren outn 0 cparasitic c=40f

.control
tran 0.5p 55n 0 2p
let vd = v(outp) - v(outn)
let tper = 195.3125e-12

* differential peak-to-peak swing, supply currents
meas tran vd_max max vd from=7.5n to=9n
meas tran vd_min min vd from=7.5n to=9n
let out_swing_v = vd_max - vd_min
meas tran ig avg i(vddg) from=7.5n to=9n
meas tran io avg i(vddo) from=7.5n to=9n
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
      if tcross[j] < tef + 24 * tper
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
