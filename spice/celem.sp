.subckt celem a b oe oeb y vdd vss wn=1.0u wp=1.5u
* pull-up stack
xpe pe oeb vdd vdd sg13_lv_pmos w={wp} l=0.13u        ; enable at the rail, so a disabled output leaves no inner node on y
xpa pa a pe vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b pa vdd sg13_lv_pmos w={wp} l=0.13u

* pull-down stack
xne ne oe vss vss sg13_lv_nmos w={wn} l=0.13u
xna na a ne vss sg13_lv_nmos w={wn} l=0.13u
xnb y b na vss sg13_lv_nmos w={wn} l=0.13u

* wire loads
xcpe pe vss cparasitic c=0.5f
xcpa pa vss cparasitic c=0.5f
xcne ne vss cparasitic c=0.5f
xcna na vss cparasitic c=0.5f
.ends
