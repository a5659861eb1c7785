.subckt refpath dl dlb sae oe q vdd vss
* sense amplifier
xsa dl dlb sae t f vdd vss sa

* latch with the dice inverter sizes
xp0 l lb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn0 l lb vss vss sg13_lv_nmos w=0.15u l=0.13u
xp1 lb l vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn1 lb l vss vss sg13_lv_nmos w=0.15u l=0.13u

* port onto l, the dice port devices
* The port takes the data swapped, so l holds the inverse of the bit and the single inverting stage gives q the same polarity as the read path.
xfn fb f vss vss sg13_lv_nmos w=2.0u l=0.13u
xfp fb f vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xwp l fb vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=2
xwn l t vss vss sg13_lv_nmos w=3.0u l=0.13u

* oe inverter
xoen oeb oe vss vss sg13_lv_nmos w=0.3u l=0.13u
xoep oeb oe vdd vdd sg13_lv_pmos w=0.4u l=0.13u

* oe-gated inverter with the einvn_2 widths
xpe pe oeb vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xpa q l pe vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xne ne oe vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xna q l ne vss sg13_lv_nmos w=1.48u l=0.13u ng=2

* wire loads
xct t vss cparasitic c=2f
xcf f vss cparasitic c=2f
xcl l vss cparasitic c=2f
xcoeb oeb vss cparasitic c=1f
xcfb fb vss cparasitic c=0.5f
.ends
