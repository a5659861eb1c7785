Strike on the hardened read path
.param cq=20f qstrike=100f

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* control sources, inverted by their drivers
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

* column 0 reads a 1 and column 1 reads a 0, each against 15 cells of the opposite value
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
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 cs1 vss vss pre_n dl dlb vdd vss colmux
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

* read path under strike
xread dl dlb sae oe q vdd vss readpath
xcq q vss cparasitic c={cq}

* strike sources, idle until altered
is0_n0 xread.n0 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_n0 xread.n0 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_n1 xread.n1 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_n1 xread.n1 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_n2 xread.n2 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_n2 xread.n2 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_n3 xread.n3 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_n3 xread.n3 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_c1a xread.c1a 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_c1a xread.c1a 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_c1ap xread.c1ap 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_c1ap xread.c1ap 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_c1an xread.c1an 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_c1an xread.c1an 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_c1ak xread.c1ak 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_c1ak xread.c1ak 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_c1b xread.c1b 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_c1b xread.c1b 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_c1bp xread.c1bp 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_c1bp xread.c1bp 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_c1bn xread.c1bn 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_c1bn xread.c1bn 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_c1bk xread.c1bk 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_c1bk xread.c1bk 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_at xread.at 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_at xread.at 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_af xread.af 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_af xread.af 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_bt xread.bt 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_bt xread.bt 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_bf xread.bf 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_bf xread.bf 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_c2pe xread.xc2.pe 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_c2pe xread.xc2.pe 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_c2pa xread.xc2.pa 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_c2pa xread.xc2.pa 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_c2ne xread.xc2.ne 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_c2ne xread.xc2.ne 0 exp(0 0 8.1n 50p 8.1n 250p)
is0_c2na xread.xc2.na 0 exp(0 0 4.1n 50p 4.1n 250p)
is1_c2na xread.xc2.na 0 exp(0 0 8.1n 50p 8.1n 250p)

* the read path starts holding a 0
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
.csparam high={0.9*vdd}
.csparam supply={vdd}
.csparam ipeak={qstrike/200p}

.save v(sae) v(q) v(xread.n0) v(xread.n1) v(xread.n2) v(xread.n3) v(xread.c1a) v(xread.c1ap) v(xread.c1an) v(xread.c1ak) v(xread.c1b) v(xread.c1bp) v(xread.c1bn) v(xread.c1bk) v(xread.at) v(xread.af) v(xread.bt) v(xread.bf) v(xread.xc2.pe) v(xread.xc2.pa) v(xread.xc2.ne) v(xread.xc2.na)

.control
* reference read without a strike
tran 10p 9.5n
set reference = $curplot
meas tran sae_up when v(sae)=half rise=1
meas tran sae_down when v(sae)=half fall=1
let width = sae_down - sae_up
foreach n n0 n1 n2 n3 c1a c1ap c1an c1ak c1b c1bp c1bn c1bk at af bt bf
  meas tran d0_$n find v(xread.$n) at=4.1n
  meas tran d1_$n find v(xread.$n) at=8.1n
end
foreach n pe pa ne na
  meas tran d0_c2$n find v(xread.xc2.$n) at=4.1n
  meas tran d1_c2$n find v(xread.xc2.$n) at=8.1n
end

* at ff the outputs can pass 90% on the data-line swing before SAE, so each step starts at the later of its 90% point and SAE
meas tran sae_up2 when v(sae)=half rise=2
meas tran r90_at when v(xread.at)=high cross=last to=4.1n
meas tran r90_bt when v(xread.bt)=high cross=last to=4.1n
meas tran r90_af when v(xread.af)=high cross=last from=4.5n to=8.1n
meas tran r90_bf when v(xread.bf)=high cross=last from=4.5n to=8.1n
let t90_at = (r90_at + sae_up + abs(r90_at - sae_up))/2
let t90_bt = (r90_bt + sae_up + abs(r90_bt - sae_up))/2
let t90_af = (r90_af + sae_up2 + abs(r90_af - sae_up2))/2
let t90_bf = (r90_bf + sae_up2 + abs(r90_bf - sae_up2))/2
foreach n at af bt bf
  meas tran e0_$n find v(xread.$n) at=3.4n
  meas tran e1_$n find v(xread.$n) at=7.4n
end
let start0_at = t90_at
let start0_af = t90_at
let start0_bt = t90_bt
let start0_bf = t90_bt
let start1_at = t90_af
let start1_af = t90_af
let start1_bt = t90_bf
let start1_bf = t90_bf
let strikes = 0

