.subckt bitcell bl blb wl vdd vss
xhalf0 bl wl q qb vdd vss bitcell_half
xhalf1 blb wl qb q vdd vss bitcell_half
.ends

* one storage inverter and its access device, so the cell bench can break the loop
.subckt bitcell_half bl wl node other vdd vss
xpd node other vss vss sg13_lv_nmos w=0.30u l=0.13u    ; cell ratio 1.5 against the access device, read stable at fs
xpu node other vdd vdd sg13_lv_pmos w=0.15u l=0.13u    ; minimum, so the access device wins a write at sf, 1.08 V, -40 C
xpg bl wl node vss sg13_lv_nmos w=0.20u l=0.13u        ; read current about 40 uA at tt
.ends
