Hand-over band of the r2r_opamp input pairs
* handover_band.sh rewrites the .lib, .temp, vdd, itail and vwell lines for each corner.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=3.3
.param itail=20u
.param vdrain=0.4  ; pair drains held this far from the opposite rail
.csparam vdd={vdd}

* SUPPLIES
vvdd vdd 0 {vdd}
vcm cm 0 0
vdn dn 0 {vdd-vdrain}
vdp dp 0 {vdrain}
vwell nw sp 0  ; n-well on the PMOS tail, as in the sizing file

* TAIL MIRRORS
iref_n vdd bn {itail}
xmn_ref bn bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 mult=1
xmn_tail sn bn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 mult=1
iref_p bp 0 {itail}
xmp_ref bp bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 mult=1
xmp_tail sp bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1 mult=1

* NMOS PAIR, 8 UNITS OF 10/2 A SIDE
* m multiplies the device and its reported gm. The kit's mult only scales the mismatch term.
xmn1 dn cm sn 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 mult=8 m=8
xmn2 dn cm sn 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 mult=8 m=8

* PMOS PAIR, 12 UNITS OF 10/2 A SIDE
xmp1 dp cm sp nw sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 mult=12 m=12
xmp2 dp cm sp nw sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 mult=12 m=12

.control
set noaskquit
save @m.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
dc vcm 0 $&vdd 5m

* GM OF ONE SIDE
let gmn = @m.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmp = @m.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gmsum = gmn + gmp
let gmn_full = vecmax(gmn)
let gmp_full = vecmax(gmp)

* BAND EDGES AT 10, 50 AND 90 PERCENT
let level = gmn_full * 0.1
meas dc vn_tenth when gmn=$&level rise=1
let level = gmn_full * 0.5
meas dc vn_half when gmn=$&level rise=1
let level = gmn_full * 0.9
meas dc vn_most when gmn=$&level rise=1
let level = gmp_full * 0.9
meas dc vp_most when gmp=$&level fall=last
let level = gmp_full * 0.5
meas dc vp_half when gmp=$&level fall=last
let level = gmp_full * 0.1
meas dc vp_tenth when gmp=$&level fall=last

* RESULTS
let gmn_full_us = 1e6 * gmn_full
let gmp_full_us = 1e6 * gmp_full
let gmsum_min_us = 1e6 * vecmin(gmsum)
let gmsum_max_us = 1e6 * vecmax(gmsum)
let vp_half_gap = vdd - vp_half
let overlap = vp_half - vn_half
echo "vdd = $&vdd"
echo "gmn_full_us = $&gmn_full_us"
echo "gmp_full_us = $&gmp_full_us"
echo "vn_tenth = $&vn_tenth"
echo "vn_half = $&vn_half"
echo "vn_most = $&vn_most"
echo "vp_most = $&vp_most"
echo "vp_half = $&vp_half"
echo "vp_tenth = $&vp_tenth"
echo "vp_half_gap = $&vp_half_gap"
echo "overlap = $&overlap"
echo "gmsum_min_us = $&gmsum_min_us"
echo "gmsum_max_us = $&gmsum_max_us"
quit
.endc
.end
