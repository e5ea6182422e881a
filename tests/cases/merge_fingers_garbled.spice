* a finger whose width is not a number
.subckt cell a b g vss
X1 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2u w=1q l=0.13u
.ends cell
