Control and word-line timing of the macro for the macro model

.param period=4.4n high=2n

* supplies by block
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vctl vdd_ctl 0 {vdd}
vrow vdd_row 0 {vdd}
vdrv vdrv 0 {vdd}

* clock through a kit inverter
vclk clk_s 0 pulse({vdd} 0 {2n - 0.05n} 100p 100p {high - 0.1n} {period})
xclk clk clk_s vdrv 0 sg13g2_inv_8

* reads of words 63 and 60
vrst_n rst_n_s 0 pwl(0 0 0.4n 0 0.5n {vdd})
vcen cen_s 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0 17.3n 0 17.4n {vdd})
vwen wen_s 0 {vdd}
va0 a0_s 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.9n {vdd} 13n 0)
va1 a1_s 0 pwl(0 0 8.5n 0 8.6n {vdd} 12.9n {vdd} 13n 0)
va2 a2_s 0 pwl(0 0 8.5n 0 8.6n {vdd})
va3 a3_s 0 pwl(0 0 8.5n 0 8.6n {vdd})
va4 a4_s 0 pwl(0 0 8.5n 0 8.6n {vdd})
va5 a5_s 0 pwl(0 0 8.5n 0 8.6n {vdd})
vd d_s 0 0

xbrst rst_n rst_n_s vdrv 0 sg13g2_buf_2
xbcen cen cen_s vdrv 0 sg13g2_buf_2
xbwen wen wen_s vdrv 0 sg13g2_buf_2
xba0 a0 a0_s vdrv 0 sg13g2_buf_2
xba1 a1 a1_s vdrv 0 sg13g2_buf_2
xba2 a2 a2_s vdrv 0 sg13g2_buf_2
xba3 a3 a3_s vdrv 0 sg13g2_buf_2
xba4 a4 a4_s vdrv 0 sg13g2_buf_2
xba5 a5 a5_s vdrv 0 sg13g2_buf_2
xbd d d_s vdrv 0 sg13g2_buf_2

* sequencer, buffers and row decoder
xctrl clk rst_n cen wen a0 a1 a2 a3 a4 a5 d d d d ra0 ra1 ra2 ra3 cs_i0 cs_i1 cs_i2 cs_i3
+ wd_i0 wd_i1 wd_i2 wd_i3 pre_n_i wlen_i we_i sae_i oe_i vddc 0 ctrl
xctlbuf pre_n_i wlen_i cs_i0 cs_i1 cs_i2 cs_i3 we_i sae_i oe_i wd_i0 wd_i1 wd_i2 wd_i3
+ pre_n wlen cs0 cs1 cs2 cs3 we sae oe wd0 wd1 wd2 wd3 vdd_ctl vdd_ctl vdd_ctl vdd_ctl vdd_ctl vdd_ctl vdd_ctl 0 ctlbuf
xrowdec ra0 ra1 ra2 ra3 cs0 cs1 cs2 cs3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd_row 0 rowdec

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

* word-line loads
xcwl0 wl0 0 cparasitic c=10f
xcwl1 wl1 0 cparasitic c=10f
xcwl2 wl2 0 cparasitic c=10f
xcwl3 wl3 0 cparasitic c=10f
xcwl4 wl4 0 cparasitic c=10f
xcwl5 wl5 0 cparasitic c=10f
xcwl6 wl6 0 cparasitic c=10f
xcwl7 wl7 0 cparasitic c=10f
xcwl8 wl8 0 cparasitic c=10f
xcwl9 wl9 0 cparasitic c=10f
xcwl10 wl10 0 cparasitic c=10f
xcwl11 wl11 0 cparasitic c=10f
xcwl12 wl12 0 cparasitic c=10f
xcwl13 wl13 0 cparasitic c=10f
xcwl14 wl14 0 cparasitic c=10f
xcwl15 wl15 0 cparasitic c=10f
xcwl16 wl16 0 cparasitic c=10f
xcwl17 wl17 0 cparasitic c=10f
xcwl18 wl18 0 cparasitic c=10f
xcwl19 wl19 0 cparasitic c=10f
xcwl20 wl20 0 cparasitic c=10f
xcwl21 wl21 0 cparasitic c=10f
xcwl22 wl22 0 cparasitic c=10f
xcwl23 wl23 0 cparasitic c=10f
xcwl24 wl24 0 cparasitic c=10f
xcwl25 wl25 0 cparasitic c=10f
xcwl26 wl26 0 cparasitic c=10f
xcwl27 wl27 0 cparasitic c=10f
xcwl28 wl28 0 cparasitic c=10f
xcwl29 wl29 0 cparasitic c=10f
xcwl30 wl30 0 cparasitic c=10f
xcwl31 wl31 0 cparasitic c=10f
xcwl32 wl32 0 cparasitic c=10f
xcwl33 wl33 0 cparasitic c=10f
xcwl34 wl34 0 cparasitic c=10f
xcwl35 wl35 0 cparasitic c=10f
xcwl36 wl36 0 cparasitic c=10f
xcwl37 wl37 0 cparasitic c=10f
xcwl38 wl38 0 cparasitic c=10f
xcwl39 wl39 0 cparasitic c=10f
xcwl40 wl40 0 cparasitic c=10f
xcwl41 wl41 0 cparasitic c=10f
xcwl42 wl42 0 cparasitic c=10f
xcwl43 wl43 0 cparasitic c=10f
xcwl44 wl44 0 cparasitic c=10f
xcwl45 wl45 0 cparasitic c=10f
xcwl46 wl46 0 cparasitic c=10f
xcwl47 wl47 0 cparasitic c=10f
xcwl48 wl48 0 cparasitic c=10f
xcwl49 wl49 0 cparasitic c=10f
xcwl50 wl50 0 cparasitic c=10f
xcwl51 wl51 0 cparasitic c=10f
xcwl52 wl52 0 cparasitic c=10f
xcwl53 wl53 0 cparasitic c=10f
xcwl54 wl54 0 cparasitic c=10f
xcwl55 wl55 0 cparasitic c=10f
xcwl56 wl56 0 cparasitic c=10f
xcwl57 wl57 0 cparasitic c=10f
xcwl58 wl58 0 cparasitic c=10f
xcwl59 wl59 0 cparasitic c=10f
xcwl60 wl60 0 cparasitic c=10f
xcwl61 wl61 0 cparasitic c=10f
xcwl62 wl62 0 cparasitic c=10f
xcwl63 wl63 0 cparasitic c=10f
* cells of the timed word line
xcell0 vdd vdd wl60 vdd 0 bitcell
xcell1 vdd vdd wl60 vdd 0 bitcell
xcell2 vdd vdd wl60 vdd 0 bitcell
xcell3 vdd vdd wl60 vdd 0 bitcell

.csparam half={vdd/2}
.csparam supply={vdd}
.csparam period={period}

.save v(clk) v(pre_n) v(sae) v(wl60) i(vctl) i(vrow)

.control
let start = 3*period + 1.8n
let finish = start + period
let stop = finish + 0.1n
tran 20p $&stop

* Word 60 is read from the fourth rising edge, after a read of word 63.
meas tran clk_rise when v(clk)=half rise=1 td=$&start
meas tran clk_fall when v(clk)=half fall=1 td=$&start
meas tran pre_off when v(pre_n)=half rise=1 td=$&start
meas tran wl_on when v(wl60)=half rise=1 td=$&start
meas tran wl_off when v(wl60)=half fall=1 td=$&start
meas tran sae_on when v(sae)=half rise=1 td=$&start
meas tran sae_off when v(sae)=half fall=1 td=$&start
meas tran pre_on when v(pre_n)=half fall=1 td=$&start
meas tran ctl_charge integ i(vctl) from=$&start to=$&finish
meas tran row_charge integ i(vrow) from=$&start to=$&finish

let t_pre_off_ns = 1e9*(pre_off - clk_rise)
let t_wl_on_ns = 1e9*(wl_on - clk_rise)
let t_wl_off_ns = 1e9*(wl_off - clk_fall)
let t_sae_on_ns = 1e9*(sae_on - clk_fall)
let w_sae_ns = 1e9*(sae_off - sae_on)
let t_pre_on_ns = 1e9*(pre_on - clk_fall)
let e_ctl_pj = -1e12*supply*ctl_charge
let e_row_pj = -1e12*supply*row_charge

echo "t_pre_off_ns = $&t_pre_off_ns"
echo "t_wl_on_ns = $&t_wl_on_ns"
echo "t_wl_off_ns = $&t_wl_off_ns"
echo "t_sae_on_ns = $&t_sae_on_ns"
echo "w_sae_ns = $&w_sae_ns"
echo "t_pre_on_ns = $&t_pre_on_ns"
echo "e_ctl_pj = $&e_ctl_pj"
echo "e_row_pj = $&e_row_pj"
.endc
.end
