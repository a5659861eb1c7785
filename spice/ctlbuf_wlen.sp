.subckt ctlbuf_wlen wlen_i we_i wlen we vdd_wlen vdd_we vss
* delay chain shared with we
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
.ends