* checks of the reference read
meas tran qmin0 min v(q) from=3.6n to=6.9n
meas tran qmax1 max v(q) from=7.6n to=9.5n
meas tran n0_0 find v(xread.n0) at=5n
meas tran n2_0 find v(xread.n2) at=5n
meas tran n1_0 find v(xread.n1) at=5n
meas tran n3_0 find v(xread.n3) at=5n
meas tran n0_1 find v(xread.n0) at=9n
meas tran n2_1 find v(xread.n2) at=9n
meas tran n1_1 find v(xread.n1) at=9n
meas tran n3_1 find v(xread.n3) at=9n
meas tran sr0 when v(sae)=half rise=1
meas tran sr1 when v(sae)=half rise=2
meas tran c10 when v(xread.n1)=half fall=1 from=3n
meas tran c30 when v(xread.n3)=half fall=1 from=3n
meas tran c11 when v(xread.n1)=half rise=1 from=7n
meas tran c31 when v(xread.n3)=half rise=1 from=7n
let wrong0 = (qmin0 lt half) | ((n0_0 lt half) & (n2_0 lt half)) | ((n1_0 gt half) & (n3_0 gt half))
let wrong1 = (qmax1 gt half) | ((n0_1 gt half) & (n2_1 gt half)) | ((n1_1 lt half) & (n3_1 lt half))
let late0 = (c10 + c30 + abs(c10 - c30))/2 - sr0
let late1 = (c11 + c31 + abs(c11 - c31))/2 - sr1
let commit = (late0 + late1 + abs(late0 - late1))/2
let dip = (supply - qmin0 + qmax1 + abs(supply - qmin0 - qmax1))/2
let upsets = wrong0 + wrong1
let worst_dip = dip
let worst_commit = commit

* hold strikes on every node
foreach n n0 n1 n2 n3 c1a c1ap c1an c1ak c1b c1bp c1bn c1bk at af bt bf
  setplot $reference
  let amp0 = (2*(d0_$n gt half) - 1)*ipeak
  let amp1 = (2*(d1_$n gt half) - 1)*ipeak
  alter is0_$n exp = [ 0 $&amp0 4.1n 50p 4.1n 250p ]
  alter is1_$n exp = [ 0 $&amp1 8.1n 50p 8.1n 250p ]
  tran 10p 9.5n
  set run = $curplot
  meas tran qmin0 min v(q) from=3.6n to=6.9n
  meas tran qmax1 max v(q) from=7.6n to=9.5n
  meas tran n0_0 find v(xread.n0) at=5n
  meas tran n2_0 find v(xread.n2) at=5n
  meas tran n1_0 find v(xread.n1) at=5n
  meas tran n3_0 find v(xread.n3) at=5n
  meas tran n0_1 find v(xread.n0) at=9n
  meas tran n2_1 find v(xread.n2) at=9n
  meas tran n1_1 find v(xread.n1) at=9n
  meas tran n3_1 find v(xread.n3) at=9n
  meas tran sr0 when v(sae)=half rise=1
  meas tran sr1 when v(sae)=half rise=2
  meas tran c10 when v(xread.n1)=half fall=1 from=3n
  meas tran c30 when v(xread.n3)=half fall=1 from=3n
  meas tran c11 when v(xread.n1)=half rise=1 from=7n
  meas tran c31 when v(xread.n3)=half rise=1 from=7n
  let wrong0 = (qmin0 lt half) | ((n0_0 lt half) & (n2_0 lt half)) | ((n1_0 gt half) & (n3_0 gt half))
  let wrong1 = (qmax1 gt half) | ((n0_1 gt half) & (n2_1 gt half)) | ((n1_1 lt half) & (n3_1 lt half))
  let late0 = (c10 + c30 + abs(c10 - c30))/2 - sr0
  let late1 = (c11 + c31 + abs(c11 - c31))/2 - sr1
  let commit = (late0 + late1 + abs(late0 - late1))/2
  set wrong0 = $&wrong0
  set wrong1 = $&wrong1
  echo "hold strike on $n, upsets $wrong0 $wrong1"
  let dip = (supply - qmin0 + qmax1 + abs(supply - qmin0 - qmax1))/2
  set commit = $&commit
  set dip = $&dip
  setplot $reference
  let upsets = upsets + $wrong0 + $wrong1
  let worst_dip = (worst_dip + $dip + abs(worst_dip - $dip))/2
  let worst_commit = (worst_commit + $commit + abs(worst_commit - $commit))/2
  let strikes = strikes + 2
  destroy $run
  alter is0_$n exp = [ 0 0 4.1n 50p 4.1n 250p ]
  alter is1_$n exp = [ 0 0 8.1n 50p 8.1n 250p ]
