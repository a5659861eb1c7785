.subckt ctlbuf_sae sae_i sae sae_half_n vdd vss
* pulse width chain, inverting
xsd1p sae_half_n sae_i vdd vdd sg13_lv_pmos w=0.30u l=0.82u    ; two long stages set the pulse width w, this one a little shorter for the oe tap it drives
xsd1n sae_half_n sae_i vss vss sg13_lv_nmos w=0.15u l=0.82u
xsd2p sd2 sae_half_n vdd vdd sg13_lv_pmos w=0.30u l=0.90u    ; sets w near 1.1 ns at ss
xsd2n sd2 sae_half_n vss vss sg13_lv_nmos w=0.15u l=0.90u
xsd3p sd3 sd2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u    ; restores a sharp edge at the end of the pulse
xsd3n sd3 sd2 vss vss sg13_lv_nmos w=0.30u l=0.13u

* pulse
xsnn1 snb sae_i sns vss sg13_lv_nmos w=1.2u l=0.13u    ; two-high stack into the 7.5 um driver, level input nearest the output because it starts the pulse
xsnn2 sns sd3 vss vss sg13_lv_nmos w=1.2u l=0.13u
xsnp1 snb sae_i vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xsnp2 snb sd3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u
xsop sae snb vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=2    ; drives about 70 fF, the gates of 8 sense amplifiers (two 1.0 um isolation devices, a 1.5 um tail and an sae inverter each, about 35 um) and 15 fF of wire
xson sae snb vss vss sg13_lv_nmos w=2.5u l=0.13u
.ends
