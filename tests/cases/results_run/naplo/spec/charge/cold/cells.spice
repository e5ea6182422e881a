* The cells of bench charge
* naplo_tank, extracted by the project
* naplo_tank
.subckt naplo_tank tankp tankn vctrl b0 b1 b2 b3 b4 vss
.ends
