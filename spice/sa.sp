.subckt sa dl dlb sae out outb vdd vss
* isolation
xiso0 dl sae x vdd sg13_lv_pmos w=2.0u l=0.13u       ; wide, because the latch resets through it with little gate drive when DL has sagged
xiso1 dlb sae xb vdd sg13_lv_pmos w=2.0u l=0.13u

* latch
xn0 x xb tail vss sg13_lv_nmos w=1.6u l=0.32u         ; 0.51 um2, about 7.7 mV of pair offset sigma
xn1 xb x tail vss sg13_lv_nmos w=1.6u l=0.32u
xp0 x xb vdd vdd sg13_lv_pmos w=1.0u l=0.5u           ; 0.5 um2, about 4.4 mV of pair offset sigma
xp1 xb x vdd vdd sg13_lv_pmos w=1.0u l=0.5u
xtail tail sae vss vss sg13_lv_nmos w=2.0u l=0.13u    ; wider than the pair, so the tail never sets the resolution time

* output buffers
xno0 out xb vss vss sg13_lv_nmos w=1.5u l=0.13u       ; drives the DICE port gates and the local inverter
xpo0 out xb vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xno1 outb x vss vss sg13_lv_nmos w=1.5u l=0.13u
xpo1 outb x vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* wire loads
xcx x vss cparasitic c=1f
xcxb xb vss cparasitic c=1f
xctail tail vss cparasitic c=1f
.ends
