* a core with a filtered tail gate, for the source groups
.subckt naplo_vco_core vdd vss ct tankp tankn ib pd
XM1 tankp tankn vss vss sg13_lv_nmos w=96u l=0.13u ng=48 m=1
XM2 tankn tankp vss vss sg13_lv_nmos w=96u l=0.13u ng=48 m=1
XM3 ib ib ds vdd sg13_lv_pmos w=12u l=0.3u ng=2 m=1
XM4 ct ibf ts vdd sg13_lv_pmos w=12u l=0.3u ng=2 m=45
XM5 ts pd vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=45
XM6 ds vss vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XC4 ct vss cparasitic C=5f
XC5 ib vss cparasitic C=5f
XR1 ib ibf vss rppd w=2u l=38u m=1 b=0
XC1 ibf vdd cap_cmim w=41u l=41u m=16
.ends
