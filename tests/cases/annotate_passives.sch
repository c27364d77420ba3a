v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 -500 0 0 {name=R1
L=3.26
model=res_xhigh_po_0p69
spiceprefix=X
mult=2
sizing=res_z
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -500 0 0 {name=C1
model=cap_mim_m3_1
W=20.16 L=20.16 MF=2
spiceprefix=X
sizing=cap_c
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 700 -500 0 0 {name=R2
L=3.26
model=res_xhigh_po_0p69
spiceprefix=X
sizing=res_z
}
