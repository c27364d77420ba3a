Cost of AC steps on the r2r_opamp input pairs
* ac_step_time.sh rewrites the .lib, .temp and .param lines of each run.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=3.3
.param itail=20u
.param first_step=0
.param step_count=21
.param grid_size=21
.param points=10  ; per decade
.csparam vdd={vdd}
.csparam first_step={first_step}
.csparam step_count={step_count}
.csparam grid_size={grid_size}
.csparam points={points}

* SUPPLIES AND INPUTS
vvdd vdd 0 {vdd}
vcm cm 0 0
vip inp cm dc 0 ac 0.5
vin inn cm dc 0 ac -0.5

* TAIL MIRRORS
iref_n vdd bn {itail}
xmn_ref bn bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 mult=1
xmn_tail sn bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 mult=1
iref_p bp 0 {itail}
xmp_ref bp bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 mult=1
xmp_tail sp bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 mult=1

* NMOS PAIR
xmn1 dn1 inp sn 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 mult=8 m=8
xmn2 dn2 inn sn 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 mult=8 m=8
rn1 vdd dn1 40k
rn2 vdd dn2 40k

* PMOS PAIR
xmp1 dp1 inp sp sp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 mult=12 m=12
xmp2 dp2 inn sp sp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 mult=12 m=12
rp1 dp1 0 40k
rp2 dp2 0 40k

* SUMMING NODE
gn 0 out dn2 dn1 10u
gp 0 out dp1 dp2 10u
rout out 0 10meg
cout out 0 10p

.control
set noaskquit
let k = 0
while k < step_count
  let cm_value = (first_step + k) * vdd / (grid_size - 1)
  alter vcm dc = $&cm_value
  ac dec $&points 1 1g
  meas ac gain_db find vdb(out) at=10
  meas ac phase_10meg find vp(out) at=10meg
  destroy all
  let k = k + 1
end
echo "steps_done = $&k"
quit
.endc
.end
