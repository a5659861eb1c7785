ctlbuf edge order and sae pulse, driven by the netlisted sequencer

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vdrv vdrv 0 {vdd}

* clock through a kit inverter
vclk clk_s 0 pulse({vdd} 0 1.95n 100p 100p 1.5n 4n)
xclk clk clk_s vdrv 0 sg13g2_inv_8

* reset and three accesses
vrst_n rst_n_s 0 pwl(0n 0 4.4n 0 4.5n {vdd})
vcen cen_s 0 pwl(0n {vdd} 12.4n {vdd} 12.5n 0 24.4n 0 24.5n {vdd})
vwen wen_s 0 pwl(0n {vdd} 12.4n {vdd} 12.5n 0 16.4n 0 16.5n {vdd})
va0 a0_s 0 pwl(0n 0 12.4n 0 12.5n {vdd} 16.4n {vdd} 16.5n 0 20.4n 0 20.5n {vdd})
va1 a1_s 0 pwl(0n 0 16.4n 0 16.5n {vdd} 20.4n {vdd} 20.5n 0)
va2 a2_s 0 pwl(0n 0 12.4n 0 12.5n {vdd} 16.4n {vdd} 16.5n 0 20.4n 0 20.5n {vdd})
va3 a3_s 0 pwl(0n 0 16.4n 0 16.5n {vdd} 20.4n {vdd} 20.5n 0)
va4 a4_s 0 pwl(0n 0 12.4n 0 12.5n {vdd} 16.4n {vdd} 16.5n 0 20.4n 0 20.5n {vdd})
va5 a5_s 0 pwl(0n 0 16.4n 0 16.5n {vdd} 20.4n {vdd} 20.5n 0)
vd0 d0_s 0 0
vd1 d1_s 0 pwl(0n 0 12.4n 0 12.5n {vdd} 16.4n {vdd} 16.5n 0)
vd2 d2_s 0 0
vd3 d3_s 0 pwl(0n 0 12.4n 0 12.5n {vdd} 16.4n {vdd} 16.5n 0)

xbrst rst_n rst_n_s vdrv 0 sg13g2_buf_2
xbcen cen cen_s vdrv 0 sg13g2_buf_2
xbwen wen wen_s vdrv 0 sg13g2_buf_2
xba0 a0 a0_s vdrv 0 sg13g2_buf_2
xba1 a1 a1_s vdrv 0 sg13g2_buf_2
xba2 a2 a2_s vdrv 0 sg13g2_buf_2
xba3 a3 a3_s vdrv 0 sg13g2_buf_2
xba4 a4 a4_s vdrv 0 sg13g2_buf_2
xba5 a5 a5_s vdrv 0 sg13g2_buf_2
xbd0 d0 d0_s vdrv 0 sg13g2_buf_2
xbd1 d1 d1_s vdrv 0 sg13g2_buf_2
xbd2 d2 d2_s vdrv 0 sg13g2_buf_2
xbd3 d3 d3_s vdrv 0 sg13g2_buf_2

* sequencer and buffers
xctrl clk rst_n cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 ra0 ra1 ra2 ra3 cs_i0 cs_i1 cs_i2 cs_i3
+ wd_i0 wd_i1 wd_i2 wd_i3 pre_n_i wlen_i we_i sae_i oe_i vddc 0 ctrl
xctlbuf pre_n_i wlen_i cs_i0 cs_i1 cs_i2 cs_i3 we_i sae_i oe_i wd_i0 wd_i1 wd_i2 wd_i3
+ pre_n wlen cs0 cs1 cs2 cs3 we sae oe wd0 wd1 wd2 wd3 vdd vdd vdd vdd vdd vdd vdd 0 ctlbuf

* estimated line loads
xcpre pre_n 0 cparasitic c=50f
xcwlen wlen 0 cparasitic c=19f
xccs0 cs0 0 cparasitic c=42f
xccs1 cs1 0 cparasitic c=40f
xccs2 cs2 0 cparasitic c=42f
xccs3 cs3 0 cparasitic c=42f
xcwe we 0 cparasitic c=22f
xcsae sae 0 cparasitic c=68f
xcoe oe 0 cparasitic c=310f
xcwd0 wd0 0 cparasitic c=10f
xcwd1 wd1 0 cparasitic c=10f
xcwd2 wd2 0 cparasitic c=10f
xcwd3 wd3 0 cparasitic c=10f
* kit gates on the timed lines
xgpre pre_n_g pre_n vdrv 0 sg13g2_inv_1
xgwlen wlen_g wlen vdrv 0 sg13g2_inv_1
xgcs1 cs1_g cs1 vdrv 0 sg13g2_inv_1
xgsae sae_g sae vdrv 0 sg13g2_inv_1

