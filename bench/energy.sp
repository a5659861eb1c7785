vouchram read energy from vdd

.param cq=20f
.include ../spice/array.sp
.include energy_top.sp
.include fixture.sp
.include array_preset.sp
.include energy_stim.sp

* macro with one supply a block, so the read energy can be split
vctlbuf vdd_ctlbuf 0 {vdd}
vrowdec vdd_rowdec 0 {vdd}
varray vdd_array 0 {vdd}
vcolmux vdd_colmux 0 {vdd}
vwdrv vdd_wdrv 0 {vdd}
vreadpath vdd_readpath 0 {vdd}
xdut clk rst_n cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3
+ vdd_ctlbuf vdd_rowdec vdd_array vdd_colmux vdd_wdrv vdd_readpath vddc 0 vouchram_split

.tran 200p {tstop}

.control
save vdd_ctlbuf i(vctlbuf) i(vrowdec) i(varray) i(vcolmux) i(vwdrv) i(vreadpath)
run
meas tran supply find v(vdd_ctlbuf) at=1n

* one whole cycle from each rising edge: cycles 9, 11 and 13 raise every q, cycles 10 and 12 lower it
let worst = 0
let worst_rising = 0
let worst_start = 0
foreach cycle 9 10 11 12 13
  let start = 4n + 4n * $cycle
  let stop = start + 4n
  let energy = 0
  foreach block ctlbuf rowdec array colmux wdrv readpath
    meas tran charge integ i(v{$block}) from=$&start to=$&stop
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
let read_pj = worst
let read_rising_pj = worst_rising
echo "read_pj = $&read_pj"
echo "read_rising_pj = $&read_rising_pj"

* the worst read split by block, bit-line precharge with the array
let stop = worst_start + 4n
foreach block ctlbuf rowdec array colmux wdrv readpath
  meas tran charge integ i(v{$block}) from=$&worst_start to=$&stop
  let part_fj = -1e15 * supply * charge
  echo "{$block}_fj = $&part_fj"
end
.endc
.end
