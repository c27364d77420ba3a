v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Monticelli floating class-AB output stage. The PMOS stack diodes and M6 sit in wells on their own sources. W, L, nf and mult are written by tetra-sizer annotate.
Typed out by xschem/cells.py.} 0 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -540 0 0 {name=p3 lab=gp}
C {devices/iopin.sym} 40 -510 0 0 {name=p4 lab=gn}
C {devices/opin.sym} 40 -480 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 40 -450 0 0 {name=p6 lab=pbias_ib}
C {devices/ipin.sym} 40 -420 0 0 {name=p7 lab=nbias_ib}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -500 0 0 {name=M1
W=24.5
L=0.8
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=stack_n
}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l1 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 280 -500 0 1 {name=l2 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -500 0 0 {name=M2
W=24.5
L=0.8
nf=2
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=stack_n
}
C {devices/lab_pin.sym} 520 -530 0 0 {name=l5 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 480 -500 0 1 {name=l6 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 520 -470 0 0 {name=l7 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 520 -500 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -500 0 0 {name=M5
W=24.5
L=0.8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=float_n
}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l9 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 680 -500 0 1 {name=l10 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l11 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -500 0 0 {name=MN
W=24.5
L=0.8
nf=2
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=out_n
}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 -500 0 1 {name=l14 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -340 0 0 {name=M3
W=42.51
L=0.5
nf=3
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=stack_p
}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l17 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 280 -340 0 1 {name=l18 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -340 0 0 {name=M4
W=42.51
L=0.5
nf=3
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=stack_p
}
C {devices/lab_pin.sym} 520 -310 0 0 {name=l21 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 480 -340 0 1 {name=l22 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l23 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l24 sig_type=std_logic lab=ps1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -340 0 0 {name=M6
W=42.51
L=0.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=float_p
}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l25 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 680 -340 0 1 {name=l26 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l27 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 720 -340 0 0 {name=l28 sig_type=std_logic lab=gp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -340 0 0 {name=MP
W=42.51
L=0.5
nf=3
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=out_p
}
C {devices/lab_pin.sym} 920 -310 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 -340 0 1 {name=l30 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -340 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -180 0 0 {name=M7
W=10
L=4
nf=1
mult=118
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=source_p
}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l33 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 280 -180 0 1 {name=l34 sig_type=std_logic lab=pbias_ib}
C {devices/lab_pin.sym} 320 -210 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -180 0 0 {name=M8
W=9.94
L=4
nf=1
mult=45
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=sink_ib_n
}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l37 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 480 -180 0 1 {name=l38 sig_type=std_logic lab=nbias_ib}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l40 sig_type=std_logic lab=vss}
