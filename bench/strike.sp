Strike on the hardened read path
.param cq=20f qstrike=100f only=0

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock, 2.0 ns high in a 4.4 ns period, and the read gate it samples
* CLK starts high for 0.2 ns, so the clock gate powers up transparent and takes its gate low.
vclk clk_s 0 pwl(0 0 0.15n 0 0.25n {vdd} 0.95n {vdd} 1.05n 0 2.95n 0 3.05n {vdd} 5.35n {vdd} 5.45n 0 7.35n 0 7.45n {vdd})
vread read_s 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
xdclk clk clk_s vdd vss sg13g2_inv_1
xdread read read_s vdd vss sg13g2_inv_1

* sense enable through the sequencer cells that ctrl maps it to
xclkn clk_n clk vdd vss sg13g2_inv_1
xsaegate sae_level clk_n read vdd vss sg13g2_lgcp_1
xsaeand sae_i vdd sae_level vdd vss sg13g2_and2_1

* precharge and word-line strobes one clock-gate delay after the edges, cell 0 read first
vpre pre_s 0 pwl(0 {vdd} 1.1n {vdd} 1.2n 0 3.1n 0 3.2n {vdd} 5.5n {vdd} 5.6n 0 7.5n 0 7.6n {vdd})
vcs cs_s 0 pwl(0 {vdd} 1.1n {vdd} 1.2n 0 3.1n 0 3.2n {vdd} 5.5n {vdd} 5.6n 0 7.5n 0 7.6n {vdd})
vwl0 wl0_s 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0 3.15n 0 3.25n {vdd})
vwl1 wl1_s 0 pwl(0 {vdd} 5.6n {vdd} 5.7n 0 7.55n 0 7.65n {vdd})
xdpre pre_n_i pre_s vdd vss sg13g2_inv_1
xdcs cs_i0 cs_s vdd vss sg13g2_inv_1
xdwl0 wl0 wl0_s vdd vss sg13g2_inv_4
xdwl1 wl1 wl1_s vdd vss sg13g2_inv_4
xcwl0 wl0 vss cparasitic c=10f
xcwl1 wl1 vss cparasitic c=10f

* control line drivers, with the other three bits as wire load
xctl pre_n_i vss cs_i0 vss vss vss vss sae_i vdd vss vss vss vss pre_n wlen cs0 cs1 cs2 cs3 we sae oe wd0 wd1 wd2 wd3 vdd vss ctlbuf
xcpre pre_n vss cparasitic c=60f
xccs0 cs0 vss cparasitic c=50f
xcsae sae vss cparasitic c=60f
xcoe oe vss cparasitic c=40f

* one column: cell 0 holds a 1 and is read first, cell 1 holds a 0, the others hold 0
xcell0 bl blb wl0 vdd vss bitcell
xcell1 bl blb wl1 vdd vss bitcell
xcell2 bl blb vss vdd vss bitcell
xcell3 bl blb vss vdd vss bitcell
xcell4 bl blb vss vdd vss bitcell
xcell5 bl blb vss vdd vss bitcell
xcell6 bl blb vss vdd vss bitcell
xcell7 bl blb vss vdd vss bitcell
xcell8 bl blb vss vdd vss bitcell
xcell9 bl blb vss vdd vss bitcell
xcell10 bl blb vss vdd vss bitcell
xcell11 bl blb vss vdd vss bitcell
xcell12 bl blb vss vdd vss bitcell
xcell13 bl blb vss vdd vss bitcell
xcell14 bl blb vss vdd vss bitcell
xcell15 bl blb vss vdd vss bitcell
xpre0 bl blb pre_n vdd precharge
xpre1 bl1 blb1 pre_n vdd precharge
xpre2 bl2 blb2 pre_n vdd precharge
xpre3 bl3 blb3 pre_n vdd precharge
xmux bl bl1 bl2 bl3 blb blb1 blb2 blb3 cs0 vss vss vss pre_n dl dlb vdd vss colmux
xcbl bl vss cparasitic c=10f
xcblb blb vss cparasitic c=10f
xcdl dl vss cparasitic c=5f
xcdlb dlb vss cparasitic c=5f

