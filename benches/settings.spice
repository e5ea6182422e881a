* simulator settings of every deck of naplo.toml
* charge tolerance 1e-17 against ngspice's 1e-14, because with the default the output gate's npn13G2 hold
* pairs stop trap at a band step (doc/failures/naplo_gate-hbt-timestep-band-steps.md)
.options chgtol=1e-17
