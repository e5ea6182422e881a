v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=fast dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=slow dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=s dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=sb dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=pd dir=in}
T {vdd} -55 -66 0 0 0.15 0.15 {}
T {vss} -55 -46 0 0 0.15 0.15 {}
T {fast} -55 -26 0 0 0.15 0.15 {}
T {slow} -55 -6 0 0 0.15 0.15 {}
T {en} -55 14 0 0 0.15 0.15 {}
T {s} 55 -26 0 1 0.15 0.15 {}
T {sb} 55 -6 0 1 0.15 0.15 {}
T {pd} -55 54 0 0 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