* read path under strike
xread dl dlb sae oe q vdd vss readpath
xcq q vss cparasitic c={cq}

* strike sources, idle until altered, numbered in the order of the node list below
* Inner nodes take the names of the extracted read path (x1/n becomes x1_n), which every row simulates.
is0_1 xread.n0 0 exp(0 0 1n 50p 1n 250p)
is1_1 xread.n0 0 exp(0 0 5n 50p 5n 250p)
is0_2 xread.n1 0 exp(0 0 1n 50p 1n 250p)
is1_2 xread.n1 0 exp(0 0 5n 50p 5n 250p)
is0_3 xread.n2 0 exp(0 0 1n 50p 1n 250p)
is1_3 xread.n2 0 exp(0 0 5n 50p 5n 250p)
is0_4 xread.n3 0 exp(0 0 1n 50p 1n 250p)
is1_4 xread.n3 0 exp(0 0 5n 50p 5n 250p)
is0_5 xread.xdice_atb 0 exp(0 0 1n 50p 1n 250p)
is1_5 xread.xdice_atb 0 exp(0 0 5n 50p 5n 250p)
is0_6 xread.xdice_btb 0 exp(0 0 1n 50p 1n 250p)
is1_6 xread.xdice_btb 0 exp(0 0 5n 50p 5n 250p)
is0_7 xread.at 0 exp(0 0 1n 50p 1n 250p)
is1_7 xread.at 0 exp(0 0 5n 50p 5n 250p)
is0_8 xread.af 0 exp(0 0 1n 50p 1n 250p)
is1_8 xread.af 0 exp(0 0 5n 50p 5n 250p)
is0_9 xread.bt 0 exp(0 0 1n 50p 1n 250p)
is1_9 xread.bt 0 exp(0 0 5n 50p 5n 250p)
is0_10 xread.bf 0 exp(0 0 1n 50p 1n 250p)
is1_10 xread.bf 0 exp(0 0 5n 50p 5n 250p)
is0_11 xread.c1a 0 exp(0 0 1n 50p 1n 250p)
is1_11 xread.c1a 0 exp(0 0 5n 50p 5n 250p)
is0_12 xread.c1ak 0 exp(0 0 1n 50p 1n 250p)
is1_12 xread.c1ak 0 exp(0 0 5n 50p 5n 250p)
is0_13 xread.c1b 0 exp(0 0 1n 50p 1n 250p)
is1_13 xread.c1b 0 exp(0 0 5n 50p 5n 250p)
is0_14 xread.c1bk 0 exp(0 0 1n 50p 1n 250p)
is1_14 xread.c1bk 0 exp(0 0 5n 50p 5n 250p)
is0_15 xread.oeba 0 exp(0 0 1n 50p 1n 250p)
is1_15 xread.oeba 0 exp(0 0 5n 50p 5n 250p)
is0_16 xread.oebb 0 exp(0 0 1n 50p 1n 250p)
is1_16 xread.oebb 0 exp(0 0 5n 50p 5n 250p)
is0_17 xread.oebq 0 exp(0 0 1n 50p 1n 250p)
is1_17 xread.oebq 0 exp(0 0 5n 50p 5n 250p)
is0_18 xread.xc1a_pe 0 exp(0 0 1n 50p 1n 250p)
is1_18 xread.xc1a_pe 0 exp(0 0 5n 50p 5n 250p)
is0_19 xread.xc1a_pa 0 exp(0 0 1n 50p 1n 250p)
is1_19 xread.xc1a_pa 0 exp(0 0 5n 50p 5n 250p)
is0_20 xread.xc1a_ne 0 exp(0 0 1n 50p 1n 250p)
is1_20 xread.xc1a_ne 0 exp(0 0 5n 50p 5n 250p)
is0_21 xread.xc1a_na 0 exp(0 0 1n 50p 1n 250p)
is1_21 xread.xc1a_na 0 exp(0 0 5n 50p 5n 250p)
is0_22 xread.xc1b_pe 0 exp(0 0 1n 50p 1n 250p)
is1_22 xread.xc1b_pe 0 exp(0 0 5n 50p 5n 250p)
is0_23 xread.xc1b_pa 0 exp(0 0 1n 50p 1n 250p)
is1_23 xread.xc1b_pa 0 exp(0 0 5n 50p 5n 250p)
is0_24 xread.xc1b_ne 0 exp(0 0 1n 50p 1n 250p)
is1_24 xread.xc1b_ne 0 exp(0 0 5n 50p 5n 250p)
is0_25 xread.xc1b_na 0 exp(0 0 1n 50p 1n 250p)
is1_25 xread.xc1b_na 0 exp(0 0 5n 50p 5n 250p)
is0_26 xread.xc2_pe 0 exp(0 0 1n 50p 1n 250p)
is1_26 xread.xc2_pe 0 exp(0 0 5n 50p 5n 250p)
is0_27 xread.xc2_pa 0 exp(0 0 1n 50p 1n 250p)
is1_27 xread.xc2_pa 0 exp(0 0 5n 50p 5n 250p)
is0_28 xread.xc2_ne 0 exp(0 0 1n 50p 1n 250p)
is1_28 xread.xc2_ne 0 exp(0 0 5n 50p 5n 250p)
is0_29 xread.xc2_na 0 exp(0 0 1n 50p 1n 250p)
is1_29 xread.xc2_na 0 exp(0 0 5n 50p 5n 250p)
is0_30 xread.xkq_pe 0 exp(0 0 1n 50p 1n 250p)
is1_30 xread.xkq_pe 0 exp(0 0 5n 50p 5n 250p)
is0_31 xread.xkq_pa 0 exp(0 0 1n 50p 1n 250p)
is1_31 xread.xkq_pa 0 exp(0 0 5n 50p 5n 250p)
is0_32 xread.xkq_ne 0 exp(0 0 1n 50p 1n 250p)
is1_32 xread.xkq_ne 0 exp(0 0 5n 50p 5n 250p)
is0_33 xread.xkq_na 0 exp(0 0 1n 50p 1n 250p)
is1_33 xread.xkq_na 0 exp(0 0 5n 50p 5n 250p)

