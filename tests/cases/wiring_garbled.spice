* a capacitor with its value cut off
.subckt small a b vss
Cw0 a b 2e-15
Cw1 a vss
.ends
