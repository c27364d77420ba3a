v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W, L, nf and mult of M3 and M4 are written by tetra-sizer annotate
from design/r2r_opamp/sizing.toml, entry [pair_p].} 100 -680 0 0 0.3 0.3 {}
T {The vss port carries only the outer p+ guard ring of the layout
and has no device connection in this schematic.} 100 -160 0 0 0.3 0.3 {}
N 220 -300 280 -300 {lab=inp}
N 520 -300 580 -300 {lab=inn}
N 320 -270 320 -220 {lab=dinp}
N 480 -270 480 -220 {lab=dinn}
N 320 -370 320 -330 {lab=tail}
N 480 -370 480 -330 {lab=tail}
N 320 -370 400 -370 {lab=tail}
N 400 -370 480 -370 {lab=tail}
N 400 -410 400 -370 {lab=tail}
N 320 -300 350 -300 {lab=well}
N 450 -300 480 -300 {lab=well}
C {devices/ipin.sym} 120 -560 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 120 -530 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 100 -500 0 0 {name=p3 lab=dinp}
C {devices/opin.sym} 100 -470 0 0 {name=p4 lab=dinn}
C {devices/iopin.sym} 100 -440 0 0 {name=p5 lab=tail}
C {devices/iopin.sym} 100 -410 0 0 {name=p6 lab=well}
C {devices/iopin.sym} 100 -380 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=M3
W=7.5
L=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=pair_p
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -300 0 1 {name=M4
W=7.5
L=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=pair_p
}
C {devices/lab_pin.sym} 220 -300 0 0 {name=p8 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 580 -300 0 1 {name=p9 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 -220 0 0 {name=p10 sig_type=std_logic lab=dinp}
C {devices/lab_pin.sym} 480 -220 0 1 {name=p11 sig_type=std_logic lab=dinn}
C {devices/lab_pin.sym} 400 -410 0 0 {name=p12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 350 -300 0 1 {name=p13 sig_type=std_logic lab=well}
C {devices/lab_pin.sym} 450 -300 0 0 {name=p14 sig_type=std_logic lab=well}
