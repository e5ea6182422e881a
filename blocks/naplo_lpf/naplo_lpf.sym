v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vctrl dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
T {vctrl} -55 -26 0 0 0.15 0.15 {}
T {vss} -55 14 0 0 0.15 0.15 {}
T {@symname} -40 -60 0 0 0.2 0.2 {}
T {@name} -40 45 0 0 0.2 0.2 {}
