module tiny(A, CLK, RST_N, EN, Y, Q);
  input [1:0] A;
  wire [1:0] A;
  input CLK;
  input RST_N;
  input EN;
  output Y;
  output [1:0] Q;
  wire [1:0] Q;
  wire _1_;
  wire \n[0].x ;
  wire q_n;
  wire spare;
  sg13g2_a21oi_1 _2_ (
    .B1(EN),
    .A2(A[1]),
    .Y(_1_),
    .A1(A[0])
  );
  sg13g2_inv_1 \gate[3].inv  (.A(_1_), .Y(\n[0].x ));
  /* flip-flop pins in the reverse of the kit's order */
  sg13g2_dfrbp_1 flop (
    .RESET_B(RST_N),
    .D(\n[0].x ),
    .CLK(CLK),
    .Q_N(q_n),
    .Q(Q[0])
  );
  sg13g2_dfrbp_1 tied (.CLK(CLK), .D(1'b1), .RESET_B(RST_N), .Q(Q[1]), .Q_N(spare));
  assign Y = _1_;
endmodule
