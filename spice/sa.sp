.subckt sa dl dlb sae out outb vdd vss
* isolation
xiso0 dl sae x vdd sg13_lv_pmos w=1.0u l=0.13u       ; resets the latch from DL well before PRE_N rises at ss
xiso1 dlb sae xb vdd sg13_lv_pmos w=1.0u l=0.13u

* latch
* Short and wide at the former gate areas, so the offset stays and a resolved latch holds its
* nodes against the 0.27 mA peak of a 100 fC strike at ss while SAE is high.
xn0 x xb tail vss sg13_lv_nmos w=3.9u l=0.13u ng=2    ; 0.51 um2, about 7.7 mV of pair offset sigma, 0.25 mA with the tail at ss
xn1 xb x tail vss sg13_lv_nmos w=3.9u l=0.13u ng=2
xp0 x xb vdd vdd sg13_lv_pmos w=3.85u l=0.13u ng=2    ; 0.5 um2, about 4.4 mV of pair offset sigma, 0.45 mA at ss
xp1 xb x vdd vdd sg13_lv_pmos w=3.85u l=0.13u ng=2
xtail tail sae vss vss sg13_lv_nmos w=1.5u l=0.13u    ; not widened with the pair, so the SAE load stays

* sae inverter for the output gates
xsaep saeb sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; narrow, since it switches in every read and its timing moves both paths alike
xsaen saeb sae vss vss sg13_lv_nmos w=0.4u l=0.13u    ; opens the output header in time, where 0.25 um added 7 ps to the penalty at ss

* outputs, nor of the latch node and saeb
* The outputs stay low unless SAE is high, because the latch follows DL and DLB through the isolation devices in a write.
xhead os saeb vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=2    ; shared by both outputs, about 0.19 mA into a struck high output at ss, so such a strike delays the write and W covers it
xop0 out xb os vdd sg13_lv_pmos w=2.5u l=0.13u
xon0 out xb vss vss sg13_lv_nmos w=1.5u l=0.13u       ; holds a low output against the same peak
xon0s out saeb vss vss sg13_lv_nmos w=0.5u l=0.13u
xop1 outb x os vdd sg13_lv_pmos w=2.5u l=0.13u
xon1 outb x vss vss sg13_lv_nmos w=1.5u l=0.13u
xon1s outb saeb vss vss sg13_lv_nmos w=0.5u l=0.13u
xjos os vss vss vss sg13_lv_nmos w=0.15u l=0.13u      ; junction to ground, since os floats between off pmos in hold
.ends
