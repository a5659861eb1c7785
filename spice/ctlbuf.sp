.subckt ctlbuf pre_n_i wlen_i cs_i0 cs_i1 cs_i2 cs_i3 we_i sae_i oe_i wd_i0 wd_i1 wd_i2 wd_i3 pre_n wlen cs0 cs1 cs2 cs3 we sae oe wd0 wd1 wd2 wd3 vdd_pre_n vdd_wlen vdd_we vdd_sae vdd_cs vdd_oe vdd_wd vss
* one supply pin a driver group, all on vdd in the macro, so the energy bench can split the read energy

* pre_n delay chain
xpd1p pd1 pre_n_i vdd_pre_n vdd_pre_n sg13_lv_pmos w=0.30u l=0.13u
xpd1n pd1 pre_n_i vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd2p pd2 pd1 vdd_pre_n vdd_pre_n sg13_lv_pmos w=0.30u l=1.10u    ; long channel delays precharge until the word line has fallen and sae has risen
xpd2n pd2 pd1 vss vss sg13_lv_nmos w=0.15u l=1.10u

* pre_n, fast rise and late fall
xpnp1 pnm pre_n_i vdd_pre_n vdd_pre_n sg13_lv_pmos w=1.20u l=0.13u    ; two-high stack into the 4.5 um driver
xpnp2 pnb pd2 pnm vdd_pre_n sg13_lv_pmos w=1.20u l=0.13u        ; delayed input nearest the output because it arrives last
xpnn1 pnb pre_n_i vss vss sg13_lv_nmos w=0.30u l=0.13u
xpnn2 pnb pd2 vss vss sg13_lv_nmos w=0.30u l=0.13u
xpop pre_n pnb vdd_pre_n vdd_pre_n sg13_lv_pmos w=3.0u l=0.13u ng=2    ; drives about 52 fF, 16 bit-line (12 um) and 4 data-line (11 um) precharge gates and 15 fF of wire
xpon pre_n pnb vss vss sg13_lv_nmos w=1.5u l=0.13u

* wlen and we delay chain, on the wlen supply
xwd1p wdly1 wlen_i vdd_wlen vdd_wlen sg13_lv_pmos w=0.30u l=0.45u    ; long channel covers flip-flop clock-to-q and the predecoder on ra
xwd1n wdly1 wlen_i vss vss sg13_lv_nmos w=0.15u l=0.45u
xwd2p wdly2 wdly1 vdd_wlen vdd_wlen sg13_lv_pmos w=0.30u l=0.30u    ; trims the delay, so wlen rises about 0.25 ns after ra at ss
xwd2n wdly2 wdly1 vss vss sg13_lv_nmos w=0.15u l=0.30u

* wlen, late rise and fast fall
xwnn1 wnb wdly2 wns vss sg13_lv_nmos w=0.60u l=0.13u    ; two-high stack into the 2.25 um driver, delayed input nearest the output because it arrives last
xwnn2 wns wlen_i vss vss sg13_lv_nmos w=0.60u l=0.13u
xwnp1 wnb wlen_i vdd_wlen vdd_wlen sg13_lv_pmos w=0.40u l=0.13u
xwnp2 wnb wdly2 vdd_wlen vdd_wlen sg13_lv_pmos w=0.40u l=0.13u
xwop wlen wnb vdd_wlen vdd_wlen sg13_lv_pmos w=1.50u l=0.13u    ; drives about 21 fF, the four low predecoder gates (4 um) and 15 fF of wire
xwon wlen wnb vss vss sg13_lv_nmos w=0.75u l=0.13u

* we, late rise and fast fall
xenn1 enb wdly2 ens vss sg13_lv_nmos w=0.60u l=0.13u    ; shares the wlen delay, which always rises with we_i
xenn2 ens we_i vss vss sg13_lv_nmos w=0.60u l=0.13u
xenp1 enb we_i vdd_we vdd_we sg13_lv_pmos w=0.45u l=0.13u
xenp2 enb wdly2 vdd_we vdd_we sg13_lv_pmos w=0.45u l=0.13u
xeop we enb vdd_we vdd_we sg13_lv_pmos w=2.4u l=0.13u ng=2    ; drives about 22 fF, four write-driver inputs (4 um) and 15 fF of wire
xeon we enb vss vss sg13_lv_nmos w=1.2u l=0.13u

* sae pulse width chain, inverting
xsd1p sd1 sae_i vdd_sae vdd_sae sg13_lv_pmos w=0.30u l=0.90u    ; two long stages set the pulse width w
xsd1n sd1 sae_i vss vss sg13_lv_nmos w=0.15u l=0.90u
xsd2p sd2 sd1 vdd_sae vdd_sae sg13_lv_pmos w=0.30u l=0.90u    ; sets w near 1.1 ns at ss
xsd2n sd2 sd1 vss vss sg13_lv_nmos w=0.15u l=0.90u
xsd3p sd3 sd2 vdd_sae vdd_sae sg13_lv_pmos w=0.60u l=0.13u    ; restores a sharp edge at the end of the pulse
xsd3n sd3 sd2 vss vss sg13_lv_nmos w=0.30u l=0.13u