* the read path starts holding a 0
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}
.ic v(xread.n0)=0 v(xread.n1)={vdd} v(xread.n2)=0 v(xread.n3)={vdd}
.ic v(xread.c1a)={vdd} v(xread.c1b)={vdd} v(xread.c1ak)=0 v(xread.c1bk)=0 v(q)=0

.csparam half={vdd/2}
.csparam high={0.9*vdd}
.csparam low={0.1*vdd}
.csparam supply={vdd}
.csparam only={only}
.csparam ipeak={qstrike/200p}

.save v(clk) v(sae) v(q) v(xread.n0) v(xread.n1) v(xread.n2) v(xread.n3) v(xread.xdice_atb) v(xread.xdice_btb) v(xread.at) v(xread.af) v(xread.bt) v(xread.bf) v(xread.c1a) v(xread.c1ak) v(xread.c1b) v(xread.c1bk) v(xread.oeba) v(xread.oebb) v(xread.oebq) v(xread.xc1a_pe) v(xread.xc1a_pa) v(xread.xc1a_ne) v(xread.xc1a_na) v(xread.xc1b_pe) v(xread.xc1b_pa) v(xread.xc1b_ne) v(xread.xc1b_na) v(xread.xc2_pe) v(xread.xc2_pa) v(xread.xc2_ne) v(xread.xc2_na) v(xread.xkq_pe) v(xread.xkq_pa) v(xread.xkq_ne) v(xread.xkq_na)

.control
* Steps may grow to 100 ps between edges, which saves a third of the run time.
* ngspice's error control still sets the step through every edge and strike.

