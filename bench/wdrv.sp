write driver through one column at the cell

* inverted sources into kit inverters
* At 10.7 ns wd toggles with we low and the precharge off, and the droop of the floating data lines is measured.
vwe we_src 0 pwl(0 {vdd} 2.1n {vdd} 2.2n 0 3.6n 0 3.7n {vdd} 6.1n {vdd} 6.2n 0 7.6n 0 7.7n {vdd})
vwd wd_src 0 pwl(0 {vdd} 5.6n {vdd} 5.7n 0 9.6n 0 9.7n {vdd} 10.6n {vdd} 10.7n 0)
vsel sel_src 0 pwl(0 {vdd} 2.1n {vdd} 2.2n 0 3.6n 0 3.7n {vdd} 6.1n {vdd} 6.2n 0 7.6n 0 7.7n {vdd})
vpre pre_src 0 pwl(0 {vdd} 2.0n {vdd} 2.1n 0 3.8n 0 3.9n {vdd} 6.0n {vdd} 6.1n 0 7.8n 0 7.9n {vdd} 10.0n {vdd} 10.1n 0 11.8n 0 11.9n {vdd})
vdd vdd 0 {vdd}
xiwe we we_src vdd 0 sg13g2_inv_1
xiwd wd wd_src vdd 0 sg13g2_inv_1
xics cs0 sel_src vdd 0 sg13g2_inv_1
xiwl wl sel_src vdd 0 sg13g2_inv_1
xipre pre_n pre_src vdd 0 sg13g2_inv_1

* selected cell among four columns
xcell bl0 blb0 wl vdd 0 bitcell
xpre0 bl0 blb0 pre_n vdd precharge
xpre1 bl1 blb1 pre_n vdd precharge
xpre2 bl2 blb2 pre_n vdd precharge
xpre3 bl3 blb3 pre_n vdd precharge
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 0 0 0 pre_n dl dlb vdd vdd 0 colmux
xdut wd we dl dlb vdd 0 wdrv

* wire loads
xwbl0 bl0 0 cparasitic c=10f
xwblb0 blb0 0 cparasitic c=10f
xwbl1 bl1 0 cparasitic c=10f
xwblb1 blb1 0 cparasitic c=10f
xwbl2 bl2 0 cparasitic c=10f
xwblb2 blb2 0 cparasitic c=10f
xwbl3 bl3 0 cparasitic c=10f
xwblb3 blb3 0 cparasitic c=10f
xwwl wl 0 cparasitic c=10f
xwdl dl 0 cparasitic c=5f
xwdlb dlb 0 cparasitic c=5f
xwwe we 0 cparasitic c=15f
xwwd wd 0 cparasitic c=15f

.ic v(xcell.q)={vdd} v(xcell.qb)=0
.save v(vdd) v(we) v(xcell.q) v(dl) v(dlb)
.tran 5p 12n

.control
run
let supply = v(vdd)[0]
let half = supply / 2
meas tran write0 trig v(we) val=$&half rise=1 targ v(xcell.q) val=$&half fall=1
meas tran write1 trig v(we) val=$&half rise=2 targ v(xcell.q) val=$&half rise=1
meas tran dl_start find v(dl) at=10.6n
meas tran dlb_start find v(dlb) at=10.6n
meas tran dl_low min v(dl) from=10.6n to=11.8n
meas tran dlb_low min v(dlb) from=10.6n to=11.8n
let write0_ps = write0 * 1e12
let write1_ps = write1 * 1e12
let droop = dl_start - dl_low
if dlb_start - dlb_low > droop
  let droop = dlb_start - dlb_low
end
let droop_mv = droop * 1e3
echo "write0_ps = $&write0_ps"
echo "write1_ps = $&write1_ps"
echo "dl_droop_mv = $&droop_mv"
.endc
.end
