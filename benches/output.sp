output path
vdd vdd 0 {vdd}
mn d g 0 0 sg13_lv_nmos w=1u l=0.13u
.control
op
print all
.endc
.end
