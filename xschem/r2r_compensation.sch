v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Miller compensation, out to the gate of Mn and out to the gate of Mp, each Rz from the output in series with Cc/2 to the gate. W, L and MF are written by tetra-sizer annotate.
Typed out by xschem/cells.py.} 0 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=out}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} 40 -540 0 0 {name=p3 lab=gp}
C {devices/iopin.sym} 40 -510 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 -500 0 0 {name=R1
L=5.24
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
sizing=res_z
}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l2 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 280 -500 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -500 0 0 {name=C1
model=cap_mim_m3_1
W=23.3 L=23.3 MF=1
spiceprefix=X
sizing=cap_c
}
C {devices/lab_pin.sym} 500 -530 0 0 {name=l4 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 500 -470 0 0 {name=l5 sig_type=std_logic lab=gn}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 700 -500 0 0 {name=R2
L=5.24
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
sizing=res_z
}
C {devices/lab_pin.sym} 700 -530 0 0 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 -470 0 0 {name=l7 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 680 -500 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -500 0 0 {name=C2
model=cap_mim_m3_1
W=23.3 L=23.3 MF=1
spiceprefix=X
sizing=cap_c
}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l9 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l10 sig_type=std_logic lab=gp}
