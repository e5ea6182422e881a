v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vdd dir=inout}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vss dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=inp dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inn dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=outip dir=out}
B 5 77.5 7.5 82.5 12.5 {name=outin dir=out}
B 5 77.5 27.5 82.5 32.5 {name=outqp dir=out}
B 5 77.5 47.5 82.5 52.5 {name=outqn dir=out}
B 5 -82.5 67.5 -77.5 72.5 {name=ib dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=pd dir=in}
T {vdd} -55 -96 0 0 0.15 0.15 {}
T {vss} -55 -76 0 0 0.15 0.15 {}
T {inp} -55 -56 0 0 0.15 0.15 {}
T {inn} -55 -36 0 0 0.15 0.15 {}
T {outip} 55 -16 0 1 0.15 0.15 {}
T {outin} 55 4 0 1 0.15 0.15 {}
T {outqp} 55 24 0 1 0.15 0.15 {}
T {outqn} 55 44 0 1 0.15 0.15 {}
T {ib} -55 64 0 0 0.15 0.15 {}
T {pd} -55 84 0 0 0.15 0.15 {}
T {@symname} -40 -130 0 0 0.2 0.2 {}
T {@name} -40 115 0 0 0.2 0.2 {}
