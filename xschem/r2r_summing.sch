v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-voltage cascode summing circuit. The PMOS mirror on top takes its input on side 1, where both cascodes MS3 and MS5 end on the mirror gate. Below are the summing current sources and the half copies of the switch-current device. W, L, nf and mult are written by tetra-sizer annotate.
Typed out by xschem/cells.py.} 0 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -540 0 0 {name=p3 lab=pcas}
C {devices/ipin.sym} 40 -510 0 0 {name=p4 lab=ncas}
C {devices/ipin.sym} 40 -480 0 0 {name=p5 lab=nsource}
C {devices/ipin.sym} 40 -450 0 0 {name=p6 lab=copy}
C {devices/iopin.sym} 40 -420 0 0 {name=p7 lab=top1}
C {devices/iopin.sym} 40 -390 0 0 {name=p8 lab=top2}
C {devices/iopin.sym} 40 -360 0 0 {name=p9 lab=bottom1}
C {devices/iopin.sym} 40 -330 0 0 {name=p10 lab=bottom2}
C {devices/opin.sym} 40 -300 0 0 {name=p11 lab=gp}
C {devices/opin.sym} 40 -270 0 0 {name=p12 lab=gn}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -500 0 0 {name=MS1
W=9.97
L=8
nf=1
mult=19
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=mirror_p
}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l1 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 280 -500 0 1 {name=l2 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -500 0 0 {name=MS2
W=9.97
L=8
nf=1
mult=19
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=mirror_p
}
C {devices/lab_pin.sym} 520 -470 0 0 {name=l5 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 480 -500 0 1 {name=l6 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 520 -530 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -500 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -500 0 0 {name=MS3
W=9.98
L=0.5
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=cascode_p
}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l9 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 680 -500 0 1 {name=l10 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l11 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -500 0 0 {name=MS4
W=9.98
L=0.5
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=cascode_p
}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l13 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 880 -500 0 1 {name=l14 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l15 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -340 0 0 {name=MS5
W=8.36
L=0.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=cascode_n
}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 280 -340 0 1 {name=l18 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l19 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -340 0 0 {name=MS6
W=8.36
L=0.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=cascode_n
}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l21 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 480 -340 0 1 {name=l22 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 520 -310 0 0 {name=l23 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -340 0 0 {name=MS7
W=10.43
L=8
nf=1
mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=mirror_n
}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l25 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 680 -340 0 1 {name=l26 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -340 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -340 0 0 {name=MS8
W=10.43
L=8
nf=1
mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=mirror_n
}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l29 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 880 -340 0 1 {name=l30 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 920 -310 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -340 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -180 0 0 {name=MS9
W=10.58
L=8
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=copy_n
}
C {devices/lab_pin.sym} 320 -210 0 0 {name=l33 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 280 -180 0 1 {name=l34 sig_type=std_logic lab=copy}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -180 0 0 {name=MS10
W=10.58
L=8
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=copy_n
}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l37 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 480 -180 0 1 {name=l38 sig_type=std_logic lab=copy}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l40 sig_type=std_logic lab=vss}
