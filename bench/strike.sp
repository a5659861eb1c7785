Strike on the hardened read path
.param cq=20f qstrike=100f only=0 latchstep=75p

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock and read gate
* The third rising edge is where the DICE must hold the second read's word again.
* CLK starts high for 0.2 ns, so the clock gate powers up transparent and takes its gate low.
vclk clk_s 0 pwl(0 0 0.15n 0 0.25n {vdd} 0.95n {vdd} 1.05n 0 2.95n 0 3.05n {vdd} 5.35n {vdd} 5.45n 0 7.35n 0 7.45n {vdd} 9.75n {vdd} 9.85n 0)
vread read_s 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
xdclk clk clk_s vdd vss sg13g2_inv_1
xdread read read_s vdd vss sg13g2_inv_1

* sense enable through sequencer cells
xclkn clk_n clk vdd vss sg13g2_inv_1
xsaegate sae_level clk_n read vdd vss sg13g2_lgcp_1
xsaeand sae_i vdd sae_level vdd vss sg13g2_and2_1

* precharge and word-line strobes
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

* line drivers and loads
* OE starts high, as after the first read, so the hold strikes before the first SAE pulse meet a driven Q.
xpre pre_n_i pre_n vdd vss ctlbuf_pre
xsae sae_i sae sae_half_n vdd vss ctlbuf_sae
xcs0 cs_i0 cs0 vdd vss ctlbuf_cs
xoe vdd sae_half_n oe vdd vss ctlbuf_oe
.ic v(oe)={vdd}
xcpre pre_n vss cparasitic c=60f
xccs0 cs0 vss cparasitic c=50f
xcsae sae vss cparasitic c=60f
xcoe oe vss cparasitic c=40f

* one column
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
xmux bl bl1 bl2 bl3 blb blb1 blb2 blb3 cs0 vss vss vss pre_n dl dlb vdd vdd vss colmux
xcbl bl vss cparasitic c=10f
xcblb blb vss cparasitic c=10f
xcdl dl vss cparasitic c=5f
xcdlb dlb vss cparasitic c=5f

* read path under strike
xread dl dlb sae oe q vdd vss readpath
xcq q vss cparasitic c={cq}

* strike sources
* Each name in the list of the .control block has one source instance, idle until altered.
* Inner nodes take the names of the extracted read path (x1/n becomes x1_n), which every row simulates.
* The sweep's only names one node, through these codes, and the instance it picks carries acmag 1.
.subckt strike node pick=0
is0 node 0 dc 0 ac {pick} exp(0 0 1n 50p 1n 250p)
is1 node 0 dc 0 ac {pick} exp(0 0 5n 50p 5n 250p)
.ends
.param n0=1 n1=2 n2=3 n3=4 xdice_atb=5 xdice_btb=6 at=7 af=8 bt=9 bf=10 c1a=11 c1ak=12 c1b=13 c1bk=14 oeba=15 oebb=16 oebq=17 xc1a_pe=18 xc1a_pa=19 xc1a_ne=20 xc1a_na=21 xc1b_pe=22 xc1b_pa=23 xc1b_ne=24 xc1b_na=25 xc2_pe=26 xc2_pa=27 xc2_ne=28 xc2_na=29 xkq_pe=30 xkq_pa=31 xkq_ne=32 xkq_na=33 xsaa_x=34 xsaa_xb=35 xsab_x=36 xsab_xb=37
xs_n0 xread.n0 strike pick={only==n0}
xs_n1 xread.n1 strike pick={only==n1}
xs_n2 xread.n2 strike pick={only==n2}
xs_n3 xread.n3 strike pick={only==n3}
xs_xdice_atb xread.xdice_atb strike pick={only==xdice_atb}
xs_xdice_btb xread.xdice_btb strike pick={only==xdice_btb}
xs_at xread.at strike pick={only==at}
xs_af xread.af strike pick={only==af}
xs_bt xread.bt strike pick={only==bt}
xs_bf xread.bf strike pick={only==bf}
xs_c1a xread.c1a strike pick={only==c1a}
xs_c1ak xread.c1ak strike pick={only==c1ak}
xs_c1b xread.c1b strike pick={only==c1b}
xs_c1bk xread.c1bk strike pick={only==c1bk}
xs_oeba xread.oeba strike pick={only==oeba}
xs_oebb xread.oebb strike pick={only==oebb}
xs_oebq xread.oebq strike pick={only==oebq}
xs_xc1a_pe xread.xc1a_pe strike pick={only==xc1a_pe}
xs_xc1a_pa xread.xc1a_pa strike pick={only==xc1a_pa}
xs_xc1a_ne xread.xc1a_ne strike pick={only==xc1a_ne}
xs_xc1a_na xread.xc1a_na strike pick={only==xc1a_na}
xs_xc1b_pe xread.xc1b_pe strike pick={only==xc1b_pe}
xs_xc1b_pa xread.xc1b_pa strike pick={only==xc1b_pa}
xs_xc1b_ne xread.xc1b_ne strike pick={only==xc1b_ne}
xs_xc1b_na xread.xc1b_na strike pick={only==xc1b_na}
xs_xc2_pe xread.xc2_pe strike pick={only==xc2_pe}
xs_xc2_pa xread.xc2_pa strike pick={only==xc2_pa}
xs_xc2_ne xread.xc2_ne strike pick={only==xc2_ne}
xs_xc2_na xread.xc2_na strike pick={only==xc2_na}
xs_xkq_pe xread.xkq_pe strike pick={only==xkq_pe}
xs_xkq_pa xread.xkq_pa strike pick={only==xkq_pa}
xs_xkq_ne xread.xkq_ne strike pick={only==xkq_ne}
xs_xkq_na xread.xkq_na strike pick={only==xkq_na}
xs_xsaa_x xread.xsaa_x strike pick={only==xsaa_x}
xs_xsaa_xb xread.xsaa_xb strike pick={only==xsaa_xb}
xs_xsab_x xread.xsab_x strike pick={only==xsab_x}
xs_xsab_xb xread.xsab_xb strike pick={only==xsab_xb}

