* naplo_coil: pi model of the 1.0 nH differential coil, Q 10 at 5.12 GHz
* The kit has no inductor model, so the coil is described by ideal L, R and C
* here and is kept outside every drawn block.

.subckt naplo_coil tankp tankn ct vss
* two 0.5 nH halves, series loss for Q 10 (wL = 32.2 ohm differential)
lhalfp tankp midp 0.5n
rhalfp midp ct 1.61
lhalfn tankn midn 0.5n
rhalfn midn ct 1.61

* oxide and substrate at each end
coxp tankp subp 30f
rsubp subp vss 50
coxn tankn subn 30f
rsubn subn vss 50
.ends naplo_coil
