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
L 4 60 -20 60 220 {}
L 4 60 220 -60 220 {}
L 4 -60 220 -60 -20 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pcas dir=in}
T {pcas} -55 -6 0 0 0.2 0.2 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ncas dir=in}
T {ncas} -55 14 0 0 0.2 0.2 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=nsource dir=in}
T {nsource} -55 34 0 0 0.2 0.2 {}
L 4 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=copy dir=in}
T {copy} -55 54 0 0 0.2 0.2 {}
L 4 -60 80 -80 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout}
T {vdd} -55 74 0 0 0.2 0.2 {}
L 4 -60 100 -80 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
T {vss} -55 94 0 0 0.2 0.2 {}
L 4 -60 120 -80 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=top1 dir=inout}
T {top1} -55 114 0 0 0.2 0.2 {}
L 4 -60 140 -80 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=top2 dir=inout}
T {top2} -55 134 0 0 0.2 0.2 {}
L 4 -60 160 -80 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=bottom1 dir=inout}
T {bottom1} -55 154 0 0 0.2 0.2 {}
L 4 -60 180 -80 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=bottom2 dir=inout}
T {bottom2} -55 174 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=gp dir=out}
T {gp} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=gn dir=out}
T {gn} 55 14 0 1 0.2 0.2 {}
T {@symname} -55 -50 0 0 0.3 0.3 {}
T {@name} -55 -35 0 0 0.25 0.25 {}
