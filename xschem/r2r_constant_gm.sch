v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Square-root constant-gm control. MC2 to MC5 form the translinear loop, MC5 is the NMOS tail and MC6 the 4 Iref sink. The switch MC11 shares the PMOS tail's well and takes its current above VDD - VSG(MC12) - Iref R1. The loop's Iref source MC1 and the PMOS tail MC10 share one gate, so the tail against the sink follows one reference. W, L, nf and mult are written by tetra-sizer annotate.
Typed out by xschem/cells.py.} 0 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -540 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 40 -510 0 0 {name=p4 lab=pb_tail}
C {devices/opin.sym} 40 -480 0 0 {name=p5 lab=sn}
C {devices/opin.sym} 40 -450 0 0 {name=p6 lab=sp}
C {devices/opin.sym} 40 -420 0 0 {name=p7 lab=copy}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -500 0 0 {name=MC1
W=9.59
L=4
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=loop_iref_p
}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 280 -500 0 1 {name=l2 sig_type=std_logic lab=pb_tail}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -500 0 0 {name=MC2
W=10.21
L=2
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
sizing=control_n
}
C {devices/lab_pin.sym} 520 -530 0 0 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 480 -500 0 1 {name=l6 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 520 -470 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -500 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -500 0 0 {name=MC3
W=10.21
L=2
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
sizing=control_n
}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l9 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 680 -500 0 1 {name=l10 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -500 0 0 {name=MC4
W=10.21
L=2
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
sizing=control_n
}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l13 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 880 -500 0 1 {name=l14 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -340 0 0 {name=MC5
W=10.21
L=2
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
sizing=control_n
}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l17 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 280 -340 0 1 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -340 0 0 {name=MC6
W=10.21
L=2
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=sink_n
}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 480 -340 0 1 {name=l22 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 520 -310 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -340 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -340 0 0 {name=MC7
W=10
L=4
nf=1
mult=23
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=copy_p
}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l25 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 680 -340 0 1 {name=l26 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -340 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -340 0 0 {name=MC8
W=10
L=4
nf=1
mult=23
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=copy_p
}
C {devices/lab_pin.sym} 920 -310 0 0 {name=l29 sig_type=std_logic lab=copy}
C {devices/lab_pin.sym} 880 -340 0 1 {name=l30 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -340 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -180 0 0 {name=MC9
W=10.58
L=8
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=copy_diode_n
}
C {devices/lab_pin.sym} 320 -210 0 0 {name=l33 sig_type=std_logic lab=copy}
C {devices/lab_pin.sym} 280 -180 0 1 {name=l34 sig_type=std_logic lab=copy}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -180 0 0 {name=MC10
W=10.01
L=4
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=tail_p
}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l37 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 480 -180 0 1 {name=l38 sig_type=std_logic lab=pb_tail}
C {devices/lab_pin.sym} 520 -210 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -180 0 0 {name=MC11
W=7.5
L=4
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=switch_p
}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 680 -180 0 1 {name=l42 sig_type=std_logic lab=sw}
C {devices/lab_pin.sym} 720 -210 0 0 {name=l43 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l44 sig_type=std_logic lab=sp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -180 0 0 {name=MC12
W=7.5
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
sizing=switch_ref_p
}
C {devices/lab_pin.sym} 920 -150 0 0 {name=l45 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 880 -180 0 1 {name=l46 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 -20 0 0 {name=R1
L=12.69
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
sizing=res_shift
}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l49 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 300 10 0 0 {name=l50 sig_type=std_logic lab=sw}
C {devices/lab_pin.sym} 280 -20 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -20 0 0 {name=MC13
W=9.72
L=4
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
sizing=bias_iref_n
}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l52 sig_type=std_logic lab=sw}
C {devices/lab_pin.sym} 480 -20 0 1 {name=l53 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 10 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l55 sig_type=std_logic lab=vss}
