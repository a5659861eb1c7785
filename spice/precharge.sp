.subckt precharge bl blb pre_n vdd
xpbl bl pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; restores a full write swing on 14 fF within 0.5 ns at ss
xpblb blb pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xeq bl pre_n blb vdd sg13_lv_pmos w=0.30u l=0.13u     ; equalise only, the pull-ups set the level
.ends
