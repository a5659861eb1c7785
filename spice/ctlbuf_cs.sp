.subckt ctlbuf_cs cs_i cs vdd vss
xcip csb cs_i vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; fanout of four into the driver
xcin csb cs_i vss vss sg13_lv_nmos w=0.3u l=0.13u
xcop cs csb vdd vdd sg13_lv_pmos w=2.4u l=0.13u    ; drives about 42 fF, 16 decoder inputs (11 um), 8 mux pass gates and 4 select inverters (6 um) and 15 fF of wire
xcon cs csb vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends
