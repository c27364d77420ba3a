v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=dinp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=dinn dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=tail dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
T {@symname} -55 -90 0 0 0.3 0.3 {}
T {@name} -55 -55 0 0 0.25 0.25 {}
T {inp} -55 -26 0 0 0.2 0.2 {}
T {inn} -55 14 0 0 0.2 0.2 {}
T {dinp} 55 -26 0 1 0.2 0.2 {}
T {dinn} 55 14 0 1 0.2 0.2 {}
T {tail} -24 55 3 0 0.2 0.2 {}
T {vss} 16 55 3 0 0.2 0.2 {}
