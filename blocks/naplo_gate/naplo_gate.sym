v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 100 60 100 {}
L 4 -60 -120 -60 100 {}
L 4 60 -120 60 100 {}
L 4 -80 -100 -60 -100 {}
T {vdd} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
L 4 -80 -80 -60 -80 {}
T {vss} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vss dir=inout}
L 4 -80 -60 -60 -60 {}
T {clkp} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=clkp dir=in}
L 4 -80 -40 -60 -40 {}
T {clkn} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clkn dir=in}
L 4 -80 -20 -60 -20 {}
T {dqp} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=dqp dir=in}
L 4 -80 0 -60 0 {}
T {dqn} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=dqn dir=in}
L 4 -80 20 -60 20 {}
T {s} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=s dir=in}
L 4 -80 40 -60 40 {}
T {sb} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sb dir=in}
L 4 60 -100 80 -100 {}
T {outp} 55 -106 0 1 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=outp dir=out}
L 4 60 -80 80 -80 {}
T {outn} 55 -86 0 1 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=outn dir=out}
L 4 -80 60 -60 60 {}
T {ib} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ib dir=in}
L 4 -80 80 -60 80 {}
T {pd} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=pd dir=in}
T {@symname} -40 -140 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
