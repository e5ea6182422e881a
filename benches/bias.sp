dummy
.param vdd=1.2
v1 vdd 0 {vdd}
xl vdd 0 naplo_lpf
.control
tran 1n 10n
print v(vdd)
.endc
.end