end
foreach n pe pa ne na
  setplot $reference
  let amp0 = (2*(d0_c2$n gt half) - 1)*ipeak
  let amp1 = (2*(d1_c2$n gt half) - 1)*ipeak
  alter is0_c2$n exp = [ 0 $&amp0 4.1n 50p 4.1n 250p ]
  alter is1_c2$n exp = [ 0 $&amp1 8.1n 50p 8.1n 250p ]
  tran 10p 9.5n
  set run = $curplot
  meas tran qmin0 min v(q) from=3.6n to=6.9n
  meas tran qmax1 max v(q) from=7.6n to=9.5n
  meas tran n0_0 find v(xread.n0) at=5n
  meas tran n2_0 find v(xread.n2) at=5n
  meas tran n1_0 find v(xread.n1) at=5n
  meas tran n3_0 find v(xread.n3) at=5n
  meas tran n0_1 find v(xread.n0) at=9n
  meas tran n2_1 find v(xread.n2) at=9n
  meas tran n1_1 find v(xread.n1) at=9n
  meas tran n3_1 find v(xread.n3) at=9n
  meas tran sr0 when v(sae)=half rise=1
  meas tran sr1 when v(sae)=half rise=2
  meas tran c10 when v(xread.n1)=half fall=1 from=3n
  meas tran c30 when v(xread.n3)=half fall=1 from=3n
  meas tran c11 when v(xread.n1)=half rise=1 from=7n
  meas tran c31 when v(xread.n3)=half rise=1 from=7n
  let wrong0 = (qmin0 lt half) | ((n0_0 lt half) & (n2_0 lt half)) | ((n1_0 gt half) & (n3_0 gt half))
  let wrong1 = (qmax1 gt half) | ((n0_1 gt half) & (n2_1 gt half)) | ((n1_1 lt half) & (n3_1 lt half))
  let late0 = (c10 + c30 + abs(c10 - c30))/2 - sr0
  let late1 = (c11 + c31 + abs(c11 - c31))/2 - sr1
  let commit = (late0 + late1 + abs(late0 - late1))/2
  set wrong0 = $&wrong0
  set wrong1 = $&wrong1
  echo "hold strike on $n, upsets $wrong0 $wrong1"
  let dip = (supply - qmin0 + qmax1 + abs(supply - qmin0 - qmax1))/2
  set commit = $&commit
  set dip = $&dip
  setplot $reference
  let upsets = upsets + $wrong0 + $wrong1
  let worst_dip = (worst_dip + $dip + abs(worst_dip - $dip))/2
  let worst_commit = (worst_commit + $commit + abs(worst_commit - $commit))/2
  let strikes = strikes + 2
  destroy $run
  alter is0_c2$n exp = [ 0 0 4.1n 50p 4.1n 250p ]
  alter is1_c2$n exp = [ 0 0 8.1n 50p 8.1n 250p ]
end

* sense-amplifier outputs after resolution
foreach n at af bt bf
  setplot $reference
  let start0 = start0_$n
  let start1 = start1_$n
  let offset = 0
  while offset < 7
    setplot $reference
    let td0 = start0 + offset*50p
    let td1 = start1 + offset*50p
    set step = $&offset
    let amp0 = (2*(e0_$n gt half) - 1)*ipeak
    let amp1 = (2*(e1_$n gt half) - 1)*ipeak
    alter is0_$n exp = [ 0 $&amp0 $&td0 50p $&td0 250p ]
    alter is1_$n exp = [ 0 $&amp1 $&td1 50p $&td1 250p ]
    tran 10p 9.5n
  set run = $curplot
  meas tran qmin0 min v(q) from=3.6n to=6.9n
  meas tran qmax1 max v(q) from=7.6n to=9.5n
  meas tran n0_0 find v(xread.n0) at=5n
  meas tran n2_0 find v(xread.n2) at=5n
  meas tran n1_0 find v(xread.n1) at=5n
  meas tran n3_0 find v(xread.n3) at=5n
  meas tran n0_1 find v(xread.n0) at=9n
  meas tran n2_1 find v(xread.n2) at=9n
  meas tran n1_1 find v(xread.n1) at=9n
  meas tran n3_1 find v(xread.n3) at=9n
  meas tran sr0 when v(sae)=half rise=1
  meas tran sr1 when v(sae)=half rise=2
  meas tran c10 when v(xread.n1)=half fall=1 from=3n
  meas tran c30 when v(xread.n3)=half fall=1 from=3n
  meas tran c11 when v(xread.n1)=half rise=1 from=7n
  meas tran c31 when v(xread.n3)=half rise=1 from=7n
  let wrong0 = (qmin0 lt half) | ((n0_0 lt half) & (n2_0 lt half)) | ((n1_0 gt half) & (n3_0 gt half))
  let wrong1 = (qmax1 gt half) | ((n0_1 gt half) & (n2_1 gt half)) | ((n1_1 lt half) & (n3_1 lt half))
  let late0 = (c10 + c30 + abs(c10 - c30))/2 - sr0
  let late1 = (c11 + c31 + abs(c11 - c31))/2 - sr1
  let commit = (late0 + late1 + abs(late0 - late1))/2
  set wrong0 = $&wrong0
  set wrong1 = $&wrong1
  echo "strike on $n at step $step, upsets $wrong0 $wrong1"
  let dip = (supply - qmin0 + qmax1 + abs(supply - qmin0 - qmax1))/2
  set commit = $&commit
  set dip = $&dip
  setplot $reference
  let upsets = upsets + $wrong0 + $wrong1
  let worst_dip = (worst_dip + $dip + abs(worst_dip - $dip))/2
  let worst_commit = (worst_commit + $commit + abs(worst_commit - $commit))/2
  let strikes = strikes + 2
  destroy $run
    let offset = offset + 1
  end
  alter is0_$n exp = [ 0 0 4.1n 50p 4.1n 250p ]
  alter is1_$n exp = [ 0 0 8.1n 50p 8.1n 250p ]
