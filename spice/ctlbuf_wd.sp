.subckt ctlbuf_wd wd_i wd vdd vss
xdip wdb wd_i vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xdin wdb wd_i vss vss sg13_lv_nmos w=0.15u l=0.13u
xdop wd wdb vdd vdd sg13_lv_pmos w=0.90u l=0.13u    ; drives about 10 fF, one write driver (2.6 um) and its local wire
xdon wd wdb vss vss sg13_lv_nmos w=0.45u l=0.13u
.ends
