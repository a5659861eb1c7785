.subckt rowdec ra0 ra1 ra2 ra3 cs0 cs1 cs2 cs3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd vss
* address inverters
xira0p ra0b ra0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u    ; each drives two predecoder gates (2 um)
xira0n ra0b ra0 vss vss sg13_lv_nmos w=0.30u l=0.13u
xira1p ra1b ra1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xira1n ra1b ra1 vss vss sg13_lv_nmos w=0.30u l=0.13u
xira2p ra2b ra2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xira2n ra2b ra2 vss vss sg13_lv_nmos w=0.30u l=0.13u
xira3p ra3b ra3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xira3n ra3b ra3 vss vss sg13_lv_nmos w=0.30u l=0.13u

* low predecoder, gated by wlen
xpa0n1 pan0 wlen pa0s1 vss sg13_lv_nmos w=0.60u l=0.13u    ; three-high stack, wlen nearest the output because it arrives last
xpa0n2 pa0s1 ra1b pa0s2 vss sg13_lv_nmos w=0.60u l=0.13u
xpa0n3 pa0s2 ra0b vss vss sg13_lv_nmos w=0.60u l=0.13u
xpa0p1 pan0 wlen vdd vdd sg13_lv_pmos w=0.40u l=0.13u    ; sized for a balanced edge into the line driver
xpa0p2 pan0 ra1b vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpa0p3 pan0 ra0b vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpa0dp pa0 pan0 vdd vdd sg13_lv_pmos w=1.60u l=0.13u    ; about 37 fF, sixteen word-line gates (11 um) and 20 fF of line
xpa0dn pa0 pan0 vss vss sg13_lv_nmos w=1.00u l=0.13u
xpa1n1 pan1 wlen pa1s1 vss sg13_lv_nmos w=0.60u l=0.13u
xpa1n2 pa1s1 ra1b pa1s2 vss sg13_lv_nmos w=0.60u l=0.13u
xpa1n3 pa1s2 ra0 vss vss sg13_lv_nmos w=0.60u l=0.13u
xpa1p1 pan1 wlen vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpa1p2 pan1 ra1b vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpa1p3 pan1 ra0 vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpa1dp pa1 pan1 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xpa1dn pa1 pan1 vss vss sg13_lv_nmos w=1.00u l=0.13u
xpa2n1 pan2 wlen pa2s1 vss sg13_lv_nmos w=0.60u l=0.13u
xpa2n2 pa2s1 ra1 pa2s2 vss sg13_lv_nmos w=0.60u l=0.13u
xpa2n3 pa2s2 ra0b vss vss sg13_lv_nmos w=0.60u l=0.13u
xpa2p1 pan2 wlen vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpa2p2 pan2 ra1 vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpa2p3 pan2 ra0b vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpa2dp pa2 pan2 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xpa2dn pa2 pan2 vss vss sg13_lv_nmos w=1.00u l=0.13u
xpa3n1 pan3 wlen pa3s1 vss sg13_lv_nmos w=0.60u l=0.13u
xpa3n2 pa3s1 ra1 pa3s2 vss sg13_lv_nmos w=0.60u l=0.13u
xpa3n3 pa3s2 ra0 vss vss sg13_lv_nmos w=0.60u l=0.13u
xpa3p1 pan3 wlen vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpa3p2 pan3 ra1 vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpa3p3 pan3 ra0 vdd vdd sg13_lv_pmos w=0.40u l=0.13u
xpa3dp pa3 pan3 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xpa3dn pa3 pan3 vss vss sg13_lv_nmos w=1.00u l=0.13u

