.subckt ctlbuf pre_n_i wlen_i cs_i0 cs_i1 cs_i2 cs_i3 we_i sae_i oe_i wd_i0 wd_i1 wd_i2 wd_i3 pre_n wlen cs0 cs1 cs2 cs3 we sae oe wd0 wd1 wd2 wd3 vdd_pre_n vdd_wlen vdd_we vdd_sae vdd_cs vdd_oe vdd_wd vss
* one supply pin a driver group, all on vdd in the macro, so the energy bench can split the read energy
xpre pre_n_i pre_n vdd_pre_n vss ctlbuf_pre
xwlen wlen_i we_i wlen we vdd_wlen vdd_we vss ctlbuf_wlen
xsae sae_i sae sae_half_n vdd_sae vss ctlbuf_sae
xcs0 cs_i0 cs0 vdd_cs vss ctlbuf_cs
xcs1 cs_i1 cs1 vdd_cs vss ctlbuf_cs
xcs2 cs_i2 cs2 vdd_cs vss ctlbuf_cs
xcs3 cs_i3 cs3 vdd_cs vss ctlbuf_cs
xoe oe_i sae_half_n oe vdd_oe vss ctlbuf_oe
xwd0 wd_i0 wd0 vdd_wd vss ctlbuf_wd
xwd1 wd_i1 wd1 vdd_wd vss ctlbuf_wd
xwd2 wd_i2 wd2 vdd_wd vss ctlbuf_wd
xwd3 wd_i3 wd3 vdd_wd vss ctlbuf_wd
.ends
