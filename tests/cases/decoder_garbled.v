// decoder_garbled.v  a gate-level netlist cut off inside an instance

module decoder_garbled(A, Y);
  input A;
  output Y;
  sg13g2_inv_1 _1_ (
    .A(A),
    .Y(
