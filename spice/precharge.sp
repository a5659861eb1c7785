.subckt precharge bl blb pre_n vdd
xpbl bl pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u    ; restores a full write swing on 14 fF well inside the low phase at ss, and keeps the 16 columns light on pre_n
xpblb blb pre_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xeq bl pre_n blb vdd sg13_lv_pmos w=0.15u l=0.13u     ; equalise only, the pull-ups set the level
.ends