* initial state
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
.csparam latchstep={latchstep}

.control
* struck nodes by heading
set struck = ( edge n0 n1 n2 n3 xdice_atb xdice_btb c1a c1ak c1b c1bk oeba oebb oebq xc1a_pe xc1a_pa xc1a_ne xc1a_na xc1b_pe xc1b_pa xc1b_ne xc1b_na xc2_pe xc2_pa xc2_ne xc2_na xkq_pe xkq_pa xkq_ne xkq_na output_a at af output_b bt bf latch_a xsaa_x xsaa_xb latch_b xsab_x xsab_xb )
set headings = ( edge output_a output_b latch_a latch_b )

save v(clk) v(sae) v(q)
foreach node $struck
  set heading = 0
  foreach name $headings
    strcmp other $node $name
    if $other = 0
      set heading = 1
    end
  end
  if $heading = 0
    save v(xread.$node)
  end
end

* Steps may grow to 100 ps between edges, which saves a third of the run time.
* ngspice's error control still sets the step through every edge and strike.

* reference run
tran 20p 10.2n 0 100p
set reference = $curplot

* due times
* Read 1 raises Q and read 2 lowers it, each due at the access-time limit after its rising edge.
meas tran edge1 when v(clk)=half rise=1
meas tran edge2 when v(clk)=half rise=2
meas tran edge3 when v(clk)=half rise=3
let due1 = edge1 + 4.0n
let due2 = edge2 + 4.0n
meas tran sae1 when v(sae)=half rise=1
meas tran sae2 when v(sae)=half rise=2
meas tran saedown1 when v(sae)=half fall=1
meas tran saedown2 when v(sae)=half fall=2
let width = saedown1 - sae1
let hold0 = 0.5n
let hold1 = due1 + 0.1n

* q edge points
meas tran q20a when v(q)=low rise=1
meas tran q50a when v(q)=half rise=1
meas tran q80a when v(q)=high rise=1
meas tran q80b when v(q)=high fall=1
meas tran q50b when v(q)=half fall=1
meas tran q20b when v(q)=low fall=1

* resolved outputs
meas tran a90a when v(xread.at)=high rise=1
meas tran b90a when v(xread.bt)=high rise=1
meas tran a90b when v(xread.af)=high rise=1
meas tran b90b when v(xread.bf)=high rise=1

* strike times
compose edge_a values $&hold0 $&q20a $&q50a $&q80a
compose edge_b values $&hold1 $&q80b $&q50b $&q20b
let steps = vector(7)*50p
let output_a_a = unitvec(8)*a90a
let output_a_b = unitvec(8)*a90b
let output_b_a = unitvec(8)*b90a
let output_b_b = unitvec(8)*b90b
let output_a_a[0] = hold0
let output_a_b[0] = hold1
let output_b_a[0] = hold0
let output_b_b[0] = hold1
let k = 1
while k < 8
  let output_a_a[k] = a90a + steps[k-1]
  let output_a_b[k] = a90b + steps[k-1]
  let output_b_a[k] = b90a + steps[k-1]
  let output_b_b[k] = b90b + steps[k-1]
  let k = k + 1
end

