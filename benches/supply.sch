v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply bench of r2r_opamp: unity-gain buffer, inp at VDD/2, inn tied to out, \{cload\} on out and no resistive load. ibias = 5uA from an ideal source out of vdd, so i(vvdd) holds the bias reference. Prints iq_ua and vout_v.
Typed out by xschem/cells.py.} 0 -700 0 0 0.3 0.3 {}
C {r2r_opamp.sym} 200 -300 0 0 {name=xdut}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l5 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=out}
C {devices/vsource.sym} 500 -300 0 0 {name=vvdd value=\{vdd\}}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} 800 -300 0 0 {name=vinp value=\{vdd/2\}}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/isource.sym} 1100 -300 0 0 {name=ibias value=5u}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {devices/capa.sym} 1400 -300 0 0 {name=cload value=\{cload\}}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 1700 -300 0 0 {name=control only_toplevel=true
value=".option gminsteps=0
.control
op
let iq_ua = -i(vvdd) * 1e6
let vout_v = v(out)
print iq_ua
print vout_v
.endc"}
