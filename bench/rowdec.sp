row decoder through all 64 word lines

* Access k starts at (1 + 2k) ns on word line k, which is row k/4 and group k mod 4.
* inverted sources into kit inverters
vra0 ra0_src 0 pulse({vdd} 0 8.95n 100p 100p 7.9n 16n)
vra1 ra1_src 0 pulse({vdd} 0 16.95n 100p 100p 15.9n 32n)
vra2 ra2_src 0 pulse({vdd} 0 32.95n 100p 100p 31.9n 64n)
vra3 ra3_src 0 pulse({vdd} 0 64.95n 100p 100p 63.9n 128n)
vcs0 cs0_src 0 pulse({vdd} 0 1.5n 100p 100p 0.7n 8n)
vcs1 cs1_src 0 pulse({vdd} 0 3.5n 100p 100p 0.7n 8n)
vcs2 cs2_src 0 pulse({vdd} 0 5.5n 100p 100p 0.7n 8n)
vcs3 cs3_src 0 pulse({vdd} 0 7.5n 100p 100p 0.7n 8n)
vwlen wlen_src 0 pulse({vdd} 0 1.5n 100p 100p 0.7n 2n)
vdd vdd 0 {vdd}
xira0 ra0 ra0_src vdd 0 sg13g2_inv_1
xira1 ra1 ra1_src vdd 0 sg13g2_inv_1
xira2 ra2 ra2_src vdd 0 sg13g2_inv_1
xira3 ra3 ra3_src vdd 0 sg13g2_inv_1
xics0 cs0 cs0_src vdd 0 sg13g2_inv_1
xics1 cs1 cs1_src vdd 0 sg13g2_inv_1
xics2 cs2 cs2_src vdd 0 sg13g2_inv_1
xics3 cs3 cs3_src vdd 0 sg13g2_inv_1
xiwlen wlen wlen_src vdd 0 sg13g2_inv_1

xdut ra0 ra1 ra2 ra3 cs0 cs1 cs2 cs3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd 0 rowdec

* array and precharge as load
.include ../spice/array.sp
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd 0 array
xpre0 bl0 blb0 0 vdd precharge
xpre1 bl1 blb1 0 vdd precharge
xpre2 bl2 blb2 0 vdd precharge
xpre3 bl3 blb3 0 vdd precharge
xpre4 bl4 blb4 0 vdd precharge
xpre5 bl5 blb5 0 vdd precharge
xpre6 bl6 blb6 0 vdd precharge
xpre7 bl7 blb7 0 vdd precharge
xpre8 bl8 blb8 0 vdd precharge
xpre9 bl9 blb9 0 vdd precharge
xpre10 bl10 blb10 0 vdd precharge
xpre11 bl11 blb11 0 vdd precharge
xpre12 bl12 blb12 0 vdd precharge
xpre13 bl13 blb13 0 vdd precharge
xpre14 bl14 blb14 0 vdd precharge
xpre15 bl15 blb15 0 vdd precharge

* wire loads
xwwl0 wl0 0 cparasitic c=10f
xwwl1 wl1 0 cparasitic c=10f
xwwl2 wl2 0 cparasitic c=10f
xwwl3 wl3 0 cparasitic c=10f
xwwl4 wl4 0 cparasitic c=10f
xwwl5 wl5 0 cparasitic c=10f
xwwl6 wl6 0 cparasitic c=10f
xwwl7 wl7 0 cparasitic c=10f
xwwl8 wl8 0 cparasitic c=10f
xwwl9 wl9 0 cparasitic c=10f
xwwl10 wl10 0 cparasitic c=10f
xwwl11 wl11 0 cparasitic c=10f
xwwl12 wl12 0 cparasitic c=10f
xwwl13 wl13 0 cparasitic c=10f
xwwl14 wl14 0 cparasitic c=10f
xwwl15 wl15 0 cparasitic c=10f
xwwl16 wl16 0 cparasitic c=10f
xwwl17 wl17 0 cparasitic c=10f
xwwl18 wl18 0 cparasitic c=10f
xwwl19 wl19 0 cparasitic c=10f
xwwl20 wl20 0 cparasitic c=10f
xwwl21 wl21 0 cparasitic c=10f
xwwl22 wl22 0 cparasitic c=10f
xwwl23 wl23 0 cparasitic c=10f
xwwl24 wl24 0 cparasitic c=10f
xwwl25 wl25 0 cparasitic c=10f
xwwl26 wl26 0 cparasitic c=10f
xwwl27 wl27 0 cparasitic c=10f
xwwl28 wl28 0 cparasitic c=10f
xwwl29 wl29 0 cparasitic c=10f
xwwl30 wl30 0 cparasitic c=10f
xwwl31 wl31 0 cparasitic c=10f
xwwl32 wl32 0 cparasitic c=10f
xwwl33 wl33 0 cparasitic c=10f
xwwl34 wl34 0 cparasitic c=10f
xwwl35 wl35 0 cparasitic c=10f
xwwl36 wl36 0 cparasitic c=10f
xwwl37 wl37 0 cparasitic c=10f
xwwl38 wl38 0 cparasitic c=10f
xwwl39 wl39 0 cparasitic c=10f
xwwl40 wl40 0 cparasitic c=10f
xwwl41 wl41 0 cparasitic c=10f
xwwl42 wl42 0 cparasitic c=10f
xwwl43 wl43 0 cparasitic c=10f
xwwl44 wl44 0 cparasitic c=10f
xwwl45 wl45 0 cparasitic c=10f
xwwl46 wl46 0 cparasitic c=10f
xwwl47 wl47 0 cparasitic c=10f
xwwl48 wl48 0 cparasitic c=10f
xwwl49 wl49 0 cparasitic c=10f
xwwl50 wl50 0 cparasitic c=10f
xwwl51 wl51 0 cparasitic c=10f
xwwl52 wl52 0 cparasitic c=10f
xwwl53 wl53 0 cparasitic c=10f
xwwl54 wl54 0 cparasitic c=10f
xwwl55 wl55 0 cparasitic c=10f
xwwl56 wl56 0 cparasitic c=10f
xwwl57 wl57 0 cparasitic c=10f
xwwl58 wl58 0 cparasitic c=10f
xwwl59 wl59 0 cparasitic c=10f
xwwl60 wl60 0 cparasitic c=10f
xwwl61 wl61 0 cparasitic c=10f
xwwl62 wl62 0 cparasitic c=10f
xwwl63 wl63 0 cparasitic c=10f
xwra0 ra0 0 cparasitic c=15f
xwra1 ra1 0 cparasitic c=15f
xwra2 ra2 0 cparasitic c=15f
xwra3 ra3 0 cparasitic c=15f
xwcs0 cs0 0 cparasitic c=15f
xwcs1 cs1 0 cparasitic c=15f
xwcs2 cs2 0 cparasitic c=15f
xwcs3 cs3 0 cparasitic c=15f
xwwlen wlen 0 cparasitic c=15f

