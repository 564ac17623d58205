// decoder_gates.v  hand-written gate-level case for verilog_to_spice.tcl
/* two flops, a tie cell and escaped names */

module decoder_gates(CLK, RST_N, A, B, Y, YN);
  input CLK;
  wire CLK;
  input RST_N;
  input A;
  input B;
  output Y;
  output YN;
  wire [1:0] state;
  wire \state_q[0] ;
  wire \$abc$12$n7 ;
  wire _3_;
  wire high;
  wire Net;
  wire net;

  sg13g2_nand2_1 _1_ (
    .Y(\$abc$12$n7 ),
    .B(B),
    .A(A)
  );
  sg13g2_inv_1 \inv$clk (
    .A(CLK),
    .Y(_3_)
  );
  sg13g2_dfrbpq_1 _4_ (
    .RESET_B(RST_N),
    .D(\$abc$12$n7 ),
    .CLK(_3_),
    .Q(state[1])
  );
  sg13g2_tiehi _5_ (
    .L_HI(high)
  );
  sg13g2_dfrbp_1 \state_reg[0] (
    .CLK(CLK), .D(high), .RESET_B(RST_N),
    .Q(\state_q[0] ), .Q_N(Net)
  );
  sg13g2_a21oi_1 _6_ (.A1(state[1]), .A2(\state_q[0] ), .B1(1'b0), .Y(net));
  sg13g2_buf_1 _7_ (.A(net), .X(state[0]));
  sg13g2_inv_1 _8_ (.A(Net), .Y(YN));
  assign Y = state[0];
endmodule
