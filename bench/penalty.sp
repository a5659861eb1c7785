Hardening penalty of the read path against a plain latch
.param cq=20f

* These blocks are included here because the read path's own configuration does not list them.
.include $ROOT/spice/bitcell.sp
.include $ROOT/spice/precharge.sp
.include $ROOT/spice/colmux.sp
.include $ROOT/spice/sa.sp
.include $ROOT/spice/refpath.sp

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* inverted control sources
vpre pre_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3.05n 0 3.15n {vdd} 5n {vdd} 5.1n 0 7.05n 0 7.15n {vdd} 9n {vdd} 9.1n 0)
vcs0 cs0_s 0 pwl(0 {vdd} 1.15n {vdd} 1.25n 0 2.6n 0 2.7n {vdd})
vcs1 cs1_s 0 pwl(0 {vdd} 5.15n {vdd} 5.25n 0 6.6n 0 6.7n {vdd})
vsae sae_s 0 pwl(0 {vdd} 2.9n {vdd} 3n 0 3.9n 0 4n {vdd} 6.9n {vdd} 7n 0 7.9n 0 8n {vdd})
voe oe_s 0 0

* control drivers
xdpre pre_n pre_s vdd vss sg13g2_inv_1
xdcs0 cs0 cs0_s vdd vss sg13g2_inv_1
xdcs1 cs1 cs1_s vdd vss sg13g2_inv_1
xdwl0 wl0 cs0_s vdd vss sg13g2_inv_1
xdwl1 wl1 cs1_s vdd vss sg13g2_inv_1
xdsae sae sae_s vdd vss sg13g2_inv_4
xdoe oe oe_s vdd vss sg13g2_inv_1
xcpre pre_n vss cparasitic c=15f
xccs0 cs0 vss cparasitic c=15f
xccs1 cs1 vss cparasitic c=15f
xcwl0 wl0 vss cparasitic c=10f
xcwl1 wl1 vss cparasitic c=10f
xcsae sae vss cparasitic c=15f
xcoe oe vss cparasitic c=15f

* two columns of 16 cells
xcell0_0 bl0 blb0 wl0 vdd vss bitcell
xcell0_1 bl0 blb0 vss vdd vss bitcell
xcell0_2 bl0 blb0 vss vdd vss bitcell
xcell0_3 bl0 blb0 vss vdd vss bitcell
xcell0_4 bl0 blb0 vss vdd vss bitcell
xcell0_5 bl0 blb0 vss vdd vss bitcell
xcell0_6 bl0 blb0 vss vdd vss bitcell
xcell0_7 bl0 blb0 vss vdd vss bitcell
xcell0_8 bl0 blb0 vss vdd vss bitcell
xcell0_9 bl0 blb0 vss vdd vss bitcell
xcell0_10 bl0 blb0 vss vdd vss bitcell
xcell0_11 bl0 blb0 vss vdd vss bitcell
xcell0_12 bl0 blb0 vss vdd vss bitcell
xcell0_13 bl0 blb0 vss vdd vss bitcell
xcell0_14 bl0 blb0 vss vdd vss bitcell
xcell0_15 bl0 blb0 vss vdd vss bitcell
xcell1_0 bl1 blb1 wl1 vdd vss bitcell
xcell1_1 bl1 blb1 vss vdd vss bitcell
xcell1_2 bl1 blb1 vss vdd vss bitcell
xcell1_3 bl1 blb1 vss vdd vss bitcell
xcell1_4 bl1 blb1 vss vdd vss bitcell
xcell1_5 bl1 blb1 vss vdd vss bitcell
xcell1_6 bl1 blb1 vss vdd vss bitcell
xcell1_7 bl1 blb1 vss vdd vss bitcell
xcell1_8 bl1 blb1 vss vdd vss bitcell
xcell1_9 bl1 blb1 vss vdd vss bitcell
xcell1_10 bl1 blb1 vss vdd vss bitcell
xcell1_11 bl1 blb1 vss vdd vss bitcell
xcell1_12 bl1 blb1 vss vdd vss bitcell
xcell1_13 bl1 blb1 vss vdd vss bitcell
xcell1_14 bl1 blb1 vss vdd vss bitcell
xcell1_15 bl1 blb1 vss vdd vss bitcell
xpre0 bl0 blb0 pre_n vdd precharge
xpre1 bl1 blb1 pre_n vdd precharge
xpre2 bl2 blb2 pre_n vdd precharge
xpre3 bl3 blb3 pre_n vdd precharge
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 cs1 vss vss pre_n dl dlb vdd vdd vss colmux
xcbl0 bl0 vss cparasitic c=10f
xcblb0 blb0 vss cparasitic c=10f
xcbl1 bl1 vss cparasitic c=10f
xcblb1 blb1 vss cparasitic c=10f
xcbl2 bl2 vss cparasitic c=10f
xcblb2 blb2 vss cparasitic c=10f
xcbl3 bl3 vss cparasitic c=10f
xcblb3 blb3 vss cparasitic c=10f
xcdl dl vss cparasitic c=5f
xcdlb dlb vss cparasitic c=5f

