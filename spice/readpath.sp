.subckt readpath dl dlb sae oe q vdd vss
* twin sense amplifiers
xsaa dl dlb sae at af vdd vss sa
xsab dl dlb sae bt bf vdd vss sa

* dice
xdice at af bt bf sae n0 n1 n2 n3 vdd vss dice

* stage 1
* C1a and C1b are never disabled, so they are built here as two-high C-elements without the enable devices of celem.
xc1ap0 c1ap n0 vdd vdd sg13_lv_pmos w=2.2u l=0.13u
xc1ap1 c1a n2 c1ap vdd sg13_lv_pmos w=2.2u l=0.13u
xc1an1 c1a n2 c1an vss sg13_lv_nmos w=2.2u l=0.13u   ; as wide as the PMOS, because the rising edge of q is the slower one
xc1an0 c1an n0 vss vss sg13_lv_nmos w=2.2u l=0.13u
xc1bp0 c1bp n2 vdd vdd sg13_lv_pmos w=2.2u l=0.13u
xc1bp1 c1b n0 c1bp vdd sg13_lv_pmos w=2.2u l=0.13u
xc1bn1 c1b n0 c1bn vss sg13_lv_nmos w=2.2u l=0.13u
xc1bn0 c1bn n2 vss vss sg13_lv_nmos w=2.2u l=0.13u

* stage 1 keepers
xka0n c1ak c1a vss vss sg13_lv_nmos w=0.15u l=0.13u
xka0p c1ak c1a vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xka1n c1a c1ak vss vss sg13_lv_nmos w=0.15u l=0.5u    ; long, so c1a flips against it with little delay
xka1p c1a c1ak vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xkb0n c1bk c1b vss vss sg13_lv_nmos w=0.15u l=0.13u
xkb0p c1bk c1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xkb1n c1b c1bk vss vss sg13_lv_nmos w=0.15u l=0.5u
xkb1p c1b c1bk vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* oe inverter
xoen oeb oe vss vss sg13_lv_nmos w=0.5u l=0.13u
xoep oeb oe vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* q driver
xc2 c1a c1b oe oeb q vdd vss celem wn=2.2u wp=3.9u    ; three-high stacks at 1.5 and 1.75 times the einvn_2 widths

* wire loads
xcat at vss cparasitic c=3f
xcaf af vss cparasitic c=3f
xcbt bt vss cparasitic c=3f
xcbf bf vss cparasitic c=3f
xcn0 n0 vss cparasitic c=2f
xcn2 n2 vss cparasitic c=2f
xcc1a c1a vss cparasitic c=3f
xcc1b c1b vss cparasitic c=3f
xcoeb oeb vss cparasitic c=2f
xcc1ap c1ap vss cparasitic c=0.5f
xcc1an c1an vss cparasitic c=0.5f
xcc1bp c1bp vss cparasitic c=0.5f
xcc1bn c1bn vss cparasitic c=0.5f
.ends
