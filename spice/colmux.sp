.subckt colmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 cs1 cs2 cs3 pre_n dl dlb vdd vss
* column pass gates
xn0 bl0 cs0 dl vss sg13_lv_nmos w=0.60u l=0.13u    ; a few hundred ohms, well below the cell and the write driver
xn1 bl1 cs1 dl vss sg13_lv_nmos w=0.60u l=0.13u
xn2 bl2 cs2 dl vss sg13_lv_nmos w=0.60u l=0.13u
xn3 bl3 cs3 dl vss sg13_lv_nmos w=0.60u l=0.13u
xnb0 blb0 cs0 dlb vss sg13_lv_nmos w=0.60u l=0.13u
xnb1 blb1 cs1 dlb vss sg13_lv_nmos w=0.60u l=0.13u
xnb2 blb2 cs2 dlb vss sg13_lv_nmos w=0.60u l=0.13u
xnb3 blb3 cs3 dlb vss sg13_lv_nmos w=0.60u l=0.13u

* data-line precharge
xpdl dl pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; resets both sense amplifiers through their isolation devices within the SAE fall margin
xpdlb dlb pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xeq dl pre_n dlb vdd sg13_lv_pmos w=0.30u l=0.13u
.ends