* paths under comparison
xread dl dlb sae oe q vdd vss readpath
xref dl dlb sae oe qref vdd vss refpath
xcq q vss cparasitic c={cq}
xcqref qref vss cparasitic c={cq}

* Each selected cell starts against 15 cells of the opposite value, and both paths hold a 0.
.ic v(xcell0_0.q)={vdd} v(xcell0_0.qb)=0 v(xcell1_0.q)=0 v(xcell1_0.qb)={vdd}
.ic v(xcell0_1.q)=0 v(xcell0_1.qb)={vdd} v(xcell1_1.q)={vdd} v(xcell1_1.qb)=0
.ic v(xcell0_2.q)=0 v(xcell0_2.qb)={vdd} v(xcell1_2.q)={vdd} v(xcell1_2.qb)=0
.ic v(xcell0_3.q)=0 v(xcell0_3.qb)={vdd} v(xcell1_3.q)={vdd} v(xcell1_3.qb)=0
.ic v(xcell0_4.q)=0 v(xcell0_4.qb)={vdd} v(xcell1_4.q)={vdd} v(xcell1_4.qb)=0
.ic v(xcell0_5.q)=0 v(xcell0_5.qb)={vdd} v(xcell1_5.q)={vdd} v(xcell1_5.qb)=0
.ic v(xcell0_6.q)=0 v(xcell0_6.qb)={vdd} v(xcell1_6.q)={vdd} v(xcell1_6.qb)=0
.ic v(xcell0_7.q)=0 v(xcell0_7.qb)={vdd} v(xcell1_7.q)={vdd} v(xcell1_7.qb)=0
.ic v(xcell0_8.q)=0 v(xcell0_8.qb)={vdd} v(xcell1_8.q)={vdd} v(xcell1_8.qb)=0
.ic v(xcell0_9.q)=0 v(xcell0_9.qb)={vdd} v(xcell1_9.q)={vdd} v(xcell1_9.qb)=0
.ic v(xcell0_10.q)=0 v(xcell0_10.qb)={vdd} v(xcell1_10.q)={vdd} v(xcell1_10.qb)=0
.ic v(xcell0_11.q)=0 v(xcell0_11.qb)={vdd} v(xcell1_11.q)={vdd} v(xcell1_11.qb)=0
.ic v(xcell0_12.q)=0 v(xcell0_12.qb)={vdd} v(xcell1_12.q)={vdd} v(xcell1_12.qb)=0
.ic v(xcell0_13.q)=0 v(xcell0_13.qb)={vdd} v(xcell1_13.q)={vdd} v(xcell1_13.qb)=0
.ic v(xcell0_14.q)=0 v(xcell0_14.qb)={vdd} v(xcell1_14.q)={vdd} v(xcell1_14.qb)=0
.ic v(xcell0_15.q)=0 v(xcell0_15.qb)={vdd} v(xcell1_15.q)={vdd} v(xcell1_15.qb)=0
.ic v(xread.n0)=0 v(xread.n1)={vdd} v(xread.n2)=0 v(xread.n3)={vdd}
.ic v(xread.c1a)={vdd} v(xread.c1b)={vdd} v(xread.c1ak)=0 v(xread.c1bk)=0 v(q)=0
.ic v(xref.l)={vdd} v(xref.lb)=0 v(qref)=0

