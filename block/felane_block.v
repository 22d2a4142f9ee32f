// ----------------------------------------------------------------------------
// block/felane_block.v
// Routed block of every row cell
// ----------------------------------------------------------------------------
//
// Two rows, each with a lane_tap at both ends. Two cml_buf_x1 form a chain
// from A, A_N into one cml_buf_x2, which drives the inputs of four more
// cml_buf_x1; their outputs leave at Y to Y3. An hbt_latch takes LD, LD_N
// on the clock of the first buffer's outputs and drives LQ, LQ_N. One
// bias_mirror makes VBN for every cell, from the 50 uA reference that enters
// at the VBN pin.
// Single-bit wires only, because escaped bus names are merged by netgen.

module felane_block (A, A_N, LD, LD_N, VBN, Y, Y_N, Y1, Y1_N, Y2, Y2_N, Y3, Y3_N, LQ, LQ_N);
  input  A;
  input  A_N;
  input  LD;
  input  LD_N;
  input  VBN;
  output Y;
  output Y_N;
  output Y1;
  output Y1_N;
  output Y2;
  output Y2_N;
  output Y3;
  output Y3_N;
  output LQ;
  output LQ_N;

  wire s0, s0_n, s1, s1_n, d, d_n;

  // buffer chain
  cml_buf_x1 buf0 (.A(A),  .A_N(A_N),  .Y(s0), .Y_N(s0_n), .VBN(VBN));
  cml_buf_x1 buf1 (.A(s0), .A_N(s0_n), .Y(s1), .Y_N(s1_n), .VBN(VBN));

  // driver of four inputs
  cml_buf_x2 drv0 (.A(s1), .A_N(s1_n), .Y(d), .Y_N(d_n), .VBN(VBN));

  cml_buf_x1 load0 (.A(d), .A_N(d_n), .Y(Y),  .Y_N(Y_N),  .VBN(VBN));
  cml_buf_x1 load1 (.A(d), .A_N(d_n), .Y(Y1), .Y_N(Y1_N), .VBN(VBN));
  cml_buf_x1 load2 (.A(d), .A_N(d_n), .Y(Y2), .Y_N(Y2_N), .VBN(VBN));
  cml_buf_x1 load3 (.A(d), .A_N(d_n), .Y(Y3), .Y_N(Y3_N), .VBN(VBN));

  // latch, clocked from the first buffer
  hbt_latch lat0 (.D(LD), .D_N(LD_N), .CK(s0), .CK_N(s0_n), .Q(LQ), .Q_N(LQ_N), .VBN(VBN));

  // bias
  bias_mirror bias0 (.VBN(VBN));

  // taps at both ends of each row
  lane_tap tap0_left  (.VBN(VBN));
  lane_tap tap0_right (.VBN(VBN));
  lane_tap tap1_left  (.VBN(VBN));
  lane_tap tap1_right (.VBN(VBN));
endmodule
