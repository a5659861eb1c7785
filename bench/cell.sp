Bit cell read and write margins and read disturb

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* butterfly: the loop broken into its two halves, both driven from one sweep, bit lines at VDD
vsweep sweep 0 0
xdwls wls vss vdd vss sg13g2_inv_4
xcwls wls vss cparasitic c=10f
xhalf0 vdd wls q_half sweep vdd vss bitcell_half
xhalf1 vdd wls qb_half sweep vdd vss bitcell_half

* write margin: one sweep writes a 0 through BL, lets BL return, then writes the 1 back through BLB
vstep step 0 0
eblshape blshape 0 table {v(step)} = (0, 1) (1, 0) (1.2, 1)
eblbshape blbshape 0 table {v(step)} = (1.2, 1) (2.2, 0)
ewbl wbl 0 blshape 0 {vdd}
ewblb wblb 0 blbshape 0 {vdd}
xdwlw wlw vss vdd vss sg13g2_inv_4
xcwlw wlw vss cparasitic c=10f
xwrite wbl wblb wlw vdd vss bitcell

* read disturb: precharge off at 1.05 ns, word line high for 2.0 ns from 1.25 ns, precharge on at 3.45 ns
vpre pre_s 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0 3.4n 0 3.5n {vdd})
vwlr wlr_s 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0 3.2n 0 3.3n {vdd})
xdpre pre_n pre_s vdd vss sg13g2_inv_1
xdwlr wlr wlr_s vdd vss sg13g2_inv_4
xcpre pre_n vss cparasitic c=5f
xcwlr wlr vss cparasitic c=10f

* cell 0 of a column, the other 15 cells standing as the load of their access devices
xcell0 bl blb wlr vdd vss bitcell
xpre bl blb pre_n vdd precharge
xcbl bl vss cparasitic c=13f      ; 10 fF of wire and 3 fF of idle access-device drains
xcblb blb vss cparasitic c=13f

* stored states
.nodeset v(xwrite.q)={vdd} v(xwrite.qb)=0
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}

.csparam supply={vdd}
.csparam half={vdd/2}

.control
save sweep q_half qb_half
dc vsweep 0 $&supply 1m
wrdata snm_half0.txt v(q_half)
wrdata snm_half1.txt v(qb_half)

save step wbl wblb xwrite.q xwrite.qb
dc vstep 0 2.2 1m

* write margin, the lower of the two sides
let written = v(xwrite.q) - v(xwrite.qb)
let flip_bl = -1
let flip_blb = -1
meas dc flip_bl find v(wbl) when written=0 fall=1
meas dc flip_blb find v(wblb) when written=0 rise=1
if flip_bl > 0
  if flip_blb > 0
    let write_margin_mv = 1000*flip_bl
    if flip_blb < flip_bl
      let write_margin_mv = 1000*flip_blb
    end
    echo "write_margin_mv = $&write_margin_mv"
  else
    echo "error: the cell was not written back through BLB"
  end
else
  echo "error: the cell was not written through BL"
end

save wlr xcell0.q xcell0.qb
tran 10p 5n

* read disturb, judged while the word line is above VDD/2 and once settled after it
let wl_rise = -1
let wl_fall = -1
meas tran wl_rise when v(wlr)=half rise=1
meas tran wl_fall when v(wlr)=half fall=1
let held = v(xcell0.qb) - v(xcell0.q)
if wl_rise > 0
  if wl_fall > wl_rise
    meas tran least_held min held from=$&wl_rise to=$&wl_fall
    meas tran final_held find held at=5n
    let read_disturb_flips = final_held lt 0
    let read_disturb_least_mv = 1000*least_held
    let read_disturb_wl_ns = 1e9*(wl_fall - wl_rise)
    echo "read_disturb_flips = $&read_disturb_flips"
    echo "read_disturb_least_mv = $&read_disturb_least_mv"
    echo "read_disturb_wl_ns = $&read_disturb_wl_ns"
  else
    echo "error: the read word line did not fall"
  end
else
  echo "error: the read word line did not rise"
end
.endc
.end
