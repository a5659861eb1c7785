Read stages of one bit for the macro model

* The default develop is the least word-line-to-SAE time of the macro, at ss with a 1.6 ns high phase.
.param cq=20f develop=0.85n width=1.1n
.param period=4.4n
.param ts={1.2n + develop}

* supplies by block
vdd vdd 0 {vdd}
vcol vdd_col 0 {vdd}
vread vdd_read 0 {vdd}
vwrite vdd_write 0 {vdd}
vss vss 0 0

* two reads and a write
vpre pre_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {ts+0.3n} 0 {ts+0.4n} {vdd}
+ {period+1n} {vdd} {period+1.1n} 0 {period+ts+0.3n} 0 {period+ts+0.4n} {vdd}
+ {2*period+1n} {vdd} {2*period+1.1n} 0 {2*period+ts+0.3n} 0 {2*period+ts+0.4n} {vdd})
vcs0 cs0_s 0 pwl(0 {vdd} 1.1n {vdd} 1.2n 0 {ts} 0 {ts+0.1n} {vdd}
+ {2*period+1.1n} {vdd} {2*period+1.2n} 0 {2*period+ts} 0 {2*period+ts+0.1n} {vdd})
vcs1 cs1_s 0 pwl(0 {vdd} {period+1.1n} {vdd} {period+1.2n} 0 {period+ts} 0 {period+ts+0.1n} {vdd})
vwl0 wl0_s 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0 {ts} 0 {ts+0.1n} {vdd}
+ {2*period+1.2n} {vdd} {2*period+1.3n} 0 {2*period+ts} 0 {2*period+ts+0.1n} {vdd})
vwl1 wl1_s 0 pwl(0 {vdd} {period+1.2n} {vdd} {period+1.3n} 0 {period+ts} 0 {period+ts+0.1n} {vdd})
vsae sae_s 0 pwl(0 {vdd} {ts} {vdd} {ts+0.1n} 0 {ts+width} 0 {ts+width+0.1n} {vdd}
+ {period+ts} {vdd} {period+ts+0.1n} 0 {period+ts+width} 0 {period+ts+width+0.1n} {vdd})
vwe we_s 0 pwl(0 {vdd} {2*period+1.1n} {vdd} {2*period+1.2n} 0 {2*period+ts} 0 {2*period+ts+0.1n} {vdd})
vwd wd_s 0 {vdd}
voe oe_s 0 0

* kit inverters and line loads
xdpre pre_n pre_s vdd vss sg13g2_inv_1
xdcs0 cs0 cs0_s vdd vss sg13g2_inv_1
xdcs1 cs1 cs1_s vdd vss sg13g2_inv_1
xdwl0 wl0 wl0_s vdd vss sg13g2_inv_1
xdwl1 wl1 wl1_s vdd vss sg13g2_inv_1
xdsae sae sae_s vdd vss sg13g2_inv_4
xdwe we we_s vdd vss sg13g2_inv_1
xdwd wd wd_s vdd vss sg13g2_inv_1
xdoe oe oe_s vdd vss sg13g2_inv_1
xcpre pre_n vss cparasitic c=15f
xccs0 cs0 vss cparasitic c=15f
xccs1 cs1 vss cparasitic c=15f
xcwl0 wl0 vss cparasitic c=10f
xcwl1 wl1 vss cparasitic c=10f
xcsae sae vss cparasitic c=15f
xcwe we vss cparasitic c=15f
xcoe oe vss cparasitic c=15f

* two columns of 16 cells
xcell0_0 bl0 blb0 wl0 vdd_col vss bitcell
xcell0_1 bl0 blb0 vss vdd_col vss bitcell
xcell0_2 bl0 blb0 vss vdd_col vss bitcell
xcell0_3 bl0 blb0 vss vdd_col vss bitcell
xcell0_4 bl0 blb0 vss vdd_col vss bitcell
xcell0_5 bl0 blb0 vss vdd_col vss bitcell
xcell0_6 bl0 blb0 vss vdd_col vss bitcell
xcell0_7 bl0 blb0 vss vdd_col vss bitcell
xcell0_8 bl0 blb0 vss vdd_col vss bitcell
xcell0_9 bl0 blb0 vss vdd_col vss bitcell
xcell0_10 bl0 blb0 vss vdd_col vss bitcell
xcell0_11 bl0 blb0 vss vdd_col vss bitcell
xcell0_12 bl0 blb0 vss vdd_col vss bitcell
xcell0_13 bl0 blb0 vss vdd_col vss bitcell
xcell0_14 bl0 blb0 vss vdd_col vss bitcell
xcell0_15 bl0 blb0 vss vdd_col vss bitcell
xcell1_0 bl1 blb1 wl1 vdd_col vss bitcell
xcell1_1 bl1 blb1 vss vdd_col vss bitcell
xcell1_2 bl1 blb1 vss vdd_col vss bitcell
xcell1_3 bl1 blb1 vss vdd_col vss bitcell
xcell1_4 bl1 blb1 vss vdd_col vss bitcell
xcell1_5 bl1 blb1 vss vdd_col vss bitcell
xcell1_6 bl1 blb1 vss vdd_col vss bitcell
xcell1_7 bl1 blb1 vss vdd_col vss bitcell
xcell1_8 bl1 blb1 vss vdd_col vss bitcell
xcell1_9 bl1 blb1 vss vdd_col vss bitcell
xcell1_10 bl1 blb1 vss vdd_col vss bitcell
xcell1_11 bl1 blb1 vss vdd_col vss bitcell
xcell1_12 bl1 blb1 vss vdd_col vss bitcell
xcell1_13 bl1 blb1 vss vdd_col vss bitcell
xcell1_14 bl1 blb1 vss vdd_col vss bitcell
xcell1_15 bl1 blb1 vss vdd_col vss bitcell
xpre0 bl0 blb0 pre_n vdd_col precharge
xpre1 bl1 blb1 pre_n vdd_col precharge
xpre2 bl2 blb2 pre_n vdd_col precharge
xpre3 bl3 blb3 pre_n vdd_col precharge
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 cs1 vss vss pre_n dl dlb vdd_col vdd_col vss colmux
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

