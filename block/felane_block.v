// ----------------------------------------------------------------------------
// block/felane_block.v
// Routed block of every row cell
// ----------------------------------------------------------------------------
//
// Two rows of twelve lanes, each with a lane_tap at both ends and in lane 6. Two cml_buf_x1 form a chain
// from A, A_N into one cml_buf_x2, which drives the inputs of four more
// cml_buf_x1; their outputs leave at Y to Y3. An hbt_latch takes LD, LD_N
// on the clock of the first buffer's outputs and drives LQ, LQ_N. A
// qcml_latch, two rows tall, takes MD, MD_N on the L2 clock MCK, MCK_N from
// outside and drives MQ, MQ_N; it is placed against the hbt_latch, whose
// clock pins lie on the same tracks. One bias_mirror makes VBN for every
// cell, from the 50 uA reference that enters at the VBN pin.
// Single-bit wires only, because escaped bus names are merged by netgen.

module felane_block (A, A_N, LD, LD_N, MD, MD_N, MCK, MCK_N, VBN, Y, Y_N, Y1, Y1_N, Y2, Y2_N,
                    Y3, Y3_N, LQ, LQ_N, MQ, MQ_N);
  input  A;
  input  A_N;
  input  LD;
  input  LD_N;
  input  MD;
  input  MD_N;
  input  MCK;
  input  MCK_N;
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
  output MQ;
  output MQ_N;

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

  // MOS-clocked latch beside it
  qcml_latch mlat0 (.D(MD), .D_N(MD_N), .CK(MCK), .CK_N(MCK_N), .Q(MQ), .Q_N(MQ_N), .VBN(VBN));

  // bias
  bias_mirror bias0 (.VBN(VBN));

  // taps at both ends and in the middle of each row
  lane_tap tap0_left  (.VBN(VBN));
  lane_tap tap0_mid   (.VBN(VBN));
  lane_tap tap0_right (.VBN(VBN));
  lane_tap tap1_left  (.VBN(VBN));
  lane_tap tap1_mid   (.VBN(VBN));
  lane_tap tap1_right (.VBN(VBN));
endmodule
