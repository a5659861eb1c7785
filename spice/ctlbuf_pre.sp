.subckt ctlbuf_pre pre_n_i pre_n vdd vss
* delay chain
xpd1p pd1 pre_n_i vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpd1n pd1 pre_n_i vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd2p pd2 pd1 vdd vdd sg13_lv_pmos w=0.30u l=1.10u    ; long channel delays precharge until the word line has fallen and sae has risen
xpd2n pd2 pd1 vss vss sg13_lv_nmos w=0.15u l=1.10u

* fast rise and late fall
xpnp1 pnm pre_n_i vdd vdd sg13_lv_pmos w=1.20u l=0.13u    ; two-high stack into the 4.5 um driver
xpnp2 pnb pd2 pnm vdd sg13_lv_pmos w=1.20u l=0.13u        ; delayed input nearest the output because it arrives last
xpnn1 pnb pre_n_i vss vss sg13_lv_nmos w=0.30u l=0.13u
xpnn2 pnb pd2 vss vss sg13_lv_nmos w=0.30u l=0.13u
xpop pre_n pnb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2    ; drives about 52 fF, 16 bit-line (12 um) and 4 data-line (11 um) precharge gates and 15 fF of wire
xpon pre_n pnb vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends
