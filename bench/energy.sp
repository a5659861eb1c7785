vouchram read energy from vdd

.param cq=20f
.include ../spice/array.sp
.include energy_top.sp
.include fixture.sp
.include array_preset.sp
.include energy_stim.sp

* macro with split supplies
vpre_n vdd_pre_n 0 {vdd}
vwlen vdd_wlen 0 {vdd}
vwe vdd_we 0 {vdd}
vsae vdd_sae 0 {vdd}
vcs vdd_cs 0 {vdd}
voe vdd_oe 0 {vdd}
vwd vdd_wd 0 {vdd}
vrowdec vdd_rowdec 0 {vdd}
varray vdd_array 0 {vdd}
vcolsel vdd_colsel 0 {vdd}
vdlpre vdd_dlpre 0 {vdd}
vwdrv vdd_wdrv 0 {vdd}
vreadpath vdd_readpath 0 {vdd}
xdut clk rst_n cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3
+ vdd_pre_n vdd_wlen vdd_we vdd_sae vdd_cs vdd_oe vdd_wd
+ vdd_rowdec vdd_array vdd_colsel vdd_dlpre vdd_wdrv vdd_readpath vddc 0 vouchram_split

.tran 200p {tstop}

.control
set parts = ( pre_n wlen we sae cs oe wd rowdec array colsel dlpre wdrv readpath )
save vdd_pre_n i(vpre_n) i(vwlen) i(vwe) i(vsae) i(vcs) i(voe) i(vwd) i(vrowdec) i(varray) i(vcolsel) i(vdlpre) i(vwdrv) i(vreadpath)
run
meas tran supply find v(vdd_pre_n) at=1n

* one cycle from each rising edge
* Cycles 9, 11 and 13 raise every Q, and cycles 10 and 12 lower it.
let worst = 0
let worst_rising = 0
let worst_start = 0
foreach cycle 9 10 11 12 13
  let start = 4n + 4n * $cycle
  let stop = start + 4n
  let energy = 0
  foreach part $parts
    meas tran charge integ i(v{$part}) from=$&start to=$&stop
    let energy = energy - 1e12 * supply * charge
  end
  if energy > worst
    let worst = energy
    let worst_start = start
  end
  if $cycle = 9 or $cycle = 11 or $cycle = 13
    if energy > worst_rising
      let worst_rising = energy
    end
  end
end
let read_rising_pj = worst_rising

* worst read by part
* The bit-line precharge counts with the array, and read_pj is the sum of the parts.
let stop = worst_start + 4n
let read_pj = 0
foreach part $parts
  meas tran charge integ i(v{$part}) from=$&worst_start to=$&stop
  let part_fj = -1e15 * supply * charge
  let read_pj = read_pj + 1e-3 * part_fj
  echo "{$part}_fj = $&part_fj"
end
echo "read_pj = $&read_pj"
echo "read_rising_pj = $&read_rising_pj"
.endc
.end
