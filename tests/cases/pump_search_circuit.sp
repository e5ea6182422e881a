synthetic detector and pump for the pump bench's search: charge a cycle = slope*(delay - zero), delay in ps
.param vdd=1.2 tref=6.25n tref0=5n vlock=0.7 slope=-0.45 zero=-7 fbstart=5n

vdd vdd 0 {vdd}
btemp temperature 0 v = temper
rtemp temperature 0 1k

vfb fb 0 pulse(0 {vdd} {fbstart} 50p 50p {tref/2-50p} {tref})
* ref falls with fb whatever its delay, so only the rising edges differ
vref ref 0 pulse(0 {vdd} {tref0} 50p 50p {tref/2-50p-(tref0-fbstart)} {tref})

* ref minus fb integrates to vdd times the delay over a cycle; the constant term puts the zero at zero ps
bpump 0 vcp i = {slope*1e-3/vdd}*(v(ref) - v(fb)) - {slope*1e-15*zero/tref}
vq vcp 0 0
.options method=trap
