* two gate nodes of a tank, one on each side, as naplo_tank draws them
.subckt naplo_tank tankp tankn vctrl b0 b1 b2 b3 b4 vss
XC0p tankp s0p cap_cmim w=4.0e-6 l=4.0e-6 m=1
XM0s s0p b0 s0n vss sg13_lv_nmos w=9u l=0.13u ng=9 m=1
XCclp tankp glp cap_cmim w=22.6e-6 l=22.6e-6 m=1
XMvlp vss glp vss vss sg13_lv_nmos w=14u l=0.5u ng=7 m=1 rfmode=1
XRblp vctrl glp vss rppd w=1e-6 l=9e-6 m=1 b=0
XCcln tankn gln cap_cmim w=22.6e-6 l=22.6e-6 m=1
XMvln vss gln vss vss sg13_lv_nmos w=14u l=0.5u ng=7 m=1 rfmode=1
XRbln vctrl gln vss rppd w=1e-6 l=9e-6 m=1 b=0
.ends
