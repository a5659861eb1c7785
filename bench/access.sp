vouchram clock-to-q access on the last row

.param cq=20f
.include ../spice/array.sp
.include ../spice/vouchram.sp
.include fixture.sp
.include array_preset.sp
.include access_stim.sp

* macro under test
vdd vdd 0 {vdd}
xdut clk rst_n cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd vddc 0 vouchram

.tran 200p {tstop}

.control
save vdd clk xdut.sae q0 q1 q2 q3
run
meas tran supply find v(vdd) at=1n
let half = supply / 2

* Word 60 is read from the 11th rising edge (Q falls) and word 63 from the 12th (Q rises).
let worst_rise = 0
let worst_fall = 0
let bit = 0
while bit < 4
  set node = q{$&bit}
  meas tran rise_s trig v(clk) val=$&half rise=12 targ v($node) val=$&half rise=last
  meas tran fall_s trig v(clk) val=$&half rise=11 targ v($node) val=$&half fall=last
  if rise_s > worst_rise
    let worst_rise = rise_s
  end
  if fall_s > worst_fall
    let worst_fall = fall_s
  end
  let bit = bit + 1
end
meas tran clk_sae_s trig v(clk) val=$&half fall=12 targ v(xdut.sae) val=$&half rise=last

let tck_q_ns = 1e9 * max(worst_rise, worst_fall)
let tck_q_rise_ns = 1e9 * worst_rise
let tck_q_fall_ns = 1e9 * worst_fall
let clk_sae_ns = 1e9 * clk_sae_s
echo "tck_q_ns = $&tck_q_ns"
echo "tck_q_rise_ns = $&tck_q_rise_ns"
echo "tck_q_fall_ns = $&tck_q_fall_ns"
echo "clk_sae_ns = $&clk_sae_ns"
.endc
.end
