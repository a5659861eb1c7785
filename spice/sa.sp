.subckt sa dl dlb sae out outb vdd vss
* input pair, gates on the data lines
xin0 di dl tail vss sg13_lv_nmos w=1.6u l=0.32u       ; 0.51 um2, about 7.7 mV of pair offset sigma
xin1 dib dlb tail vss sg13_lv_nmos w=1.6u l=0.32u
xtail tail sae vss vss sg13_lv_nmos w=1.5u l=0.13u    ; about the pair width, so the tail never sets the resolution time

* latch
xn0 x xb di vss sg13_lv_nmos w=1.6u l=0.32u           ; 0.51 um2 as well, since the latch gain before regeneration is only about 1.5
xn1 xb x dib vss sg13_lv_nmos w=1.6u l=0.32u
xp0 x xb vdd vdd sg13_lv_pmos w=1.0u l=0.5u           ; 0.5 um2, about 4.4 mV of pair offset sigma
xp1 xb x vdd vdd sg13_lv_pmos w=1.0u l=0.5u

* precharge while SAE is low
* The latch and its inner nodes are reset from VDD, not from the data lines, so a write on DL and DLB leaves both outputs low.
xrx x sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrxb xb sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrd di sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; clears the inner nodes, so no decision is remembered
xrdb dib sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* output buffers, low while the latch is reset
xno0 out x vss vss sg13_lv_nmos w=2.0u l=0.13u        ; holds a low output against the 0.27 mA peak of a 100 fC strike at ss
xpo0 out x vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2       ; holds a high output against the same peak
xno1 outb xb vss vss sg13_lv_nmos w=2.0u l=0.13u
xpo1 outb xb vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2

* wire loads
xcx x vss cparasitic c=1f
xcxb xb vss cparasitic c=1f
xctail tail vss cparasitic c=1f
.ends