* row address into the predecoder
xcra0 ra0 0 cparasitic c=21f
xcra1 ra1 0 cparasitic c=21f
xcra2 ra2 0 cparasitic c=21f
xcra3 ra3 0 cparasitic c=21f
xgra0 ra0_g ra0 vdrv 0 sg13g2_inv_1
xgra1 ra1_g ra1 vdrv 0 sg13g2_inv_1
xgra2 ra2_g ra2 vdrv 0 sg13g2_inv_1
xgra3 ra3_g ra3 vdrv 0 sg13g2_inv_1

.save v(vdd) i(vdd) v(clk) v(pre_n) v(wlen) v(we) v(sae) v(oe) v(ra0) v(ra1) v(ra2) v(ra3)
.tran 10p 28n

.control
run
let vhalf = v(vdd)[0]/2

* read at 22 ns
* The read before has every ra bit the other way, to move all four address lines.
meas tran pre_rise when v(pre_n)=$&vhalf rise=1 td=21.5n
meas tran wlen_rise when v(wlen)=$&vhalf rise=1 td=21.5n
meas tran ra0_move when v(ra0)=$&vhalf cross=1 td=21.5n
meas tran ra1_move when v(ra1)=$&vhalf cross=1 td=21.5n
meas tran ra2_move when v(ra2)=$&vhalf cross=1 td=21.5n
meas tran ra3_move when v(ra3)=$&vhalf cross=1 td=21.5n
meas tran clk_fall when v(clk)=$&vhalf fall=1 td=23n
meas tran sae_rise when v(sae)=$&vhalf rise=1 td=23n
meas tran sae_fall when v(sae)=$&vhalf fall=1 td=23n
meas tran wlen_fall when v(wlen)=$&vhalf fall=1 td=23n
meas tran pre_fall when v(pre_n)=$&vhalf fall=1 td=23n
meas tran clk_rise when v(clk)=$&vhalf rise=1 td=25n
meas tran charge integ i(vdd) from=21.9n to=25.9n

* oe in the first read, at 18 ns
meas tran first_sae_rise when v(sae)=$&vhalf rise=1
meas tran oe_rise when v(oe)=$&vhalf rise=1
meas tran oe_edge_rise when v(clk)=$&vhalf rise=1 td=$&oe_rise
let vlow = 0.2*vhalf
let vhigh = 1.8*vhalf
meas tran oe_rise_s trig v(oe) val=$&vlow rise=1 targ v(oe) val=$&vhigh rise=1

* strobe levels
meas tran reset_pre max v(pre_n) from=0.5n to=13.9n
meas tran reset_wlen max v(wlen) from=0.5n to=13.9n
meas tran reset_sae max v(sae) from=0.5n to=13.9n
meas tran idle_pre max v(pre_n) from=26.5n to=28n
meas tran idle_wlen max v(wlen) from=26.5n to=28n
meas tran write_we max v(we) from=14n to=15.6n
meas tran read_we max v(we) from=18n to=25.9n

let ra_last = max(max(ra0_move, ra1_move), max(ra2_move, ra3_move))
let pre_wl = (wlen_rise - pre_rise)*1e12
let ra_wl = (wlen_rise - ra_last)*1e12
let sae_pre = (pre_fall - sae_rise)*1e12
let wl_pre = (pre_fall - wlen_fall)*1e12
let sae_width = (sae_fall - sae_rise)*1e12
let sae_end = (clk_rise - sae_fall)*1e12
let clk_sae = (sae_rise - clk_fall)*1e12
let read_energy = -charge*v(vdd)[0]*1e12
let oe_after_sae = (oe_rise - first_sae_rise)*1e12
let oe_to_rise = (oe_edge_rise - oe_rise)*1e12
let oe_rise_time = oe_rise_s*1e12
let idle = max(max(max(reset_pre, reset_wlen), max(reset_sae, idle_pre)), max(idle_wlen, read_we))
echo "pre_wl_ps = $&pre_wl"
echo "ra_wl_ps = $&ra_wl"
echo "sae_pre_ps = $&sae_pre"
echo "wl_pre_ps = $&wl_pre"
echo "sae_width_ps = $&sae_width"
echo "sae_end_to_rise_ps = $&sae_end"
echo "clk_sae_ps = $&clk_sae"
echo "read_pj = $&read_energy"
echo "oe_after_sae_ps = $&oe_after_sae"
echo "oe_to_rise_ps = $&oe_to_rise"
echo "oe_rise_ps = $&oe_rise_time"
echo "idle_strobe_v = $&idle"
echo "write_we_v = $&write_we"
.endc
.end
