* a gate node biased from vctrl whose varactor is missing
.subckt naplo_tank tankp tankn vctrl b0 b1 b2 b3 b4 vss
XCclp tankp glp cap_cmim w=22.6e-6 l=22.6e-6 m=1
XRblp vctrl glp vss rppd w=1e-6 l=9e-6 m=1 b=0
.ends
