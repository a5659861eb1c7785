.subckt celem a b oe oeb y vdd vss wn=1.0u wp=1.5u wen=2.0u wep=3.0u ngn=1 ngp=1 ngen=1 ngep=1
* pull-up stack
xpe pe oeb vdd vdd sg13_lv_pmos w={wep} l=0.13u ng={ngep}    ; enable at the rail and wide, since its gate is still while reading
xpa pa a pe vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xpb y b pa vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}

* pull-down stack
xne ne oe vss vss sg13_lv_nmos w={wen} l=0.13u ng={ngen}
xna na a ne vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xnb y b na vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}

* clamps on the inner nodes
* Each inner node gets a junction of the other polarity from an off device, because a strike drives a node that floats between two off devices of one polarity far past the rail.
xjpe pe vss vss vss sg13_lv_nmos w=0.15u l=0.13u
xjpa pa vss vss vss sg13_lv_nmos w=0.15u l=0.13u
xjne ne vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xjna na vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u
.ends