end

* clock stopped low after a read
setplot $reference
let stop_amp = -ipeak
alter @vpre[pwl] = [ 0 $&supply 1n $&supply 1.1n 0 3.05n 0 3.15n $&supply 5n $&supply 5.1n 0 7.05n 0 7.15n $&supply ]
alter @is1_at[exp] = [ 0 $&stop_amp 8.5n 50p 8.5n 250p ]
tran 10p 10.5n
  set run = $curplot
  meas tran qmin0 min v(q) from=3.6n to=6.9n
  meas tran qmax1 max v(q) from=7.6n to=10.5n
  meas tran n0_0 find v(xread.n0) at=5n
  meas tran n2_0 find v(xread.n2) at=5n
  meas tran n1_0 find v(xread.n1) at=5n
  meas tran n3_0 find v(xread.n3) at=5n
  meas tran n0_1 find v(xread.n0) at=10.4n
  meas tran n2_1 find v(xread.n2) at=10.4n
  meas tran n1_1 find v(xread.n1) at=10.4n
  meas tran n3_1 find v(xread.n3) at=10.4n
  meas tran sr0 when v(sae)=half rise=1
  meas tran sr1 when v(sae)=half rise=2
  meas tran c10 when v(xread.n1)=half fall=1 from=3n
  meas tran c30 when v(xread.n3)=half fall=1 from=3n
  meas tran c11 when v(xread.n1)=half rise=1 from=7n
  meas tran c31 when v(xread.n3)=half rise=1 from=7n
  let wrong0 = (qmin0 lt half) | ((n0_0 lt half) & (n2_0 lt half)) | ((n1_0 gt half) & (n3_0 gt half))
  let wrong1 = (qmax1 gt half) | ((n0_1 gt half) & (n2_1 gt half)) | ((n1_1 lt half) & (n3_1 lt half))
  let late0 = (c10 + c30 + abs(c10 - c30))/2 - sr0
  let late1 = (c11 + c31 + abs(c11 - c31))/2 - sr1
  let commit = (late0 + late1 + abs(late0 - late1))/2
  set wrong0 = $&wrong0
  set wrong1 = $&wrong1
  echo "strike with the clock stopped, upsets $wrong0 $wrong1"
  let dip = (supply - qmin0 + qmax1 + abs(supply - qmin0 - qmax1))/2
  set commit = $&commit
  set dip = $&dip
  setplot $reference
  let upsets = upsets + $wrong0 + $wrong1
  let worst_dip = (worst_dip + $dip + abs(worst_dip - $dip))/2
  let worst_commit = (worst_commit + $commit + abs(worst_commit - $commit))/2
  let strikes = strikes + 1
  destroy $run

let dice_commit_margin_ps = (width - worst_commit)*1e12
echo "upsets = $&upsets"
echo "strikes = $&strikes"
echo "dice_commit_margin_ps = $&dice_commit_margin_ps"
let q_disturbance_mv = worst_dip*1000
echo "q_disturbance_mv = $&q_disturbance_mv"
.endc
.end
