v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {r2r_opamp: rail-to-rail input pairs with square-root constant-gm control, a low-voltage cascode summing circuit, a Monticelli floating class-AB output stage and RC Miller compensation to both output gates. Sized from design/r2r_opamp/sizing.toml.
Typed out by xschem/cells.py.} 0 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -510 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} 40 -480 0 0 {name=p5 lab=ibias}
C {devices/opin.sym} 40 -450 0 0 {name=p6 lab=out}
C {r2r_pair_n.sym} 400 -400 0 0 {name=xpn}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l3 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l4 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 380 -320 0 1 {name=l5 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l6 sig_type=std_logic lab=vss}
C {r2r_pair_p.sym} 800 -400 0 0 {name=xpp}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l8 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l9 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 880 -380 0 0 {name=l10 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 780 -480 0 1 {name=l11 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l12 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 800 -320 0 0 {name=l13 sig_type=std_logic lab=vss}
C {r2r_bias.sym} 1200 -400 0 0 {name=xbias}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -360 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l17 sig_type=std_logic lab=pb_source}
C {devices/lab_pin.sym} 1280 -380 0 0 {name=l18 sig_type=std_logic lab=pb_tail}
C {devices/lab_pin.sym} 1280 -360 0 0 {name=l19 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1280 -340 0 0 {name=l20 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1280 -320 0 0 {name=l21 sig_type=std_logic lab=nsource}
C {r2r_constant_gm.sym} 400 -100 0 0 {name=xgm}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l23 sig_type=std_logic lab=pb_tail}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l26 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l27 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l28 sig_type=std_logic lab=copy}
C {r2r_summing.sym} 800 -100 0 0 {name=xsum}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l29 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l30 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l31 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l32 sig_type=std_logic lab=copy}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 20 0 1 {name=l35 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 720 40 0 1 {name=l36 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 720 60 0 1 {name=l37 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 720 80 0 1 {name=l38 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l39 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l40 sig_type=std_logic lab=gn}
C {r2r_class_ab.sym} 1200 -100 0 0 {name=xab}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l41 sig_type=std_logic lab=pb_source}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l42 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -40 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l45 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l46 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l47 sig_type=std_logic lab=out}
C {r2r_compensation.sym} 400 200 0 0 {name=xcomp}
C {devices/lab_pin.sym} 320 200 0 1 {name=l48 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 220 0 1 {name=l49 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 240 0 1 {name=l50 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 320 260 0 1 {name=l51 sig_type=std_logic lab=vss}
