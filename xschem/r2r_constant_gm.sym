v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -20 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=in}
T {ibias} -55 -6 0 0 0.2 0.2 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pb_tail dir=in}
T {pb_tail} -55 14 0 0 0.2 0.2 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
T {vdd} -55 34 0 0 0.2 0.2 {}
L 4 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
T {vss} -55 54 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=sn dir=out}
T {sn} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=sp dir=out}
T {sp} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=copy dir=out}
T {copy} 55 34 0 1 0.2 0.2 {}
T {@symname} -55 -50 0 0 0.3 0.3 {}
T {@name} -55 -35 0 0 0.25 0.25 {}