* write driver and read path
xwrite wd we dl dlb vdd_write vss wdrv
xread dl dlb sae oe q vdd_read vss readpath
xcq q vss cparasitic c={cq}

* data-line differential probe
bdiff diff 0 v=abs(v(dl) - v(dlb))

* Each selected cell starts against 15 cells of the opposite value, and the read path holds a 0.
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

.csparam half={vdd/2}
.csparam margin=0.15
.csparam supply={vdd}
.csparam load={cq}
.csparam period={period}

.save v(wl0) v(wl1) v(sae) v(diff) v(q) v(xread.at) v(xread.af) v(xread.bt) v(xread.bf)
+ v(xread.n0) v(xread.n2) v(xread.c1a) v(xread.c1b) v(xcell0_0.q) i(vcol) i(vread) i(vwrite)

.control
let stop = 3*period
let first = 0.5n
let second = period + 0.5n
let third = 2*period + 0.5n
tran 5p $&stop

* read of a 1
meas tran wl_r when v(wl0)=half rise=1
meas tran bl_r when v(diff)=margin rise=1 td=$&wl_r
meas tran sae_r when v(sae)=half rise=1
meas tran at_r when v(xread.at)=half rise=1
meas tran bt_r when v(xread.bt)=half rise=1
meas tran n0_r when v(xread.n0)=half rise=1
meas tran n2_r when v(xread.n2)=half rise=1
meas tran c1a_r when v(xread.c1a)=half fall=1
meas tran c1b_r when v(xread.c1b)=half fall=1
meas tran q_r when v(q)=half rise=1

* read of a 0
meas tran wl_f when v(wl1)=half rise=1
meas tran bl_f when v(diff)=margin rise=1 td=$&wl_f
meas tran sae_f when v(sae)=half rise=2
meas tran af_f when v(xread.af)=half rise=1
meas tran bf_f when v(xread.bf)=half rise=1
meas tran n0_f when v(xread.n0)=half fall=1
meas tran n2_f when v(xread.n2)=half fall=1
meas tran c1a_f when v(xread.c1a)=half rise=1
meas tran c1b_f when v(xread.c1b)=half rise=1
meas tran q_f when v(q)=half fall=1

* differential at each SAE rise
meas tran diff_r find v(diff) at=$&sae_r
meas tran diff_f find v(diff) at=$&sae_f

* write of a 0
meas tran wl_w when v(wl0)=half rise=2
meas tran cell_w when v(xcell0_0.q)=half fall=1

* energy per supply and cycle
meas tran col_1 integ i(vcol) from=$&first to=$&second
meas tran col_2 integ i(vcol) from=$&second to=$&third
meas tran read_1 integ i(vread) from=$&first to=$&second
meas tran read_2 integ i(vread) from=$&second to=$&third
meas tran col_w integ i(vcol) from=$&third to=$&stop
meas tran write_w integ i(vwrite) from=$&third to=$&stop

* stage delays
let sa_r = max(at_r, bt_r) - sae_r
let sa_f = max(af_f, bf_f) - sae_f
let dice_r = max(n0_r - at_r, n2_r - bt_r)
let dice_f = max(n0_f - af_f, n2_f - bf_f)
let c1_r = max(c1a_r - n0_r, c1b_r - n2_r)
let c1_f = max(c1a_f - n0_f, c1b_f - n2_f)
let c2_r = q_r - max(c1a_r, c1b_r)
let c2_f = q_f - max(c1a_f, c1b_f)
let t_bl_ns = 1e9*max(bl_r - wl_r, bl_f - wl_f)
let t_sa_ns = 1e9*max(sa_r, sa_f)
let t_dice_ns = 1e9*max(dice_r, dice_f)
let t_c1_ns = 1e9*max(c1_r, c1_f)
let t_c2_ns = 1e9*max(c2_r, c2_f)
let t_write_ns = 1e9*(cell_w - wl_w)
let sae_q_ns = 1e9*max(q_r - sae_r, q_f - sae_f)
let sense_diff_mv = 1e3*min(diff_r, diff_f)
let develop_ns = 1e9*min(sae_r - wl_r, sae_f - wl_f)

* energies in pJ
* Q rises in one of the two reads and takes cq vdd^2 from the read path's supply, and e_sense_pj leaves out half of that.
let e_q_pj = 1e12*load*supply*supply
let e_column_pj = -0.5e12*supply*(col_1 + col_2)
let e_sense_pj = -0.5e12*supply*(read_1 + read_2) - 0.5*e_q_pj
let e_write_pj = -1e12*supply*(col_w + write_w)

echo "t_bl_ns = $&t_bl_ns"
echo "t_sa_ns = $&t_sa_ns"
echo "t_dice_ns = $&t_dice_ns"
echo "t_c1_ns = $&t_c1_ns"
echo "t_c2_ns = $&t_c2_ns"
echo "t_write_ns = $&t_write_ns"
echo "sae_q_ns = $&sae_q_ns"
echo "sense_diff_mv = $&sense_diff_mv"
echo "develop_ns = $&develop_ns"
echo "e_column_pj = $&e_column_pj"
echo "e_sense_pj = $&e_sense_pj"
echo "e_write_pj = $&e_write_pj"
echo "e_q_pj = $&e_q_pj"
.endc
.end
