v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mismatch bench of r2r_opamp. With eshift at gain 1 the output is held at mid-supply and vstep sets the input common mode; at gain 0 the block is a unity buffer driven through 1 kOhm by the step of vstep from \{vfrom\} to \{vto\} at \{tstep\}. ibias = \{ibias\} from an ideal source out of vdd, \{cload\} on out. The runner (tetra_sizer/mcbench.py) sets the corner, supply and gain with option and alter.
Typed out by xschem/cells.py.} 0 -700 0 0 0.3 0.3 {}
C {r2r_opamp.sym} 200 -300 0 0 {name=x1}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=out}
C {devices/vsource.sym} 500 -300 0 0 {name=vvdd value=\{vdd\}}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} 800 -300 0 0 {name=vvss value=0}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1100 -300 0 0 {name=vstep value="dc \{vfrom\} pwl(0 \{vfrom\} \{tstep\} \{vfrom\} \{tstep+trise\} \{vto\})"}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l11 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/res.sym} 1400 -300 0 0 {name=rin value=1k}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l13 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/vsource.sym} 1700 -300 0 0 {name=vmid value=\{vdd/2\}}
C {devices/lab_pin.sym} 1700 -330 0 0 {name=l15 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1700 -270 0 0 {name=l16 sig_type=std_logic lab=0}
C {devices/isource.sym} 2000 -300 0 0 {name=ibias value=\{ibias\}}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/vcvs.sym} 2300 -300 0 0 {name=eshift value=1}
C {devices/lab_pin.sym} 2300 -330 0 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2300 -270 0 0 {name=l20 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2260 -320 0 1 {name=l21 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2260 -280 0 1 {name=l22 sig_type=std_logic lab=mid}
C {devices/capa.sym} 2600 -300 0 0 {name=cload value=\{cload\}}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=l23 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=l24 sig_type=std_logic lab=0}
