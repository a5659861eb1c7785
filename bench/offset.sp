Sense amplifier input offset by bisection
.param drop=0.1 da=0 db=0

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* data lines with DLB stepped
vdla dl_a_s 0 {vdd - drop}
vdlba dlb_a_s 0 {vdd - drop - da}
vdlb dl_b_s 0 {vdd - drop}
vdlbb dlb_b_s 0 {vdd - drop - db}
rdla dl_a_s dl_a 2k
rdlba dlb_a_s dlb_a 2k
rdlb dl_b_s dl_b 2k
rdlbb dlb_b_s dlb_b 2k
xcdla dl_a vss cparasitic c=5f
xcdlba dlb_a vss cparasitic c=5f
xcdlb dl_b vss cparasitic c=5f
xcdlbb dlb_b vss cparasitic c=5f

* sense enable
vsae sae_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2.1n 0 2.2n {vdd})
xdsae sae sae_s vdd vss sg13g2_inv_1
xcsae sae vss cparasitic c=15f

* sense amplifiers into the DICE
xsaa dl_a dlb_a sae at af vdd vss sa
xsab dl_b dlb_b sae bt bf vdd vss sa
xdice at af bt bf n0 n1 n2 n3 vdd vss dice

.save v(at) v(af) v(bt) v(bf)

.control
* ends of the range
alterparam da = -0.064
alterparam db = -0.064
reset
tran 5p 2n
meas tran low_a find v(at) at=1.9n
meas tran low_b find v(bt) at=1.9n
set low_a = $&low_a
set low_b = $&low_b
alterparam da = 0.064
alterparam db = 0.064
reset
tran 5p 2n
meas tran high_a find v(at) at=1.9n
meas tran high_b find v(bt) at=1.9n
let half = (high_a + $low_a)/2
let bracket = ($low_a lt 0.2) & ($low_b lt 0.2) & (high_a gt half) & (high_b gt half)
set half = $&half
set bracket = $&bracket

* bisection on DL minus DLB
set lo_a = -0.064
set hi_a = 0.064
set lo_b = -0.064
set hi_b = 0.064
let step = 0
set step = 0
while $step < 9
  let mid_a = ($lo_a + $hi_a)/2
  let mid_b = ($lo_b + $hi_b)/2
  set mid_a = $&mid_a
  set mid_b = $&mid_b
  alterparam da = $mid_a
  alterparam db = $mid_b
  reset
  tran 5p 2n
  meas tran out_a find v(at) at=1.9n
  meas tran out_b find v(bt) at=1.9n
  if out_a > $half
    set hi_a = $mid_a
  else
    set lo_a = $mid_a
  end
  if out_b > $half
    set hi_b = $mid_b
  else
    set lo_b = $mid_b
  end
  let next = $step + 1
  set step = $&next
end

if $bracket
  let offset_a_mv = 500*($lo_a + $hi_a)
  let offset_b_mv = 500*($lo_b + $hi_b)
  echo "offset_a_mv = $&offset_a_mv"
  echo "offset_b_mv = $&offset_b_mv"
else
  echo "error: a sense amplifier does not change its decision across +-64 mV"
end
.endc
.end
