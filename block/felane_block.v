// ----------------------------------------------------------------------------
// block/felane_block.v
// Routed block of every row cell
// ----------------------------------------------------------------------------
//
// Two rows, each with a lane_tap at both ends. Six cml_buf_x1 form one
// chain from A, A_N to Y, Y_N; the placer puts them in the lower row and
// the upper, flipped one. One bias_mirror makes VBN for every cell, from
// the 50 uA reference that enters at the VBN pin. Single-bit wires only,
// because escaped bus names are merged by netgen.

module felane_block (A, A_N, VBN, Y, Y_N);
  input  A;
  input  A_N;
  input  VBN;
  output Y;
  output Y_N;

  wire s0, s0_n, s1, s1_n, s2, s2_n, s3, s3_n, s4, s4_n;

  // buffer chain
  cml_buf_x1 buf0 (.A(A),  .A_N(A_N),  .Y(s0), .Y_N(s0_n), .VBN(VBN));
  cml_buf_x1 buf1 (.A(s0), .A_N(s0_n), .Y(s1), .Y_N(s1_n), .VBN(VBN));
  cml_buf_x1 buf2 (.A(s1), .A_N(s1_n), .Y(s2), .Y_N(s2_n), .VBN(VBN));
  cml_buf_x1 buf3 (.A(s2), .A_N(s2_n), .Y(s3), .Y_N(s3_n), .VBN(VBN));
  cml_buf_x1 buf4 (.A(s3), .A_N(s3_n), .Y(s4), .Y_N(s4_n), .VBN(VBN));
  cml_buf_x1 buf5 (.A(s4), .A_N(s4_n), .Y(Y),  .Y_N(Y_N),  .VBN(VBN));

  // bias
  bias_mirror bias0 (.VBN(VBN));

  // taps at both ends of each row
  lane_tap tap0_left  (.VBN(VBN));
  lane_tap tap0_right (.VBN(VBN));
  lane_tap tap1_left  (.VBN(VBN));
  lane_tap tap1_right (.VBN(VBN));
endmodule
