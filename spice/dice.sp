.subckt dice at af bt bf n0 n1 n2 n3 vdd vss
* storage cells
xp0 n0 n3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u         ; weak against the port devices, so a write lands in one stage delay
xn0 n0 n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp1 n1 n0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn1 n1 n2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn2 n2 n3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp3 n3 n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn3 n3 n0 vss vss sg13_lv_nmos w=0.15u l=0.13u

* port a onto n0
* The sense-amplifier outputs are low unless SAE is high, so the port needs no enable device of its own.
xatn atb at vss vss sg13_lv_nmos w=2.0u l=0.13u       ; fast fall turns the wide pull-up on
xatp atb at vdd vdd sg13_lv_pmos w=1.0u l=0.13u       ; restores a struck atb within the SAE pulse at ss and -40 C, where 0.6 um left a stale word
xwpa n0 atb vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=2  ; n0 carries two stage-1 inputs of 5.6 um each
xwna n0 af vss vss sg13_lv_nmos w=3.0u l=0.13u        ; half the pull-up, for an equal falling edge

* port b onto n2
xbtn btb bt vss vss sg13_lv_nmos w=2.0u l=0.13u
xbtp btb bt vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xwpb n2 btb vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=2
xwnb n2 bf vss vss sg13_lv_nmos w=3.0u l=0.13u
.ends
