v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up bench of r2r_opamp: unity-gain buffer with inp at VDD/2, inn tied to out and 10 pF on out. ibias comes from an ideal source out of vdd, held at zero for 1 us and raised to 5 uA over 100 ns. The deck prints the supply current with ibias at zero, the operating point at 5 uA and the range of each current from 6 us to the end of the transient at 8 us. tetra_sizer/startup.py adds the corner, the supply (.param vdd) and the block's netlist ahead of this deck, whose definition of r2r_opamp ngspice keeps over the empty one netlisted from the symbol.} 0 -760 0 0 0.3 0.3 {}
C {r2r_opamp.sym} 700 -400 0 0 {name=x1}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l5 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l6 sig_type=std_logic lab=out}
C {devices/vsource.sym} 100 -400 0 0 {name=vvdd value=\{vdd\}}
C {devices/lab_pin.sym} 100 -430 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} 250 -400 0 0 {name=vinp value=\{vdd/2\}}
C {devices/lab_pin.sym} 250 -430 0 0 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 250 -370 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/isource.sym} 400 -400 0 0 {name=iibias value="dc 0 pwl(0 0 1u 0 1.1u 5u)"}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {devices/capa.sym} 950 -370 0 0 {name=cload value=10p m=1}
C {devices/lab_pin.sym} 950 -400 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 950 -340 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 100 -280 0 0 {name=control only_toplevel=true value="
* The kit's xhigh_po strip turns to a negative resistance above about 130 V across it, and
* gmin stepping from the unbiased state can leave the compensation nodes there. Source
* stepping ramps up from a powered-down circuit instead.
.option gminsteps=0

* The trapezoidal rule leaves the supply current ringing from one time step to the next
* once the circuit has settled, by more than the 2% that the runner allows.
.option method=gear

.control
set noaskquit
set numdgt=7

* IBIAS AT ZERO
op
let off_op_idd = abs(i(vvdd))
print off_op_idd >> results.txt

* OPERATING POINT AT 5 UA
alter iibias dc=5u
op
let op_idd = abs(i(vvdd))
let op_mn = abs(@m.x1.xab.xmn.msky130_fd_pr__nfet_g5v0d10v5[id])
let op_mp = abs(@m.x1.xab.xmp.msky130_fd_pr__pfet_g5v0d10v5[id])
let op_mc5 = abs(@m.x1.xgm.xmc5.msky130_fd_pr__nfet_g5v0d10v5[id])
let op_mc10 = abs(@m.x1.xgm.xmc10.msky130_fd_pr__pfet_g5v0d10v5[id])
let op_mc4 = abs(@m.x1.xgm.xmc4.msky130_fd_pr__nfet_g5v0d10v5[id])
let op_mc1 = abs(@m.x1.xgm.xmc1.msky130_fd_pr__pfet_g5v0d10v5[id])
let op_out = v(out)
print op_idd op_mn op_mp op_mc5 op_mc10 op_mc4 op_mc1 op_out >> results.txt

* START-UP
* The transient takes ibias from its pwl, so it starts from the unbiased state again
save vvdd#branch out
save @m.x1.xab.xmn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.xab.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.x1.xgm.xmc5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.xgm.xmc10.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.x1.xgm.xmc4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.xgm.xmc1.msky130_fd_pr__pfet_g5v0d10v5[id]
* The step is held to 1 ns to resolve the loop near its crossing (tens of MHz). At 10 ns
* gear damps an oscillation of the buffer away that trap and gear both show at 1 ns.
tran 1n 8u 0 1n
let idd = abs(i(vvdd))
let mn = abs(@m.x1.xab.xmn.msky130_fd_pr__nfet_g5v0d10v5[id])
let mp = abs(@m.x1.xab.xmp.msky130_fd_pr__pfet_g5v0d10v5[id])
let mc5 = abs(@m.x1.xgm.xmc5.msky130_fd_pr__nfet_g5v0d10v5[id])
let mc10 = abs(@m.x1.xgm.xmc10.msky130_fd_pr__pfet_g5v0d10v5[id])
let mc4 = abs(@m.x1.xgm.xmc4.msky130_fd_pr__nfet_g5v0d10v5[id])
let mc1 = abs(@m.x1.xgm.xmc1.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran off_tran_idd max idd from=0 to=1u
meas tran end_max_idd max idd from=6u to=8u
meas tran end_min_idd min idd from=6u to=8u
meas tran end_max_mn max mn from=6u to=8u
meas tran end_min_mn min mn from=6u to=8u
meas tran end_max_mp max mp from=6u to=8u
meas tran end_min_mp min mp from=6u to=8u
meas tran end_max_mc5 max mc5 from=6u to=8u
meas tran end_min_mc5 min mc5 from=6u to=8u
meas tran end_max_mc10 max mc10 from=6u to=8u
meas tran end_min_mc10 min mc10 from=6u to=8u
meas tran end_max_mc4 max mc4 from=6u to=8u
meas tran end_min_mc4 min mc4 from=6u to=8u
meas tran end_max_mc1 max mc1 from=6u to=8u
meas tran end_min_mc1 min mc1 from=6u to=8u
meas tran end_max_out max out from=6u to=8u
meas tran end_min_out min out from=6u to=8u
print off_tran_idd >> results.txt
print end_max_idd end_min_idd end_max_mn end_min_mn end_max_mp end_min_mp >> results.txt
print end_max_mc5 end_min_mc5 end_max_mc10 end_min_mc10 end_max_mc4 end_min_mc4 >> results.txt
print end_max_mc1 end_min_mc1 end_max_out end_min_out >> results.txt
.endc
"}
