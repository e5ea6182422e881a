naplo oscillator: band codes stepped at fixed tuning voltages, loaded as in the loop

.param wpos=0 tedge=50p
.param s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0 s8=0 s9=0
.param e1=1 e2=1 e3=1 e4=1 e5=1 e6=1 e7=1 e8=1 e9=1
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

vdd vdd 0 {vdd}
vpd pd 0 0

* bias, dividers and output path on their own supply, so that i(vdd) is the core's
vddl vddl 0 {vdd}
xbias vddl 0 0 ib_cml ib_gate ib_obuf ib_tail icp_ref vpreset naplo_bias
xw_ib_cml ib_cml 0 cparasitic c=20f
xw_ib_gate ib_gate 0 cparasitic c=30f
xw_ib_obuf ib_obuf 0 cparasitic c=40f
xw_ib_tail ib_tail 0 cparasitic c=30f

* tuning line at a steady level, as the loop holds it in lock
vctrl vctrl 0 {0.3 + wpos*(vdd - 0.6)}

* band code as logic levels with 50 ps edges behind 200 ohm, code sj from ej on
vb0 b0src 0 pwl(0 {vdd*bit(s0, 0)}
+ {e1} {vdd*bit(s0, 0)} {e1 + tedge} {vdd*bit(s1, 0)}
+ {e2} {vdd*bit(s1, 0)} {e2 + tedge} {vdd*bit(s2, 0)}
+ {e3} {vdd*bit(s2, 0)} {e3 + tedge} {vdd*bit(s3, 0)}
+ {e4} {vdd*bit(s3, 0)} {e4 + tedge} {vdd*bit(s4, 0)}
+ {e5} {vdd*bit(s4, 0)} {e5 + tedge} {vdd*bit(s5, 0)}
+ {e6} {vdd*bit(s5, 0)} {e6 + tedge} {vdd*bit(s6, 0)}
+ {e7} {vdd*bit(s6, 0)} {e7 + tedge} {vdd*bit(s7, 0)}
+ {e8} {vdd*bit(s7, 0)} {e8 + tedge} {vdd*bit(s8, 0)}
+ {e9} {vdd*bit(s8, 0)} {e9 + tedge} {vdd*bit(s9, 0)})
vb1 b1src 0 pwl(0 {vdd*bit(s0, 1)}
+ {e1} {vdd*bit(s0, 1)} {e1 + tedge} {vdd*bit(s1, 1)}
+ {e2} {vdd*bit(s1, 1)} {e2 + tedge} {vdd*bit(s2, 1)}
+ {e3} {vdd*bit(s2, 1)} {e3 + tedge} {vdd*bit(s3, 1)}
+ {e4} {vdd*bit(s3, 1)} {e4 + tedge} {vdd*bit(s4, 1)}
+ {e5} {vdd*bit(s4, 1)} {e5 + tedge} {vdd*bit(s5, 1)}
+ {e6} {vdd*bit(s5, 1)} {e6 + tedge} {vdd*bit(s6, 1)}
+ {e7} {vdd*bit(s6, 1)} {e7 + tedge} {vdd*bit(s7, 1)}
+ {e8} {vdd*bit(s7, 1)} {e8 + tedge} {vdd*bit(s8, 1)}
+ {e9} {vdd*bit(s8, 1)} {e9 + tedge} {vdd*bit(s9, 1)})
vb2 b2src 0 pwl(0 {vdd*bit(s0, 2)}
+ {e1} {vdd*bit(s0, 2)} {e1 + tedge} {vdd*bit(s1, 2)}
+ {e2} {vdd*bit(s1, 2)} {e2 + tedge} {vdd*bit(s2, 2)}
+ {e3} {vdd*bit(s2, 2)} {e3 + tedge} {vdd*bit(s3, 2)}
+ {e4} {vdd*bit(s3, 2)} {e4 + tedge} {vdd*bit(s4, 2)}
+ {e5} {vdd*bit(s4, 2)} {e5 + tedge} {vdd*bit(s5, 2)}
+ {e6} {vdd*bit(s5, 2)} {e6 + tedge} {vdd*bit(s6, 2)}
+ {e7} {vdd*bit(s6, 2)} {e7 + tedge} {vdd*bit(s7, 2)}
+ {e8} {vdd*bit(s7, 2)} {e8 + tedge} {vdd*bit(s8, 2)}
+ {e9} {vdd*bit(s8, 2)} {e9 + tedge} {vdd*bit(s9, 2)})
vb3 b3src 0 pwl(0 {vdd*bit(s0, 3)}
+ {e1} {vdd*bit(s0, 3)} {e1 + tedge} {vdd*bit(s1, 3)}
+ {e2} {vdd*bit(s1, 3)} {e2 + tedge} {vdd*bit(s2, 3)}
+ {e3} {vdd*bit(s2, 3)} {e3 + tedge} {vdd*bit(s3, 3)}
+ {e4} {vdd*bit(s3, 3)} {e4 + tedge} {vdd*bit(s4, 3)}
+ {e5} {vdd*bit(s4, 3)} {e5 + tedge} {vdd*bit(s5, 3)}
+ {e6} {vdd*bit(s5, 3)} {e6 + tedge} {vdd*bit(s6, 3)}
+ {e7} {vdd*bit(s6, 3)} {e7 + tedge} {vdd*bit(s7, 3)}
+ {e8} {vdd*bit(s7, 3)} {e8 + tedge} {vdd*bit(s8, 3)}
+ {e9} {vdd*bit(s8, 3)} {e9 + tedge} {vdd*bit(s9, 3)})
vb4 b4src 0 pwl(0 {vdd*bit(s0, 4)}
+ {e1} {vdd*bit(s0, 4)} {e1 + tedge} {vdd*bit(s1, 4)}
+ {e2} {vdd*bit(s1, 4)} {e2 + tedge} {vdd*bit(s2, 4)}
+ {e3} {vdd*bit(s2, 4)} {e3 + tedge} {vdd*bit(s3, 4)}
+ {e4} {vdd*bit(s3, 4)} {e4 + tedge} {vdd*bit(s4, 4)}
+ {e5} {vdd*bit(s4, 4)} {e5 + tedge} {vdd*bit(s5, 4)}
+ {e6} {vdd*bit(s5, 4)} {e6 + tedge} {vdd*bit(s6, 4)}
+ {e7} {vdd*bit(s6, 4)} {e7 + tedge} {vdd*bit(s7, 4)}
+ {e8} {vdd*bit(s7, 4)} {e8 + tedge} {vdd*bit(s8, 4)}
+ {e9} {vdd*bit(s8, 4)} {e9 + tedge} {vdd*bit(s9, 4)})
rb0 b0src b0 200
rb1 b1src b1 200
rb2 b2src b2 200
rb3 b3src b3 200
rb4 b4src b4 200

