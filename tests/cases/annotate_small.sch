v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sizing=pair_n W=10 in a text is not an instance} 40 -360 0 0 0.3 0.3 {}
N 100 -200 140 -200 {lab=g}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 -200 0 0 {name=M1
W=10
L=2
nf=1
mult=8
descr="keep W=99 and mult=3 here"
tclcommand="puts \{W=7\}"
model=nfet_g5v0d10v5
spiceprefix=X
sizing=pair_n
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -200 0 1 {name=M2
W=10
L=2
nf=1
mult=8
model=nfet_g5v0d10v5
spiceprefix=X
sizing="pair_n"
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -80 0 0 {name=M3 W=10 L=2 nf=1 mult=12 model=pfet_g5v0d10v5 spiceprefix=X sizing=pair_p}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -80 0 0 {name=M9
W=10
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -200 0 0 {name=p1 sig_type=std_logic lab=g}
