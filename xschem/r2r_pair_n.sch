v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W, L, nf and mult of M1 and M2 are written by tetra-sizer annotate
from design/r2r_opamp/sizing.toml, entry [pair_n].} 100 -640 0 0 0.3 0.3 {}
N 220 -300 280 -300 {lab=inp}
N 520 -300 580 -300 {lab=inn}
N 320 -380 320 -330 {lab=dinp}
N 480 -380 480 -330 {lab=dinn}
N 320 -270 320 -230 {lab=tail}
N 480 -270 480 -230 {lab=tail}
N 320 -230 400 -230 {lab=tail}
N 400 -230 480 -230 {lab=tail}
N 400 -230 400 -190 {lab=tail}
N 320 -300 350 -300 {lab=vss}
N 450 -300 480 -300 {lab=vss}
C {devices/ipin.sym} 120 -520 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 120 -490 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 100 -460 0 0 {name=p3 lab=dinp}
C {devices/opin.sym} 100 -430 0 0 {name=p4 lab=dinn}
C {devices/iopin.sym} 100 -400 0 0 {name=p5 lab=tail}
C {devices/iopin.sym} 100 -370 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=M1
W=11
L=1.5
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=pair_n
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -300 0 1 {name=M2
W=11
L=1.5
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=pair_n
}
C {devices/lab_pin.sym} 220 -300 0 0 {name=p7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 580 -300 0 1 {name=p8 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 -380 0 0 {name=p9 sig_type=std_logic lab=dinp}
C {devices/lab_pin.sym} 480 -380 0 1 {name=p10 sig_type=std_logic lab=dinn}
C {devices/lab_pin.sym} 400 -190 0 0 {name=p11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 350 -300 0 1 {name=p12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 -300 0 0 {name=p13 sig_type=std_logic lab=vss}
