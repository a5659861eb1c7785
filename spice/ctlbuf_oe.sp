.subckt ctlbuf_oe oe_i sae_half_n oe vdd vss
* OE rises only once oe_i is high and an SAE pulse is halfway through, so in the first read after
* reset Q leaves high impedance after both DICE ports have written the word and before the next
* rising edge. The line's own feedback then holds OE high until oe_i falls in reset.
xodp sae_half sae_half_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u    ; minimum, since the long pulse-width stage drives it
xodn sae_half sae_half_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoin1 oeb oe_i oen vss sg13_lv_nmos w=1.2u l=0.13u    ; two-high stack into the 18 um driver
xoin2 oen sae_half vss vss sg13_lv_nmos w=1.2u l=0.13u
xoin3 oen oe vss vss sg13_lv_nmos w=1.2u l=0.13u
xoip1 oeb oe_i vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; pulls oeb up alone when oe_i falls in reset
xoip2 oep sae_half vdd vdd sg13_lv_pmos w=0.3u l=0.13u    ; only holds oeb high before the first pulse is halfway
xoip3 oeb oe oep vdd sg13_lv_pmos w=0.3u l=0.13u
xoop oe oeb vdd vdd sg13_lv_pmos w=12.0u l=0.13u ng=4    ; the oe gates of the four read paths, 142 um and about 310 fF, in about 0.3 ns at ss
xoon oe oeb vss vss sg13_lv_nmos w=6.0u l=0.13u ng=2
.ends
