.subckt colmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 cs1 cs2 cs3 pre_n dl dlb vdd vdd_dlpre vss
* column select inverters
xip0 csb0 cs0 vdd vdd sg13_lv_pmos w=0.40u l=0.13u    ; two 1 um pass gates and local wire, small because every column select carries four of these
xin0 csb0 cs0 vss vss sg13_lv_nmos w=0.20u l=0.13u
xip1 csb1 cs1 vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xin1 csb1 cs1 vss vss sg13_lv_nmos w=0.20u l=0.13u
xip2 csb2 cs2 vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xin2 csb2 cs2 vss vss sg13_lv_nmos w=0.20u l=0.13u
xip3 csb3 cs3 vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xin3 csb3 cs3 vss vss sg13_lv_nmos w=0.20u l=0.13u

* write pass gates, strong near ground
xn0 bl0 cs0 dl vss sg13_lv_nmos w=0.60u l=0.13u    ; a few hundred ohms against the write driver
xn1 bl1 cs1 dl vss sg13_lv_nmos w=0.60u l=0.13u
xn2 bl2 cs2 dl vss sg13_lv_nmos w=0.60u l=0.13u
xn3 bl3 cs3 dl vss sg13_lv_nmos w=0.60u l=0.13u
xnb0 blb0 cs0 dlb vss sg13_lv_nmos w=0.60u l=0.13u
xnb1 blb1 cs1 dlb vss sg13_lv_nmos w=0.60u l=0.13u
xnb2 blb2 cs2 dlb vss sg13_lv_nmos w=0.60u l=0.13u
xnb3 blb3 cs3 dlb vss sg13_lv_nmos w=0.60u l=0.13u

* read pass gates
* an nmos alone stays off until the bit line has fallen by a threshold, which left 25 mV on DL at ss, so the read passes through pmos
xp0 bl0 csb0 dl vdd sg13_lv_pmos w=1.00u l=0.13u    ; passes the first 100 mV of bit-line swing at ss
xp1 bl1 csb1 dl vdd sg13_lv_pmos w=1.00u l=0.13u
xp2 bl2 csb2 dl vdd sg13_lv_pmos w=1.00u l=0.13u
xp3 bl3 csb3 dl vdd sg13_lv_pmos w=1.00u l=0.13u
xpb0 blb0 csb0 dlb vdd sg13_lv_pmos w=1.00u l=0.13u
xpb1 blb1 csb1 dlb vdd sg13_lv_pmos w=1.00u l=0.13u
xpb2 blb2 csb2 dlb vdd sg13_lv_pmos w=1.00u l=0.13u
xpb3 blb3 csb3 dlb vdd sg13_lv_pmos w=1.00u l=0.13u

* data-line precharge on its own supply pin, on vdd in the macro
xpdl dl pre_n vdd_dlpre vdd_dlpre sg13_lv_pmos w=1.20u l=0.13u    ; resets both sense amplifiers through their isolation devices well before PRE_N rises at ss
xpdlb dlb pre_n vdd_dlpre vdd_dlpre sg13_lv_pmos w=1.20u l=0.13u
xeq dl pre_n dlb vdd_dlpre sg13_lv_pmos w=0.30u l=0.13u    ; equalise only, the pull-ups set the level

* wire loads
xccsb0 csb0 vss cparasitic c=2f
xccsb1 csb1 vss cparasitic c=2f
xccsb2 csb2 vss cparasitic c=2f
xccsb3 csb3 vss cparasitic c=2f
.ends