* reference read without a strike
tran 20p 9.6n 0 100p
set reference = $curplot

* read 1 raises q, read 2 lowers it, each due at the access-time limit after its rising edge
meas tran edge1 when v(clk)=half rise=1
meas tran edge2 when v(clk)=half rise=2
let due1 = edge1 + 4.0n
let due2 = edge2 + 4.0n
meas tran sae1 when v(sae)=half rise=1
meas tran sae2 when v(sae)=half rise=2
meas tran saedown1 when v(sae)=half fall=1
let width = saedown1 - sae1
let hold0 = 0.5n
let hold1 = due1 + 0.1n

* q at 20, 50 and 80 percent of its swing
meas tran q20a when v(q)=low rise=1
meas tran q50a when v(q)=half rise=1
meas tran q80a when v(q)=high rise=1
meas tran q80b when v(q)=high fall=1
meas tran q50b when v(q)=half fall=1
meas tran q20b when v(q)=low fall=1

* sense-amplifier outputs at 90 percent in each read
meas tran a90a when v(xread.at)=high rise=1
meas tran b90a when v(xread.bt)=high rise=1
meas tran a90b when v(xread.af)=high rise=1
meas tran b90b when v(xread.bf)=high rise=1

* strike times in each read: hold, then q at 20, 50 and 80 percent, or a resolved output in 50 ps steps
compose ce_a values $&hold0 $&q20a $&q50a $&q80a
compose ce_b values $&hold1 $&q80b $&q50b $&q20b
let a1 = a90a + 50p
let a2 = a90a + 100p
let a3 = a90a + 150p
let a4 = a90a + 200p
let a5 = a90a + 250p
let a6 = a90a + 300p
compose sa_a_a values $&hold0 $&a90a $&a1 $&a2 $&a3 $&a4 $&a5 $&a6
let a1 = a90b + 50p
let a2 = a90b + 100p
let a3 = a90b + 150p
let a4 = a90b + 200p
let a5 = a90b + 250p
let a6 = a90b + 300p
compose sa_a_b values $&hold1 $&a90b $&a1 $&a2 $&a3 $&a4 $&a5 $&a6
let a1 = b90a + 50p
let a2 = b90a + 100p
let a3 = b90a + 150p
let a4 = b90a + 200p
let a5 = b90a + 250p
let a6 = b90a + 300p
compose sa_b_a values $&hold0 $&b90a $&a1 $&a2 $&a3 $&a4 $&a5 $&a6
let a1 = b90b + 50p
let a2 = b90b + 100p
let a3 = b90b + 150p
let a4 = b90b + 200p
let a5 = b90b + 250p
let a6 = b90b + 300p
compose sa_b_b values $&hold1 $&b90b $&a1 $&a2 $&a3 $&a4 $&a5 $&a6

* the sweep of strike time, when only names a node by its place in the list (row strike_ports_cold names atb and btb as 5 and 6): every 50 ps from 250 ps before each SAE rise to 1.25 ns after it, and every 10 ps across q
if only > 0
  let coarse = 30
  let sweep_a = vector(coarse + 11)*0
  let sweep_b = vector(coarse + 11)*0
  let k = 0
  while k < coarse
    let sweep_a[k] = sae1 - 250p + k*50p
    let sweep_b[k] = sae2 - 250p + k*50p
    let k = k + 1
  end
  while k < coarse + 11
    let sweep_a[k] = q50a + (k - coarse - 5)*10p
    let sweep_b[k] = q50b + (k - coarse - 5)*10p
    let k = k + 1
  end
end

* unstruck q crossings, the reference for delays
let above = v(q) gt half
let points = length(above)
let change = abs(above[1,points-1] - above[0,points-2])
let later = time[1,points-1]
let vq = v(q)
let rise = vq[1,points-1] - vq[0,points-2]
let interval = later - time[0,points-2]
let cross = later - (vq[1,points-1] - half)*interval/(rise + 1 - change)
let in_a = later le due1
let in_b = (later gt due1)*(later le due2)
let ref_a = vecmax(cross*change*in_a)
let ref_b = vecmax(cross*change*in_b)