* high predecoder
xpb0n1 pbn0 ra3b pb0s1 vss sg13_lv_nmos w=0.50u l=0.13u    ; two-high stack off the wlen path, so smaller
xpb0n2 pb0s1 ra2b vss vss sg13_lv_nmos w=0.50u l=0.13u
xpb0p1 pbn0 ra3b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb0p2 pbn0 ra2b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb0dp pb0 pbn0 vdd vdd sg13_lv_pmos w=1.20u l=0.13u    ; the same load, and smaller than the low predecoder driver because it settles before wlen rises
xpb0dn pb0 pbn0 vss vss sg13_lv_nmos w=0.60u l=0.13u
xpb1n1 pbn1 ra3b pb1s1 vss sg13_lv_nmos w=0.50u l=0.13u
xpb1n2 pb1s1 ra2 vss vss sg13_lv_nmos w=0.50u l=0.13u
xpb1p1 pbn1 ra3b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb1p2 pbn1 ra2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb1dp pb1 pbn1 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xpb1dn pb1 pbn1 vss vss sg13_lv_nmos w=0.60u l=0.13u
xpb2n1 pbn2 ra3 pb2s1 vss sg13_lv_nmos w=0.50u l=0.13u
xpb2n2 pb2s1 ra2b vss vss sg13_lv_nmos w=0.50u l=0.13u
xpb2p1 pbn2 ra3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb2p2 pbn2 ra2b vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb2dp pb2 pbn2 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xpb2dn pb2 pbn2 vss vss sg13_lv_nmos w=0.60u l=0.13u
xpb3n1 pbn3 ra3 pb3s1 vss sg13_lv_nmos w=0.50u l=0.13u
xpb3n2 pb3s1 ra2 vss vss sg13_lv_nmos w=0.50u l=0.13u
xpb3p1 pbn3 ra3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb3p2 pbn3 ra2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpb3dp pb3 pbn3 vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xpb3dn pb3 pbn3 vss vss sg13_lv_nmos w=0.60u l=0.13u

* predecoded lines along the 16 rows
xwpa0 pa0 vss cparasitic c=20f
xwpa1 pa1 vss cparasitic c=20f
xwpa2 pa2 vss cparasitic c=20f
xwpa3 pa3 vss cparasitic c=20f
xwpb0 pb0 vss cparasitic c=20f
xwpb1 pb1 vss cparasitic c=20f
xwpb2 pb2 vss cparasitic c=20f
xwpb3 pb3 vss cparasitic c=20f
xwra0b ra0b vss cparasitic c=5f
xwra1b ra1b vss cparasitic c=5f
xwra2b ra2b vss cparasitic c=5f
xwra3b ra3b vss cparasitic c=5f

* word-line gates and drivers, wl(4r+g) = pa(r mod 4) and pb(r/4) and cs(g)
xw0n1 wlb0 pa0 w0s1 vss sg13_lv_nmos w=0.40u l=0.13u    ; three-high stack, narrow because sixteen of these gates load each predecoded line and column select
xw0n2 w0s1 pb0 w0s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw0n3 w0s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw0p1 wlb0 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw0p2 wlb0 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw0p3 wlb0 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw0dp wl0 wlb0 vdd vdd sg13_lv_pmos w=1.60u l=0.13u    ; four access gates and 10 fF, rise well inside 150 ps at ss
xw0dn wl0 wlb0 vss vss sg13_lv_nmos w=0.80u l=0.13u    ; fall within 150 ps at ss, and holds idle lines low
xw1n1 wlb1 pa0 w1s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw1n2 w1s1 pb0 w1s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw1n3 w1s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw1p1 wlb1 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw1p2 wlb1 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw1p3 wlb1 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw1dp wl1 wlb1 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw1dn wl1 wlb1 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw2n1 wlb2 pa0 w2s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw2n2 w2s1 pb0 w2s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw2n3 w2s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw2p1 wlb2 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw2p2 wlb2 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw2p3 wlb2 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw2dp wl2 wlb2 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw2dn wl2 wlb2 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw3n1 wlb3 pa0 w3s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw3n2 w3s1 pb0 w3s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw3n3 w3s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw3p1 wlb3 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw3p2 wlb3 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw3p3 wlb3 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw3dp wl3 wlb3 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw3dn wl3 wlb3 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw4n1 wlb4 pa1 w4s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw4n2 w4s1 pb0 w4s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw4n3 w4s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw4p1 wlb4 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw4p2 wlb4 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw4p3 wlb4 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw4dp wl4 wlb4 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw4dn wl4 wlb4 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw5n1 wlb5 pa1 w5s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw5n2 w5s1 pb0 w5s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw5n3 w5s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw5p1 wlb5 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw5p2 wlb5 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw5p3 wlb5 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw5dp wl5 wlb5 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw5dn wl5 wlb5 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw6n1 wlb6 pa1 w6s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw6n2 w6s1 pb0 w6s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw6n3 w6s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw6p1 wlb6 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw6p2 wlb6 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw6p3 wlb6 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw6dp wl6 wlb6 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw6dn wl6 wlb6 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw7n1 wlb7 pa1 w7s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw7n2 w7s1 pb0 w7s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw7n3 w7s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw7p1 wlb7 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw7p2 wlb7 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw7p3 wlb7 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw7dp wl7 wlb7 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw7dn wl7 wlb7 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw8n1 wlb8 pa2 w8s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw8n2 w8s1 pb0 w8s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw8n3 w8s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw8p1 wlb8 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw8p2 wlb8 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw8p3 wlb8 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw8dp wl8 wlb8 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw8dn wl8 wlb8 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw9n1 wlb9 pa2 w9s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw9n2 w9s1 pb0 w9s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw9n3 w9s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw9p1 wlb9 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw9p2 wlb9 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw9p3 wlb9 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw9dp wl9 wlb9 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw9dn wl9 wlb9 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw10n1 wlb10 pa2 w10s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw10n2 w10s1 pb0 w10s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw10n3 w10s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw10p1 wlb10 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw10p2 wlb10 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw10p3 wlb10 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw10dp wl10 wlb10 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw10dn wl10 wlb10 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw11n1 wlb11 pa2 w11s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw11n2 w11s1 pb0 w11s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw11n3 w11s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw11p1 wlb11 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw11p2 wlb11 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw11p3 wlb11 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw11dp wl11 wlb11 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw11dn wl11 wlb11 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw12n1 wlb12 pa3 w12s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw12n2 w12s1 pb0 w12s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw12n3 w12s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw12p1 wlb12 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw12p2 wlb12 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw12p3 wlb12 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw12dp wl12 wlb12 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw12dn wl12 wlb12 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw13n1 wlb13 pa3 w13s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw13n2 w13s1 pb0 w13s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw13n3 w13s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw13p1 wlb13 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw13p2 wlb13 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw13p3 wlb13 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw13dp wl13 wlb13 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw13dn wl13 wlb13 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw14n1 wlb14 pa3 w14s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw14n2 w14s1 pb0 w14s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw14n3 w14s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw14p1 wlb14 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw14p2 wlb14 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw14p3 wlb14 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw14dp wl14 wlb14 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw14dn wl14 wlb14 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw15n1 wlb15 pa3 w15s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw15n2 w15s1 pb0 w15s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw15n3 w15s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw15p1 wlb15 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw15p2 wlb15 pb0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw15p3 wlb15 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw15dp wl15 wlb15 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw15dn wl15 wlb15 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw16n1 wlb16 pa0 w16s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw16n2 w16s1 pb1 w16s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw16n3 w16s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw16p1 wlb16 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw16p2 wlb16 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw16p3 wlb16 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw16dp wl16 wlb16 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw16dn wl16 wlb16 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw17n1 wlb17 pa0 w17s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw17n2 w17s1 pb1 w17s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw17n3 w17s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw17p1 wlb17 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw17p2 wlb17 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw17p3 wlb17 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw17dp wl17 wlb17 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw17dn wl17 wlb17 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw18n1 wlb18 pa0 w18s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw18n2 w18s1 pb1 w18s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw18n3 w18s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw18p1 wlb18 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw18p2 wlb18 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw18p3 wlb18 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw18dp wl18 wlb18 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw18dn wl18 wlb18 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw19n1 wlb19 pa0 w19s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw19n2 w19s1 pb1 w19s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw19n3 w19s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw19p1 wlb19 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw19p2 wlb19 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw19p3 wlb19 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw19dp wl19 wlb19 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw19dn wl19 wlb19 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw20n1 wlb20 pa1 w20s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw20n2 w20s1 pb1 w20s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw20n3 w20s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw20p1 wlb20 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw20p2 wlb20 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw20p3 wlb20 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw20dp wl20 wlb20 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw20dn wl20 wlb20 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw21n1 wlb21 pa1 w21s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw21n2 w21s1 pb1 w21s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw21n3 w21s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw21p1 wlb21 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw21p2 wlb21 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw21p3 wlb21 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw21dp wl21 wlb21 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw21dn wl21 wlb21 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw22n1 wlb22 pa1 w22s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw22n2 w22s1 pb1 w22s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw22n3 w22s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw22p1 wlb22 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw22p2 wlb22 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw22p3 wlb22 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw22dp wl22 wlb22 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw22dn wl22 wlb22 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw23n1 wlb23 pa1 w23s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw23n2 w23s1 pb1 w23s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw23n3 w23s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw23p1 wlb23 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw23p2 wlb23 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw23p3 wlb23 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw23dp wl23 wlb23 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw23dn wl23 wlb23 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw24n1 wlb24 pa2 w24s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw24n2 w24s1 pb1 w24s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw24n3 w24s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw24p1 wlb24 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw24p2 wlb24 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw24p3 wlb24 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw24dp wl24 wlb24 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw24dn wl24 wlb24 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw25n1 wlb25 pa2 w25s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw25n2 w25s1 pb1 w25s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw25n3 w25s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw25p1 wlb25 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw25p2 wlb25 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw25p3 wlb25 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw25dp wl25 wlb25 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw25dn wl25 wlb25 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw26n1 wlb26 pa2 w26s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw26n2 w26s1 pb1 w26s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw26n3 w26s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw26p1 wlb26 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw26p2 wlb26 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw26p3 wlb26 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw26dp wl26 wlb26 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw26dn wl26 wlb26 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw27n1 wlb27 pa2 w27s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw27n2 w27s1 pb1 w27s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw27n3 w27s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw27p1 wlb27 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw27p2 wlb27 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw27p3 wlb27 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw27dp wl27 wlb27 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw27dn wl27 wlb27 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw28n1 wlb28 pa3 w28s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw28n2 w28s1 pb1 w28s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw28n3 w28s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw28p1 wlb28 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw28p2 wlb28 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw28p3 wlb28 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw28dp wl28 wlb28 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw28dn wl28 wlb28 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw29n1 wlb29 pa3 w29s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw29n2 w29s1 pb1 w29s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw29n3 w29s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw29p1 wlb29 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw29p2 wlb29 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw29p3 wlb29 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw29dp wl29 wlb29 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw29dn wl29 wlb29 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw30n1 wlb30 pa3 w30s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw30n2 w30s1 pb1 w30s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw30n3 w30s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw30p1 wlb30 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw30p2 wlb30 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw30p3 wlb30 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw30dp wl30 wlb30 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw30dn wl30 wlb30 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw31n1 wlb31 pa3 w31s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw31n2 w31s1 pb1 w31s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw31n3 w31s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw31p1 wlb31 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw31p2 wlb31 pb1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw31p3 wlb31 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw31dp wl31 wlb31 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw31dn wl31 wlb31 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw32n1 wlb32 pa0 w32s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw32n2 w32s1 pb2 w32s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw32n3 w32s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw32p1 wlb32 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw32p2 wlb32 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw32p3 wlb32 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw32dp wl32 wlb32 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw32dn wl32 wlb32 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw33n1 wlb33 pa0 w33s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw33n2 w33s1 pb2 w33s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw33n3 w33s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw33p1 wlb33 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw33p2 wlb33 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw33p3 wlb33 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw33dp wl33 wlb33 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw33dn wl33 wlb33 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw34n1 wlb34 pa0 w34s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw34n2 w34s1 pb2 w34s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw34n3 w34s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw34p1 wlb34 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw34p2 wlb34 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw34p3 wlb34 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw34dp wl34 wlb34 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw34dn wl34 wlb34 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw35n1 wlb35 pa0 w35s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw35n2 w35s1 pb2 w35s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw35n3 w35s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw35p1 wlb35 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw35p2 wlb35 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw35p3 wlb35 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw35dp wl35 wlb35 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw35dn wl35 wlb35 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw36n1 wlb36 pa1 w36s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw36n2 w36s1 pb2 w36s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw36n3 w36s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw36p1 wlb36 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw36p2 wlb36 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw36p3 wlb36 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw36dp wl36 wlb36 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw36dn wl36 wlb36 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw37n1 wlb37 pa1 w37s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw37n2 w37s1 pb2 w37s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw37n3 w37s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw37p1 wlb37 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw37p2 wlb37 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw37p3 wlb37 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw37dp wl37 wlb37 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw37dn wl37 wlb37 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw38n1 wlb38 pa1 w38s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw38n2 w38s1 pb2 w38s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw38n3 w38s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw38p1 wlb38 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw38p2 wlb38 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw38p3 wlb38 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw38dp wl38 wlb38 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw38dn wl38 wlb38 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw39n1 wlb39 pa1 w39s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw39n2 w39s1 pb2 w39s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw39n3 w39s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw39p1 wlb39 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw39p2 wlb39 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw39p3 wlb39 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw39dp wl39 wlb39 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw39dn wl39 wlb39 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw40n1 wlb40 pa2 w40s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw40n2 w40s1 pb2 w40s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw40n3 w40s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw40p1 wlb40 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw40p2 wlb40 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw40p3 wlb40 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw40dp wl40 wlb40 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw40dn wl40 wlb40 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw41n1 wlb41 pa2 w41s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw41n2 w41s1 pb2 w41s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw41n3 w41s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw41p1 wlb41 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw41p2 wlb41 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw41p3 wlb41 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw41dp wl41 wlb41 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw41dn wl41 wlb41 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw42n1 wlb42 pa2 w42s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw42n2 w42s1 pb2 w42s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw42n3 w42s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw42p1 wlb42 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw42p2 wlb42 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw42p3 wlb42 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw42dp wl42 wlb42 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw42dn wl42 wlb42 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw43n1 wlb43 pa2 w43s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw43n2 w43s1 pb2 w43s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw43n3 w43s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw43p1 wlb43 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw43p2 wlb43 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw43p3 wlb43 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw43dp wl43 wlb43 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw43dn wl43 wlb43 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw44n1 wlb44 pa3 w44s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw44n2 w44s1 pb2 w44s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw44n3 w44s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw44p1 wlb44 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw44p2 wlb44 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw44p3 wlb44 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw44dp wl44 wlb44 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw44dn wl44 wlb44 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw45n1 wlb45 pa3 w45s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw45n2 w45s1 pb2 w45s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw45n3 w45s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw45p1 wlb45 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw45p2 wlb45 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw45p3 wlb45 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw45dp wl45 wlb45 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw45dn wl45 wlb45 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw46n1 wlb46 pa3 w46s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw46n2 w46s1 pb2 w46s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw46n3 w46s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw46p1 wlb46 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw46p2 wlb46 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw46p3 wlb46 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw46dp wl46 wlb46 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw46dn wl46 wlb46 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw47n1 wlb47 pa3 w47s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw47n2 w47s1 pb2 w47s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw47n3 w47s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw47p1 wlb47 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw47p2 wlb47 pb2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw47p3 wlb47 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw47dp wl47 wlb47 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw47dn wl47 wlb47 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw48n1 wlb48 pa0 w48s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw48n2 w48s1 pb3 w48s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw48n3 w48s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw48p1 wlb48 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw48p2 wlb48 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw48p3 wlb48 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw48dp wl48 wlb48 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw48dn wl48 wlb48 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw49n1 wlb49 pa0 w49s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw49n2 w49s1 pb3 w49s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw49n3 w49s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw49p1 wlb49 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw49p2 wlb49 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw49p3 wlb49 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw49dp wl49 wlb49 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw49dn wl49 wlb49 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw50n1 wlb50 pa0 w50s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw50n2 w50s1 pb3 w50s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw50n3 w50s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw50p1 wlb50 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw50p2 wlb50 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw50p3 wlb50 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw50dp wl50 wlb50 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw50dn wl50 wlb50 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw51n1 wlb51 pa0 w51s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw51n2 w51s1 pb3 w51s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw51n3 w51s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw51p1 wlb51 pa0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw51p2 wlb51 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw51p3 wlb51 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw51dp wl51 wlb51 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw51dn wl51 wlb51 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw52n1 wlb52 pa1 w52s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw52n2 w52s1 pb3 w52s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw52n3 w52s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw52p1 wlb52 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw52p2 wlb52 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw52p3 wlb52 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw52dp wl52 wlb52 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw52dn wl52 wlb52 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw53n1 wlb53 pa1 w53s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw53n2 w53s1 pb3 w53s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw53n3 w53s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw53p1 wlb53 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw53p2 wlb53 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw53p3 wlb53 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw53dp wl53 wlb53 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw53dn wl53 wlb53 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw54n1 wlb54 pa1 w54s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw54n2 w54s1 pb3 w54s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw54n3 w54s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw54p1 wlb54 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw54p2 wlb54 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw54p3 wlb54 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw54dp wl54 wlb54 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw54dn wl54 wlb54 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw55n1 wlb55 pa1 w55s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw55n2 w55s1 pb3 w55s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw55n3 w55s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw55p1 wlb55 pa1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw55p2 wlb55 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw55p3 wlb55 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw55dp wl55 wlb55 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw55dn wl55 wlb55 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw56n1 wlb56 pa2 w56s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw56n2 w56s1 pb3 w56s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw56n3 w56s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw56p1 wlb56 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw56p2 wlb56 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw56p3 wlb56 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw56dp wl56 wlb56 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw56dn wl56 wlb56 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw57n1 wlb57 pa2 w57s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw57n2 w57s1 pb3 w57s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw57n3 w57s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw57p1 wlb57 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw57p2 wlb57 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw57p3 wlb57 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw57dp wl57 wlb57 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw57dn wl57 wlb57 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw58n1 wlb58 pa2 w58s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw58n2 w58s1 pb3 w58s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw58n3 w58s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw58p1 wlb58 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw58p2 wlb58 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw58p3 wlb58 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw58dp wl58 wlb58 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw58dn wl58 wlb58 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw59n1 wlb59 pa2 w59s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw59n2 w59s1 pb3 w59s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw59n3 w59s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw59p1 wlb59 pa2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw59p2 wlb59 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw59p3 wlb59 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw59dp wl59 wlb59 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw59dn wl59 wlb59 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw60n1 wlb60 pa3 w60s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw60n2 w60s1 pb3 w60s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw60n3 w60s2 cs0 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw60p1 wlb60 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw60p2 wlb60 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw60p3 wlb60 cs0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw60dp wl60 wlb60 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw60dn wl60 wlb60 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw61n1 wlb61 pa3 w61s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw61n2 w61s1 pb3 w61s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw61n3 w61s2 cs1 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw61p1 wlb61 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw61p2 wlb61 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw61p3 wlb61 cs1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw61dp wl61 wlb61 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw61dn wl61 wlb61 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw62n1 wlb62 pa3 w62s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw62n2 w62s1 pb3 w62s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw62n3 w62s2 cs2 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw62p1 wlb62 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw62p2 wlb62 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw62p3 wlb62 cs2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw62dp wl62 wlb62 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw62dn wl62 wlb62 vss vss sg13_lv_nmos w=0.80u l=0.13u
xw63n1 wlb63 pa3 w63s1 vss sg13_lv_nmos w=0.40u l=0.13u
xw63n2 w63s1 pb3 w63s2 vss sg13_lv_nmos w=0.40u l=0.13u
xw63n3 w63s2 cs3 vss vss sg13_lv_nmos w=0.40u l=0.13u
xw63p1 wlb63 pa3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw63p2 wlb63 pb3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw63p3 wlb63 cs3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xw63dp wl63 wlb63 vdd vdd sg13_lv_pmos w=1.60u l=0.13u
xw63dn wl63 wlb63 vss vss sg13_lv_nmos w=0.80u l=0.13u
.ends
