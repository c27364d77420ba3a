v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop bench of r2r_opamp: the output held at mid-supply through a unity-gain level shift, a voltage probe between out and the shift, and the input common mode stepped with alter. Writes loop_op.raw and loop_ac.raw, one plot a step.
Typed out by xschem/cells.py.} 0 -700 0 0 0.3 0.3 {}
C {r2r_opamp.sym} 200 -300 0 0 {name=xdut}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l1 sig_type=std_logic lab=cm}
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
C {devices/vsource.sym} 1100 -300 0 0 {name=vcm value=\{vdd/2\}}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l11 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1400 -300 0 0 {name=vmid value=\{vdd/2\}}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l13 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/isource.sym} 1700 -300 0 0 {name=ibias value=5u}
C {devices/lab_pin.sym} 1700 -330 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 -270 0 0 {name=l16 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} 2000 -300 0 0 {name=vprobe value="dc 0 ac 1"}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=l17 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=l18 sig_type=std_logic lab=out}
C {devices/vcvs.sym} 2300 -300 0 0 {name=eshift value=1}
C {devices/lab_pin.sym} 2300 -330 0 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2300 -270 0 0 {name=l20 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 2260 -320 0 1 {name=l21 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2260 -280 0 1 {name=l22 sig_type=std_logic lab=mid}
C {devices/capa.sym} 2600 -300 0 0 {name=cload value=\{cload\}}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=l23 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=l24 sig_type=std_logic lab=0}
C {devices/code_shown.sym} 2900 -300 0 0 {name=control only_toplevel=true
value="* Common-mode steps in rising order: VDD/20 steps merged with 25 mV steps from 0.4 V to VDD - 0.6 V
.csparam vdd_v=\{vdd\}
.option gminsteps=0
.control
set filetype=ascii
set appendwrite
let coarse_k = 0
let fine_k = 0
let fine_end = floor((vdd_v - 1.0) / 0.025 + 0.5)
while (coarse_k le 20) or (fine_k le fine_end)
  setplot const
  let coarse_v = vdd_v * coarse_k / 20
  let fine_v = 0.4 + 0.025 * fine_k
  let take_coarse = 0
  let take_fine = 0
  if coarse_k gt 20
    let take_fine = 1
  else
    if fine_k gt fine_end
      let take_coarse = 1
    else
      if abs(coarse_v - fine_v) lt 1e-6
        let take_coarse = 1
        let take_fine = 1
      else
        if coarse_v lt fine_v
          let take_coarse = 1
        else
          let take_fine = 1
        end
      end
    end
  end
  if take_coarse
    let step_v = coarse_v
  else
    let step_v = fine_v
  end
  let coarse_k = coarse_k + take_coarse
  let fine_k = fine_k + take_fine
  * Each step starts afresh. Where source stepping fails, ngspice keeps a point whose vdd and
  * vss currents part by several percent, and dynamic gmin stepping is tried once (R13)
  reset
  alter vcm dc = $&step_v
  op
  if abs(vvdd#branch + vvss#branch) gt 0.005 * abs(vvdd#branch)
    option gminsteps=1
    op
    option gminsteps=0
  end
  write loop_op.raw
  ac dec 10 0.1 1e9
  write loop_ac.raw v(out) v(fb)
  destroy all
end
.endc"}