set due1 = $&due1
set due2 = $&due2
set sae1 = $&sae1
set sae2 = $&sae2
set ref_a = $&ref_a
set ref_b = $&ref_b
set hold0 = $&hold0
set hold1 = $&hold1
let index = 0
let unreached = 0
let upsets = 0
let strikes = 0
let worst_delay = 0
let worst_hold_delay = 0
let worst_margin = supply
let worst_commit = 0
let worst_dip = 0

foreach node xread.n0 xread.n1 xread.n2 xread.n3 xread.xdice_atb xread.xdice_btb xread.at xread.af xread.bt xread.bf xread.c1a xread.c1ak xread.c1b xread.c1bk xread.oeba xread.oebb xread.oebq xread.xc1a_pe xread.xc1a_pa xread.xc1a_ne xread.xc1a_na xread.xc1b_pe xread.xc1b_pa xread.xc1b_ne xread.xc1b_na xread.xc2_pe xread.xc2_pa xread.xc2_ne xread.xc2_na xread.xkq_pe xread.xkq_pa xread.xkq_ne xread.xkq_na
  setplot $reference
  let index = index + 1
  let times_a = ce_a
  let times_b = ce_b
  if index > 6
    if index < 9
      let times_a = sa_a_a
      let times_b = sa_a_b
    end
    if index > 8
      if index < 11
        let times_a = sa_b_a
        let times_b = sa_b_b
      end
    end
  end
  if only > 0
    let times_a = sweep_a
    let times_b = sweep_b
  end
  let cases = length(times_a)
  if only > 0
    if only ne index
      let cases = 0
    end
  end
  let trial = 0
  while trial < cases
    setplot $reference
    let td0 = times_a[trial]
    let td1 = times_b[trial]
    meas tran state0 find v($node) at=$&td0
    meas tran state1 find v($node) at=$&td1
    let amp0 = (2*(state0 gt half) - 1)*ipeak
    let amp1 = (2*(state1 gt half) - 1)*ipeak
    set source0 = is0_{$&index}
    set source1 = is1_{$&index}
    set first = $&td0
    set second = $&td1
    alter $source0 exp = [ 0 $&amp0 $&td0 50p $&td0 250p ]
    alter $source1 exp = [ 0 $&amp1 $&td1 50p $&td1 250p ]
    tran 20p 9.6n 0 100p
    set run = $curplot

    * wrong crossings, q at its due times, and a stale word
    let above = v(q) gt half
    let points = length(above)
    let change = abs(above[1,points-1] - above[0,points-2])
    let later = time[1,points-1]
    let vq = v(q)
    let rise = vq[1,points-1] - vq[0,points-2]
    let interval = later - time[0,points-2]
    let cross = later - (vq[1,points-1] - half)*interval/(rise + 1 - change)
    let in_a = later le $due1
    let in_b = (later gt $due1)*(later le $due2)
    let crossings_a = mean(change*in_a)*(points - 1)
    let crossings_b = mean(change*in_b)*(points - 1)
    let delay = vecmax(cross*change*in_a) - $ref_a
    let delay_b = vecmax(cross*change*in_b) - $ref_b
    if delay_b > delay
      let delay = delay_b
    end
    meas tran qa find v(q) at=$due1
    meas tran qb find v(q) at=$due2
    meas tran n0a find v(xread.n0) at=$due1
    meas tran n1a find v(xread.n1) at=$due1
    meas tran n2a find v(xread.n2) at=$due1
    meas tran n3a find v(xread.n3) at=$due1
    meas tran n0b find v(xread.n0) at=$due2
    meas tran n1b find v(xread.n1) at=$due2
    meas tran n2b find v(xread.n2) at=$due2
    meas tran n3b find v(xread.n3) at=$due2
    meas tran qmax_hold max v(q) from=$hold0 to=$sae1
    meas tran qmin_hold min v(q) from=$hold1 to=$sae2
    let stale_a = ((n0a lt half) & (n2a lt half)) | ((n1a gt half) & (n3a gt half))
    let stale_b = ((n0b gt half) & (n2b gt half)) | ((n1b lt half) & (n3b lt half))
    * the counts are means times lengths, so they are compared with a margin
    let wrong_a = (crossings_a lt 0.5) | (crossings_a gt 1.5) | (qa lt half) | stale_a
    let wrong_b = (crossings_b lt 0.5) | (crossings_b gt 1.5) | (qb gt half) | stale_b
    let margin = qa - half
    if half - qb < margin
      let margin = half - qb
    end
    let dip = supply - qmin_hold
    if qmax_hold > dip
      let dip = qmax_hold
    end

    * dice commit, the later of n1 and n3 past half after each SAE rise
    let gone1 = (v(xread.n1) lt half)*(time gt $sae1)
    let gone3 = (v(xread.n3) lt half)*(time gt $sae1)
    let back1 = (v(xread.n1) gt half)*(time gt $sae2)
    let back3 = (v(xread.n3) gt half)*(time gt $sae2)
    let commit = vecmin(time + (1 - gone1)) - $sae1
    let commit3 = vecmin(time + (1 - gone3)) - $sae1
    if commit3 > commit
      let commit = commit3
    end
    let commit2 = vecmin(time + (1 - back1)) - $sae2
    if commit2 > commit
      let commit = commit2
    end
    let commit2 = vecmin(time + (1 - back3)) - $sae2
    if commit2 > commit
      let commit = commit2
    end

    * a strike on a name outside the circuit drives a bare node far past any junction
    meas tran peak max v($node) from=0 to=$due2
    meas tran trough min v($node) from=0 to=$due2
    let outside = (peak gt 4*supply) | (trough lt -3*supply)

    set outside = $&outside
    set wrong_a = $&wrong_a
    set wrong_b = $&wrong_b
    let late = delay*1e12
    echo "strike on $node at $first and $second s: upsets $&wrong_a $&wrong_b, delay $&late ps"
    set delay = $&delay
    set margin = $&margin
    set commit = $&commit
    set dip = $&dip
    setplot $reference
    let upsets = upsets + $wrong_a + $wrong_b
    let unreached = unreached + $outside
    let strikes = strikes + 2
    if $delay > worst_delay
      let worst_delay = $delay
    end
    if trial = 0
      if $delay > worst_hold_delay
        let worst_hold_delay = $delay
      end
    end
    if $margin < worst_margin
      let worst_margin = $margin
    end
    * the commit margin is the sense-amplifier output strikes' own figure, since a struck DICE node delays its own crossing
    if index > 6
      if index < 11
        if $commit > worst_commit
          let worst_commit = $commit
        end
      end
    end
    if trial = 0
      if $dip > worst_dip
        let worst_dip = $dip
      end
    end
    destroy $run
    alter $source0 exp = [ 0 0 1n 50p 1n 250p ]
    alter $source1 exp = [ 0 0 5n 50p 5n 250p ]
    let trial = trial + 1
  end
end

let strike_delay_ps = worst_delay*1e12
let hold_strike_delay_ps = worst_hold_delay*1e12
let q_margin_due_mv = worst_margin*1000
let dice_commit_margin_ps = (width - worst_commit)*1e12
let hold_q_disturbance_mv = worst_dip*1000
if unreached > 0
  echo "error: $&unreached strike runs reached no node of the read path, so no figure is printed"
else
  echo "upsets = $&upsets"
end
echo "strikes = $&strikes"
echo "strike_delay_ps = $&strike_delay_ps"
echo "hold_strike_delay_ps = $&hold_strike_delay_ps"
echo "q_margin_due_mv = $&q_margin_due_mv"
echo "dice_commit_margin_ps = $&dice_commit_margin_ps"
echo "hold_q_disturbance_mv = $&hold_q_disturbance_mv"
.endc
.end