* oscillator
xcore vdd 0 ct tankp tankn ib_tail pd naplo_vco_core
xcoil tankp tankn ct 0 naplo_coil
xtank tankp tankn vctrl b0 b1 b2 b3 b4 0 naplo_tank
xw_tankp tankp 0 cparasitic c=8f
xw_tankn tankn 0 cparasitic c=8f

* feedback divider's first two stages; the divide-by-8 as its clock input and wire
xdiv2 vddl 0 tankp tankn d2ip d2in d2qp d2qn ib_cml pd naplo_div2cml
xw_d2ip d2ip 0 cparasitic c=4f
xw_d2in d2in 0 cparasitic c=4f
xw_d2qp d2qp 0 cparasitic c=12f
xw_d2qn d2qn 0 cparasitic c=12f
xdiv4 vddl 0 d2ip d2in d4 d4clk pd naplo_div2tspc
xw_d4 d4 0 cparasitic c=16f
xw_d4clk d4clk 0 cparasitic c=6f

* output gate, enabled, into the buffer and its specified load
xsync vddl 0 d4clk d4 vddl en_s en_sb pd naplo_sync
xw_en_s en_s 0 cparasitic c=10f
xw_en_sb en_sb 0 cparasitic c=10f
xgate vddl 0 tankp tankn d2qp d2qn en_s en_sb gp gn ib_gate pd naplo_gate
xw_gp gp 0 cparasitic c=6f
xw_gn gn 0 cparasitic c=6f
xobuf vddl 0 gp gn outp outn ib_obuf pd naplo_obuf
xcl_outp outp 0 cparasitic c=140f
xcl_outn outn 0 cparasitic c=140f

* start kick
ikick tankn tankp pulse(0 1m 0.1n 20p 20p 100p 1)

.control
let t0 = 12e-9
let tseg = 3.5e-9
let tlong = 7e-9

* chains of codes in which only bit 0 ever switches off, because an off bank
* node settles to the tank's level through its bias resistor (tens of ns for the high bits)
compose chain1 values 0 1 2 3 6 7 14 15 30 31
compose chain2 values 4 5 12 13 28 29
compose chain3 values 8 9 10 11 26 27
compose chain4 values 16 17 18 19 22 23
compose chain5 values 20 21
compose chain6 values 24 25
compose gain values 0 8 12 14 15 31
compose lone values 30 30

let tstop = 0
let wpos = 0
foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if $run <= 12
    let wpos = floor(($run - 1)/6)
    let chain = $run - 6*wpos
    set name = vco_sweep_{$&wpos}_{$&chain}
    let codes = chain{$&chain}
  else
    if $run <= 15
      let wpos = ($run - 12)/4
      let quarter = $run - 12
      set name = vco_gain_{$&quarter}
      let codes = gain
    else
      let wpos = 1
      set name = vco_lone
      let codes = lone
    end
  end
  alterparam wpos = $&wpos

  * a code segment is longer after four or more bank units switch on, because the
  * tank's envelope then settles slowly at the slow corner
  let n = length(codes)
  let edge = t0
  let grown = 0
  let last = codes[0]
  alterparam s0 = $&last
  foreach j 1 2 3 4 5 6 7 8 9
    let next = $j
    if next > n - 1
      let next = n - 1
    end
    let new = codes[next]
    let edge = edge + tseg + (grown ge 4)*(tlong - tseg)
    if $j = n
      let tstop = edge
    end
    alterparam s{$j} = $&new
    alterparam e{$j} = $&edge
    let grown = 0
    foreach k 0 1 2 3 4
      let before = floor(last/2^$k) - 2*floor(last/2^($k + 1))
      let after = floor(new/2^$k) - 2*floor(new/2^($k + 1))
      let grown = grown + (after gt before)*2^$k
    end
    let last = new
  end
  if n > 9
    let tstop = edge + tseg + (grown ge 4)*(tlong - tseg)
  end
  if $run = 16
    let tstop = 24e-9
  end

  reset
  tran 5p $&tstop 0 4p
  let vd = v(tankp) - v(tankn)
  write {$name}.raw vd v(vctrl) v(vdd) v(b0) v(b1) v(b2) v(b3) v(b4)
  destroy all
end
.endc

.end
