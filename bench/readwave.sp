vouchram read waveforms of bit 0 on the access bench's last row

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
save vdd clk xdut.sae q0 xdut.xreadpath0.n0 xdut.xreadpath0.n2 xdut.xreadpath0.c1a
run
meas tran supply find v(vdd) at=1n
let half = supply / 2

* Word 60 is read from the 11th rising edge (Q0 falls) and word 63 from the 12th (Q0 rises).
meas tran fall_s trig v(clk) val=$&half rise=11 targ v(q0) val=$&half fall=last
meas tran rise_s trig v(clk) val=$&half rise=12 targ v(q0) val=$&half rise=last
meas tran clk_sae_s trig v(clk) val=$&half fall=12 targ v(xdut.sae) val=$&half rise=last

* scripts/rawdata.tcl reads only ASCII raw files.
set filetype=ascii
write readwave.raw v(clk) v(xdut.sae) v(xdut.xreadpath0.n0) v(xdut.xreadpath0.n2) v(xdut.xreadpath0.c1a) v(q0)

let tck_q0_rise_ns = 1e9 * rise_s
let tck_q0_fall_ns = 1e9 * fall_s
let tck_q0_ns = 1e9 * max(rise_s, fall_s)
let clk_sae_ns = 1e9 * clk_sae_s
echo "tck_q0_ns = $&tck_q0_ns"
echo "tck_q0_rise_ns = $&tck_q0_rise_ns"
echo "tck_q0_fall_ns = $&tck_q0_fall_ns"
echo "clk_sae_ns = $&clk_sae_ns"
.endc
.end