* A resolved latch flips only while its nodes still approach the rails and the DICE has not
* committed, within about 150 ps of the output passing 90%. Steps of latchstep cover that span
* against a strike whose current lasts about 300 ps. Once settled, the latch restores the same
* current until SAE falls, so one strike 300 ps before SAE falls stands for the rest of the window.
let settling = floor(150p/latchstep + 0.5) + 1
let latch_a_a = unitvec(settling + 1)*a90a
let latch_a_b = unitvec(settling + 1)*a90b
let latch_b_a = unitvec(settling + 1)*b90a
let latch_b_b = unitvec(settling + 1)*b90b
let k = 0
while k < settling
  let latch_a_a[k] = a90a + k*latchstep
  let latch_a_b[k] = a90b + k*latchstep
  let latch_b_a[k] = b90a + k*latchstep
  let latch_b_b[k] = b90b + k*latchstep
  let k = k + 1
end
let latch_a_a[settling] = saedown1 - 300p
let latch_a_b[settling] = saedown2 - 300p
let latch_b_a[settling] = saedown1 - 300p
let latch_b_b[settling] = saedown2 - 300p

* strike-time sweep
* With only naming one node, the strikes come every 50 ps from 250 ps before each SAE rise to 1.25 ns after it, and every 10 ps across Q.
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

* Each crossing of VDD/2 is placed in its read by its interpolated time.
let above = v(q) gt half
let points = length(above)
let change = abs(above[1,points-1] - above[0,points-2])
let later = time[1,points-1]
let vq = v(q)
let rise = vq[1,points-1] - vq[0,points-2]
let interval = later - time[0,points-2]
let cross = later - (vq[1,points-1] - half)*interval/(rise + 1 - change)
let in_a = cross le due1
let in_b = (cross gt due1)*(cross le due2)
let ref_a = vecmax(cross*change*in_a)
let ref_b = vecmax(cross*change*in_b)

* reference commit times
* No node is judged between an SAE rise and the time the unstruck DICE has taken its word.
let off_a = (v(xread.n0) lt half) | (v(xread.n2) lt half) | (v(xread.n1) gt half) | (v(xread.n3) gt half)
let off_b = (v(xread.n0) gt half) | (v(xread.n2) gt half) | (v(xread.n1) lt half) | (v(xread.n3) lt half)
let taken1 = vecmax(time*off_a*(time gt sae1)*(time lt sae2))
let taken2 = vecmax(time*off_b*(time gt sae2))
set taken1 = $&taken1
set taken2 = $&taken2

set due1 = $&due1
set due2 = $&due2
set sae1 = $&sae1
set sae2 = $&sae2
set ref_a = $&ref_a
set ref_b = $&ref_b
set hold0 = $&hold0
set hold1 = $&hold1
let unreached = 0
let unsettled = 0
let upsets = 0
let strikes = 0
let worst_delay = 0
let worst_hold_delay = 0
let worst_margin = supply
let worst_commit = 0
let worst_dip = 0
let worst_settle = -1
let worst_latch_settle = -1
let latch_runs = 0

