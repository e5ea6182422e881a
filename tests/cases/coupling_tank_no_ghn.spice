* the same tank without its ghn slice
.subckt naplo_tank tankp tankn vctrl b0 b1 b2 b3 b4 vss
cbank tankp tankn 1p
ccglp tankp glp 700f
cgglp glp vss 90f
cxglp glp tankn 10f
rlglp glp vss 5k
rbglp vctrl glp 2.4k
ccgln tankn gln 800f
cggln gln vss 100f
rbgln vctrl gln 2.4k
ccghp tankp ghp 650f
cgghp ghp vss 100f
rbghp vctrl ghp 2.4k
.ends
