.subckt readpath dl dlb sae oe q vdd vss
* twin sense amplifiers
xsaa dl dlb sae at af vdd vss sa
xsab dl dlb sae bt bf vdd vss sa

* dice
xdice at af bt bf n0 n1 n2 n3 vdd vss dice

* oe inverters, one for each c-element so that one strike reaches one enable
xoean oeba oe vss vss sg13_lv_nmos w=2.0u l=0.13u    ; holds its enable low against the 0.27 mA peak of a strike at ss, at no switching cost while reading
xoeap oeba oe vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xoebn oebb oe vss vss sg13_lv_nmos w=2.0u l=0.13u
xoebp oebb oe vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xoeqn oebq oe vss vss sg13_lv_nmos w=2.0u l=0.13u
xoeqp oebq oe vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* stage 1, inputs in opposite stack order
xc1a n0 n2 oe oeba c1a vdd vss celem wn=2.6u wp=3.4u wen=8.0u wep=12.0u ngn=2 ngp=2 ngen=4 ngep=4    ; fast edges into c2, nmos 2.6 um so that Q rises about as late as it falls at ss, rails three times wider since they cost no switching
xc1b n2 n0 oe oebb c1b vdd vss celem wn=2.6u wp=3.4u wen=8.0u wep=12.0u ngn=2 ngp=2 ngen=4 ngep=4

* stage 1 keepers
xka0n c1ak c1a vss vss sg13_lv_nmos w=0.15u l=0.13u
xka0p c1ak c1a vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xka1n c1a c1ak vss vss sg13_lv_nmos w=0.15u l=0.5u    ; long, so c1a flips against it with little delay
xka1p c1a c1ak vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xkb0n c1bk c1b vss vss sg13_lv_nmos w=0.15u l=0.13u
xkb0p c1bk c1b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xkb1n c1b c1bk vss vss sg13_lv_nmos w=0.15u l=0.5u
xkb1p c1b c1bk vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* q driver
xc2 c1a c1b oe oebq q vdd vss celem wn=3.4u wp=5.0u wen=10.0u wep=15.0u ngn=2 ngp=2 ngen=4 ngep=5    ; three-high stacks about twice the einvn_2 strength

* q keeper from the dice, gated by OE so that Q stays undriven in reset
* A strike on C1a or C1b during Q's transition leaves C2 off with Q near VDD/2. The keeper is a C-element of N1 and N3, which flip ahead of the midpoint of Q's edge, so it finishes the edge, and a strike on one of them only turns it off.
xkq n1 n3 oe oebq q vdd vss celem wn=0.2u wp=0.4u wen=0.5u wep=1.0u    ; about 17 uA at ss, a twelfth of c2, which still finishes a stopped edge and loads n1, n3 and q least
.ends
