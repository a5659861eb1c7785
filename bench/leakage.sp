vouchram standby current with the clock stopped

.param cq=20f
.include ../spice/array.sp
.include ../spice/vouchram.sp
.include fixture.sp
.include array_preset.sp
.include leakage_stim.sp

* macro under test
vdd vdd 0 {vdd}
xdut clk rst_n cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd vddc 0 vouchram

* The clock stops low after the last read, and every latch settles for 300 ns before the 100 ns average.
.tran 1n {tstop + 400n}

.control
save i(vdd) i(vddc)
run
let finish = time[length(time) - 1]
let start = finish - 100n
meas tran charge_vdd integ i(vdd) from=$&start to=$&finish
meas tran charge_vddc integ i(vddc) from=$&start to=$&finish
let idd_ua = -1e6 * (charge_vdd + charge_vddc) / 100n
let idd_vdd_ua = -1e6 * charge_vdd / 100n
let idd_vddc_ua = -1e6 * charge_vddc / 100n
echo "idd_ua = $&idd_ua"
echo "idd_vdd_ua = $&idd_vdd_ua"
echo "idd_vddc_ua = $&idd_vddc_ua"
.endc
.end
