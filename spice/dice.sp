.subckt dice at af bt bf sae n0 n1 n2 n3 vdd vss
* storage cells
xp0 n0 n3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u         ; weak against the port stacks, so a write lands in one stage delay
xn0 n0 n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp1 n1 n0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn1 n1 n2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn2 n2 n3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp3 n3 n2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn3 n3 n0 vss vss sg13_lv_nmos w=0.15u l=0.13u

* port enables
xsaean saeba sae vss vss sg13_lv_nmos w=1.0u l=0.13u   ; one for each port, so a strike on one enable opens one port
xsaeap saeba sae vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xsaebn saebb sae vss vss sg13_lv_nmos w=1.0u l=0.13u
xsaebp saebb sae vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xatn atb at vss vss sg13_lv_nmos w=1.5u l=0.13u
xatp atb at vdd vdd sg13_lv_pmos w=0.75u l=0.13u       ; fast fall starts the pull-up of n0
xbtn btb bt vss vss sg13_lv_nmos w=1.5u l=0.13u
xbtp btb bt vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* port a onto n0
xwpa0 wpa saeba vdd vdd sg13_lv_pmos w=7.0u l=0.13u     ; two PMOS in series, sized to bring the rising edge of n0 close to the falling one
xwpa1 n0 atb wpa vdd sg13_lv_pmos w=7.0u l=0.13u
xwna0 n0 af wna vss sg13_lv_nmos w=3.0u l=0.13u       ; sets the falling edge of n0 against c1a, c1b and the port drains
xwna1 wna sae vss vss sg13_lv_nmos w=3.0u l=0.13u

* port b onto n2
xwpb0 wpb saebb vdd vdd sg13_lv_pmos w=7.0u l=0.13u
xwpb1 n2 btb wpb vdd sg13_lv_pmos w=7.0u l=0.13u
xwnb0 n2 bf wnb vss sg13_lv_nmos w=3.0u l=0.13u
xwnb1 wnb sae vss vss sg13_lv_nmos w=3.0u l=0.13u

* wire loads
xc0 n0 vss cparasitic c=1f
xc1 n1 vss cparasitic c=1f
xc2 n2 vss cparasitic c=1f
xc3 n3 vss cparasitic c=1f
xcsaeba saeba vss cparasitic c=1f
xcsaebb saebb vss cparasitic c=1f
.ends