.save v(vdd) v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wl16) v(wl17) v(wl18) v(wl19) v(wl20) v(wl21) v(wl22) v(wl23) v(wl24) v(wl25) v(wl26) v(wl27) v(wl28) v(wl29) v(wl30) v(wl31) v(wl32) v(wl33) v(wl34) v(wl35) v(wl36) v(wl37) v(wl38) v(wl39) v(wl40) v(wl41) v(wl42) v(wl43) v(wl44) v(wl45) v(wl46) v(wl47) v(wl48) v(wl49) v(wl50) v(wl51) v(wl52) v(wl53) v(wl54) v(wl55) v(wl56) v(wl57) v(wl58) v(wl59) v(wl60) v(wl61) v(wl62) v(wl63)
.tran 10p 130n

.control
run
let supply = v(vdd)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let wlany = v(wl0)+v(wl1)+v(wl2)+v(wl3)+v(wl4)+v(wl5)+v(wl6)+v(wl7)+v(wl8)+v(wl9)+v(wl10)+v(wl11)+v(wl12)+v(wl13)+v(wl14)+v(wl15)+v(wl16)+v(wl17)+v(wl18)+v(wl19)+v(wl20)+v(wl21)+v(wl22)+v(wl23)+v(wl24)+v(wl25)+v(wl26)+v(wl27)+v(wl28)+v(wl29)+v(wl30)+v(wl31)+v(wl32)+v(wl33)+v(wl34)+v(wl35)+v(wl36)+v(wl37)+v(wl38)+v(wl39)+v(wl40)+v(wl41)+v(wl42)+v(wl43)+v(wl44)+v(wl45)+v(wl46)+v(wl47)+v(wl48)+v(wl49)+v(wl50)+v(wl51)+v(wl52)+v(wl53)+v(wl54)+v(wl55)+v(wl56)+v(wl57)+v(wl58)+v(wl59)+v(wl60)+v(wl61)+v(wl62)+v(wl63)

* one line high per access
let errors = 0
let rise = 0
let fall = 0
let delay = 0
let k = 0
while k < 64
  let start = 1.4e-9 + 2e-9 * k
  let stop = start + 1.2e-9
  let quiet = start + 1.75e-9
  let gap = start + 2.05e-9
  meas tran selected max v(wl$&k) from=$&start to=$&stop
  meas tran total max wlany from=$&start to=$&stop
  meas tran idle max wlany from=$&quiet to=$&gap
  if selected < high
    let errors = errors + 1
  end
  if total > selected + low
    let errors = errors + 1
  end
  if idle > low
    let errors = errors + 1
  end
  meas tran tr trig v(wl$&k) val=$&low rise=1 targ v(wl$&k) val=$&high rise=1
  meas tran tf trig v(wl$&k) val=$&high fall=1 targ v(wl$&k) val=$&low fall=1
  let edge = k + 1
  meas tran td trig v(wlen) val=$&half rise=$&edge targ v(wl$&k) val=$&half rise=1
  if tr > rise
    let rise = tr
  end
  if tf > fall
    let fall = tf
  end
  if td > delay
    let delay = td
  end
  let k = k + 1
end

let wl_rise_ps = rise * 1e12
let wl_fall_ps = fall * 1e12
let wlen_wl_ps = delay * 1e12
echo "decode_errors = $&errors"
echo "wl_rise_ps = $&wl_rise_ps"
echo "wl_fall_ps = $&wl_fall_ps"
echo "wlen_wl_ps = $&wlen_wl_ps"
.endc
.end
