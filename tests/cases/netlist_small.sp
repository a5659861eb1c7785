.subckt tiny clk rst_n en a0 a1 y q0 q1 vdd vss
x_2_ y a0 a1 en vdd vss sg13g2_a21oi_1
xgate3_inv n0_x y vdd vss sg13g2_inv_1
xflop q0 q_n clk n0_x rst_n vdd vss sg13g2_dfrbp_1
xtied q1 spare clk vdd rst_n vdd vss sg13g2_dfrbp_1
.ends
