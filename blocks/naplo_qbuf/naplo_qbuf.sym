v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
L 4 -80 -70 -60 -70 {}
T {vdd} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vdd dir=inout}
L 4 -80 -50 -60 -50 {}
T {vss} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vss dir=inout}
L 4 -80 -30 -60 -30 {}
T {ip} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ip dir=in}
L 4 -80 -10 -60 -10 {}
T {in} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=in dir=in}
L 4 -80 10 -60 10 {}
T {qp} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=qp dir=in}
L 4 -80 30 -60 30 {}
T {qn} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=qn dir=in}
L 4 60 -70 80 -70 {}
T {bip} 55 -76 0 1 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=bip dir=out}
L 4 60 -50 80 -50 {}
T {bin} 55 -56 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=bin dir=out}
L 4 60 -30 80 -30 {}
T {bqp} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=bqp dir=out}
L 4 60 -10 80 -10 {}
T {bqn} 55 -16 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=bqn dir=out}
L 4 60 10 80 10 {}
T {fqp} 55 4 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=fqp dir=out}
L 4 60 30 80 30 {}
T {fqn} 55 24 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=fqn dir=out}
L 4 -80 50 -60 50 {}
T {ib} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ib dir=in}
L 4 -80 70 -60 70 {}
T {pd} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=pd dir=in}
T {@symname} -40 -110 0 0 0.2 0.2 {}
T {@name} -40 95 0 0 0.2 0.2 {}
