v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inp dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=inn dir=in}
B 5 77.5 27.5 82.5 32.5 {name=out dir=out}
B 5 77.5 47.5 82.5 52.5 {name=clk dir=out}
B 5 -82.5 47.5 -77.5 52.5 {name=pd dir=in}
T {vdd} -55 -56 0 0 0.15 0.15 {}
T {vss} -55 -36 0 0 0.15 0.15 {}
T {inp} -55 -16 0 0 0.15 0.15 {}
T {inn} -55 4 0 0 0.15 0.15 {}
T {out} 55 24 0 1 0.15 0.15 {}
T {clk} 55 44 0 1 0.15 0.15 {}
T {pd} -55 44 0 0 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} -40 75 0 0 0.2 0.2 {}