.csparam half={vdd/2}

.save v(sae) v(q) v(qref) v(xread.n0) v(xread.n2) v(xread.c1a) v(xread.c1b) v(xref.l)

.control
tran 5p 9n

* q rises
meas tran sae_r when v(sae)=half rise=1
meas tran q_r when v(q)=half rise=1
meas tran qref_r when v(qref)=half rise=1
meas tran n0_r when v(xread.n0)=half rise=1
meas tran n2_r when v(xread.n2)=half rise=1
meas tran c1a_r when v(xread.c1a)=half fall=1
meas tran c1b_r when v(xread.c1b)=half fall=1
meas tran l_r when v(xref.l)=half fall=1

* q falls
meas tran sae_f when v(sae)=half rise=2
meas tran q_f when v(q)=half fall=1
meas tran qref_f when v(qref)=half fall=1
meas tran n0_f when v(xread.n0)=half fall=1
meas tran n2_f when v(xread.n2)=half fall=1
meas tran c1a_f when v(xread.c1a)=half rise=1
meas tran c1b_f when v(xread.c1b)=half rise=1
meas tran l_f when v(xref.l)=half rise=1

* stage delays
let dice_r = (n0_r + n2_r + abs(n0_r - n2_r))/2
let dice_f = (n0_f + n2_f + abs(n0_f - n2_f))/2
let c1_r = (c1a_r + c1b_r + abs(c1a_r - c1b_r))/2
let c1_f = (c1a_f + c1b_f + abs(c1a_f - c1b_f))/2
let penalty_rise_ps = (q_r - qref_r)*1e12
let penalty_fall_ps = (q_f - qref_f)*1e12
let penalty_ps = (penalty_rise_ps + penalty_fall_ps + abs(penalty_rise_ps - penalty_fall_ps))/2
let sae_q_rise_ps = (q_r - sae_r)*1e12
let sae_q_fall_ps = (q_f - sae_f)*1e12
let dice_vs_latch_rise_ps = (dice_r - l_r)*1e12
let dice_vs_latch_fall_ps = (dice_f - l_f)*1e12
let c1_rise_ps = (c1_r - dice_r)*1e12
let c1_fall_ps = (c1_f - dice_f)*1e12
let c2_vs_inv_rise_ps = ((q_r - c1_r) - (qref_r - l_r))*1e12
let c2_vs_inv_fall_ps = ((q_f - c1_f) - (qref_f - l_f))*1e12

echo "penalty_ps = $&penalty_ps"
echo "penalty_rise_ps = $&penalty_rise_ps"
echo "penalty_fall_ps = $&penalty_fall_ps"
echo "sae_q_rise_ps = $&sae_q_rise_ps"
echo "sae_q_fall_ps = $&sae_q_fall_ps"
echo "dice_vs_latch_rise_ps = $&dice_vs_latch_rise_ps"
echo "dice_vs_latch_fall_ps = $&dice_vs_latch_fall_ps"
echo "c1_rise_ps = $&c1_rise_ps"
echo "c1_fall_ps = $&c1_fall_ps"
echo "c2_vs_inv_rise_ps = $&c2_vs_inv_rise_ps"
echo "c2_vs_inv_fall_ps = $&c2_vs_inv_fall_ps"
.endc
.end
