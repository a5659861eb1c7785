.subckt ctlbuf_oe oe_i sae_end_n oe vdd vss
* OE rises only once oe_i is high and an SAE pulse has ended, so in the first read after reset
* Q leaves high impedance after both DICE ports have written the word. The line's own feedback
* then holds OE high until oe_i falls in reset.
xodp sae_done sae_end_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u    ; minimum, so the end of the sae pulse slows little
xodn sae_done sae_end_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xoin1 oeb oe_i oen vss sg13_lv_nmos w=0.60u l=0.13u    ; two-high stack into the driver
xoin2 oen sae_done vss vss sg13_lv_nmos w=0.60u l=0.13u
xoin3 oen oe vss vss sg13_lv_nmos w=0.60u l=0.13u
xoip1 oeb oe_i vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; pulls oeb up alone when oe_i falls in reset
xoip2 oep sae_done vdd vdd sg13_lv_pmos w=0.30u l=0.13u    ; only holds oeb high before the first pulse ends
xoip3 oeb oe oep vdd sg13_lv_pmos w=0.30u l=0.13u
xoop oe oeb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2    ; drives the oe gates of the four read paths, 142 um and about 310 fF, once after reset
xoon oe oeb vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends
