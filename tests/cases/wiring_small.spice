* three nets and ground, extracted by Magic
.subckt small a b y vdd vss
X0 y a vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 a b 2e-15
Cw1 a vss 1.5f
Cw2 b y 0.25e-15
Cw3 y vss 4.0e-15
C4 vdd y 0.001p
.ends
