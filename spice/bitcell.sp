.subckt bitcell bl blb wl vdd vss
xpd0 q qb vss vss sg13_lv_nmos w=0.30u l=0.13u    ; cell ratio 1.5 against the access device, read stable at fs
xpd1 qb q vss vss sg13_lv_nmos w=0.30u l=0.13u
xpu0 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum, so the access device wins a write at sf, 1.08 V, -40 C
xpu1 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpg0 bl wl q vss sg13_lv_nmos w=0.20u l=0.13u     ; read current about 40 uA at tt
xpg1 blb wl qb vss sg13_lv_nmos w=0.20u l=0.13u
.ends
