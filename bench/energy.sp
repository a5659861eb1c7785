vouchram read energy from vdd

.param cq=20f
.include ../spice/array.sp
.include ../spice/vouchram.sp
.include fixture.sp
.include energy_stim.sp

.tran 200p {tstop}

.control
save vdd i(vdd)
run
meas tran supply find v(vdd) at=1n

* one whole cycle from each rising edge: cycles 9, 11 and 13 raise every q, cycles 10 and 12 lower it
let worst = 0
let worst_rising = 0
foreach cycle 9 10 11 12 13
  let start = 4n + 4n * $cycle
  let stop = start + 4n
  meas tran charge integ i(vdd) from=$&start to=$&stop
  let energy = -1e12 * supply * charge
  if energy > worst
    let worst = energy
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
.endc
.end
