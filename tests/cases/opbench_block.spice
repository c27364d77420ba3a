* a testbench of the shape that make benches writes, cut down to the devices the operating-point reader names
x1 cm inn ibias vdd vss out r2r_opamp
vvdd vdd 0 {vdd}
.subckt r2r_opamp inp inn ibias vdd vss out
xpn inp inn top2 top1 sn vss r2r_pair_n
xpp inp inn bottom2 bottom1 sp sp vss r2r_pair_p
xgm ibias vdd vss sn sp r2r_constant_gm
xab vdd vss gp gn out r2r_class_ab
xcomp out gn gp vss r2r_compensation
.ends
.subckt r2r_pair_n inp inn dinp dinn tail vss
XM1 dinp inp tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=14 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ sa=0 mult=24 m=24
XM2 dinn inn tail vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=14 nf=1 mult=24 m=24
.ends
.subckt r2r_pair_p inp inn dinp dinn tail well vss
XM3 dinp inp tail well sky130_fd_pr__pfet_g5v0d10v5 L=8 W=9.5 nf=1 mult=12 m=12
XM4 dinn inn tail well sky130_fd_pr__pfet_g5v0d10v5 L=8 W=9.5 nf=1 mult=12 m=12
.ends
.subckt r2r_constant_gm ibias vdd vss sn sp
XMC5 sn x vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 mult=2 m=2
XMC6 x mid vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 mult=8 m=8
XMC10 sp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=10 nf=1 mult=14 m=14
XMC11 x sw sp sp sky130_fd_pr__pfet_g5v0d10v5 L=8 W=9.5 nf=1 mult=24 m=24
XR1 sw ref vss sky130_fd_pr__res_xhigh_po_0p69 L=14.8 mult=1 m=1
.ends
.subckt r2r_class_ab vdd vss gp gn out
XMN out gn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=27.5 nf=2 mult=6 m=6
XMP out gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=35.55 nf=3 mult=6 m=6
.ends
.subckt r2r_compensation out gn gp vss
XC1 rn gn sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1 m=1
.ends
.end
