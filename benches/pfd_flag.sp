naplo_pfd phase-error flag against the lag of fb
.param tref=6.25n
.param tdel=0
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 1n 50p 50p {tref/2-50p} {tref})
vfb fbs 0 pulse(0 {vdd} {1n+tref+tdel} 50p 50p {tref/2-50p} {tref})
rref refs ref 200
rfb fbs fb 200
vclr pe_clr 0 pwl(0 {vdd} 12n {vdd} 12.05n 0)
vrst rst 0 0
xpfd vdd 0 ref fb up upb dn dnb pe pe_clr rst naplo_pfd
cl1 up 0 10f
cl2 dn 0 10f
.control
foreach d -3.5n -3n -1n -0.4n -0.2n 0 0.08n 0.2n 0.4n 1n 3n 3.5n
  alterparam tdel = $d
  reset
  tran 5p 60n
  meas tran pe_end find v(pe) at=59n
  echo "lag $d pe = $&pe_end"
end
.endc
.end
