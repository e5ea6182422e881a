* gate nodes of known coupling: Cc/Cg of 7, 8, 6.5 and 9, with a loss on glp and a wire from glp to the other rail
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
ccghn tankn ghn 900f
cgghn ghn vss 100f
rbghn vctrl ghn 2.4k
.ends