* sae pulse
xsnn1 snb sae_i sns vss sg13_lv_nmos w=1.2u l=0.13u    ; two-high stack into the 7.5 um driver, level input nearest the output because it starts the pulse
xsnn2 sns sd3 vss vss sg13_lv_nmos w=1.2u l=0.13u
xsnp1 snb sae_i vdd_sae vdd_sae sg13_lv_pmos w=0.9u l=0.13u
xsnp2 snb sd3 vdd_sae vdd_sae sg13_lv_pmos w=0.9u l=0.13u
xsop sae snb vdd_sae vdd_sae sg13_lv_pmos w=5.0u l=0.13u ng=2    ; drives about 70 fF, the gates of 8 sense amplifiers (two 1.0 um isolation devices, a 1.5 um tail and an sae inverter each, about 35 um) and 15 fF of wire
xson sae snb vss vss sg13_lv_nmos w=2.5u l=0.13u

* column selects
xc0ip c0b cs_i0 vdd_cs vdd_cs sg13_lv_pmos w=0.6u l=0.13u    ; fanout of four into the driver
xc0in c0b cs_i0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc0op cs0 c0b vdd_cs vdd_cs sg13_lv_pmos w=2.4u l=0.13u    ; drives about 42 fF, 16 decoder inputs (11 um), 8 mux pass gates and 4 select inverters (6 um) and 15 fF of wire
xc0on cs0 c0b vss vss sg13_lv_nmos w=1.2u l=0.13u
xc1ip c1b cs_i1 vdd_cs vdd_cs sg13_lv_pmos w=0.6u l=0.13u
xc1in c1b cs_i1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1op cs1 c1b vdd_cs vdd_cs sg13_lv_pmos w=2.4u l=0.13u
xc1on cs1 c1b vss vss sg13_lv_nmos w=1.2u l=0.13u
xc2ip c2b cs_i2 vdd_cs vdd_cs sg13_lv_pmos w=0.6u l=0.13u
xc2in c2b cs_i2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc2op cs2 c2b vdd_cs vdd_cs sg13_lv_pmos w=2.4u l=0.13u
xc2on cs2 c2b vss vss sg13_lv_nmos w=1.2u l=0.13u
xc3ip c3b cs_i3 vdd_cs vdd_cs sg13_lv_pmos w=0.6u l=0.13u
xc3in c3b cs_i3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc3op cs3 c3b vdd_cs vdd_cs sg13_lv_pmos w=2.4u l=0.13u
xc3on cs3 c3b vss vss sg13_lv_nmos w=1.2u l=0.13u

* output enable
xoip oeb oe_i vdd_oe vdd_oe sg13_lv_pmos w=0.60u l=0.13u
xoin oeb oe_i vss vss sg13_lv_nmos w=0.30u l=0.13u
xoop oe oeb vdd_oe vdd_oe sg13_lv_pmos w=3.0u l=0.13u ng=2    ; drives about 55 fF, 12 c-element rail nmos of 1 to 2 um, 12 small oe inverters and 15 fF of wire, and stays still during reads
xoon oe oeb vss vss sg13_lv_nmos w=1.5u l=0.13u

* write data
xd0ip d0b wd_i0 vdd_wd vdd_wd sg13_lv_pmos w=0.30u l=0.13u
xd0in d0b wd_i0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd0op wd0 d0b vdd_wd vdd_wd sg13_lv_pmos w=0.90u l=0.13u    ; drives about 10 fF, one write driver (2.6 um) and its local wire
xd0on wd0 d0b vss vss sg13_lv_nmos w=0.45u l=0.13u
xd1ip d1b wd_i1 vdd_wd vdd_wd sg13_lv_pmos w=0.30u l=0.13u
xd1in d1b wd_i1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd1op wd1 d1b vdd_wd vdd_wd sg13_lv_pmos w=0.90u l=0.13u
xd1on wd1 d1b vss vss sg13_lv_nmos w=0.45u l=0.13u
xd2ip d2b wd_i2 vdd_wd vdd_wd sg13_lv_pmos w=0.30u l=0.13u
xd2in d2b wd_i2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd2op wd2 d2b vdd_wd vdd_wd sg13_lv_pmos w=0.90u l=0.13u
xd2on wd2 d2b vss vss sg13_lv_nmos w=0.45u l=0.13u
xd3ip d3b wd_i3 vdd_wd vdd_wd sg13_lv_pmos w=0.30u l=0.13u
xd3in d3b wd_i3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd3op wd3 d3b vdd_wd vdd_wd sg13_lv_pmos w=0.90u l=0.13u
xd3on wd3 d3b vss vss sg13_lv_nmos w=0.45u l=0.13u
.ends