set heading = edge
foreach node $struck
  set heading_now = 0
  foreach name $headings
    strcmp other $node $name
    if $other = 0
      set heading = $node
      set heading_now = 1
    end
  end
  if $heading_now = 1
    continue
  end
  setplot $reference
  let times_a = {$heading}_a
  let times_b = {$heading}_b
  let cases = length(times_a)
  let pick = -1
  let pick = @i.xs_{$node}.is0[acmag]
  if only > 0
    let times_a = sweep_a
    let times_b = sweep_b
    let cases = length(times_a)*pick
  end

  * A name without its strike instance would strike nothing, so it stops the figures.
  if pick < 0
    echo "error: xread.$node has no strike instance xs_$node"
    let unreached = unreached + 1
    let cases = 0
  end
  set holds = 1
  strcmp other $heading latch_a
  if $other = 0
    set holds = 0
  end
  strcmp other $heading latch_b
  if $other = 0
    set holds = 0
  end
  set outputs = 0
  strcmp other $heading output_a
  if $other = 0
    set outputs = 1
  end
  strcmp other $heading output_b
  if $other = 0
    set outputs = 1
  end
  let trial = 0
  while trial < cases
    setplot $reference
    let td0 = times_a[trial]
    let td1 = times_b[trial]
    meas tran state0 find v(xread.$node) at=$&td0
    meas tran state1 find v(xread.$node) at=$&td1
    let amp0 = (2*(state0 gt half) - 1)*ipeak
    let amp1 = (2*(state1 gt half) - 1)*ipeak
    set source0 = i.xs_{$node}.is0
    set source1 = i.xs_{$node}.is1
    set first = $&td0
    set second = $&td1
    let next0 = 2*edge3 - edge2
    let next1 = 2*edge3 - edge2
    if td0 < edge3
      let next0 = edge3
    end
    if td0 < edge2
      let next0 = edge2
    end
    if td0 < edge1
      let next0 = edge1
    end
    if td1 < edge3
      let next1 = edge3
    end
    if td1 < edge2
      let next1 = edge2
    end
    set next0 = $&next0
    set next1 = $&next1

    * Each strike is judged until the next strike or the next word written, whichever comes first.
    let end0 = td1
    if sae1 > td0
      if sae1 < end0
        let end0 = sae1
      end
    end
    if sae2 > td0
      if sae2 < end0
        let end0 = sae2
      end
    end
    let end1 = 1
    if sae2 > td1
      let end1 = sae2
    end
    set end0 = $&end0
    set end1 = $&end1
    alter $source0 exp = [ 0 $&amp0 $&td0 50p $&td0 250p ]
    alter $source1 exp = [ 0 $&amp1 $&td1 50p $&td1 250p ]
    tran 20p 10.2n 0 100p
    set run = $curplot

    * upsets
    let above = v(q) gt half
    let points = length(above)
    let change = abs(above[1,points-1] - above[0,points-2])
    let later = time[1,points-1]
    let vq = v(q)
    let rise = vq[1,points-1] - vq[0,points-2]
    let interval = later - time[0,points-2]
    let cross = later - (vq[1,points-1] - half)*interval/(rise + 1 - change)
    let in_a = cross le $due1
    let in_b = (cross gt $due1)*(cross le $due2)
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

    * dice commit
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

    * dice settle from the next rising edge
    let off_a = (v(xread.n0) lt half) | (v(xread.n2) lt half) | (v(xread.n1) gt half) | (v(xread.n3) gt half)
    let off_b = (v(xread.n0) gt half) | (v(xread.n2) gt half) | (v(xread.n1) lt half) | (v(xread.n3) lt half)
    let word1 = (time gt $sae1)*(time le $sae2)
    let moving = (time gt $sae1)*(time le $taken1) + (time gt $sae2)*(time le $taken2)
    let off = (off_b*(1 - word1) + off_a*word1)*(1 - moving)
    let stop = time[length(time) - 1]
    let last0 = vecmax(time*off*(time ge $first)*(time lt $end0))
    let last1 = vecmax(time*off*(time ge $second)*(time lt $end1))

    * A DICE that never leaves its word holds it from the strike on, not from time zero.
    if last0 < $first
      let last0 = $first
    end
    if last1 < $second
      let last1 = $second
    end
    let settle = vecmin(time + (time le last0)) - $next0
    let settle1 = vecmin(time + (time le last1))
    if settle1 > stop
      let settle1 = stop
    end
    let settle1 = settle1 - $next1
    if settle1 > settle
      let settle = settle1
    end
    let open = off[length(off) - 1]
    let settle_ps = settle*1e12

    * A strike on a name outside the circuit drives a bare node far past any junction.
    meas tran peak max v(xread.$node) from=0 to=$due2
    meas tran trough min v(xread.$node) from=0 to=$due2
    let outside = (peak gt 4*supply) | (trough lt -3*supply)

    set outside = $&outside
    set open = $&open
    set wrong_a = $&wrong_a
    set wrong_b = $&wrong_b
    let late = delay*1e12
    echo "strike on xread.$node at $first and $second s: upsets $&wrong_a $&wrong_b, delay $&late ps"
    echo "dice settled $&settle_ps ps from the next rising edge"
    set delay = $&delay
    set margin = $&margin
    set commit = $&commit
    set dip = $&dip
    set settle = $&settle
    if $open = 1
      echo "DICE still off its word at the end of the run after the strike on xread.$node at $first and $second s"
    end
    setplot $reference
    let upsets = upsets + $wrong_a + $wrong_b
    let unreached = unreached + $outside
    let unsettled = unsettled + $open
    let strikes = strikes + 2
    if $delay > worst_delay
      let worst_delay = $delay
    end
    if $settle > worst_settle
      let worst_settle = $settle
    end
    if $holds = 0
      let latch_runs = latch_runs + 1
      if $settle > worst_latch_settle
        let worst_latch_settle = $settle
      end
    end
    if $holds = 1
      if trial = 0
        if $delay > worst_hold_delay
          let worst_hold_delay = $delay
        end
        if $dip > worst_dip
          let worst_dip = $dip
        end
      end
    end
    if $margin < worst_margin
      let worst_margin = $margin
    end
    * the commit margin is the sense-amplifier output strikes' own figure, since a struck DICE node delays its own crossing
    if $outputs = 1
      if $commit > worst_commit
        let worst_commit = $commit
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
let dice_settle_ps = worst_settle*1e12
let latch_strike_settle_ps = worst_latch_settle*1e12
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
* A DICE still off its word when a run ends has its settle time cut at the end, so the figure is then a lower bound.
echo "dice_settle_ps = $&dice_settle_ps"
if latch_runs > 0
  echo "latch_strike_settle_ps = $&latch_strike_settle_ps"
end
echo "dice_unsettled_runs = $&unsettled"

.endc
.end
