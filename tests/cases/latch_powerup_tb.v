// ----------------------------------------------------------------------------
// tests/cases/latch_powerup_tb.v
// Latch model held closed from time zero
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module latch_powerup_tb;
  reg  D, CK;
  wire Q, Q_N;

  `LATCH dut (.D(D), .D_N(~D), .CK(CK), .CK_N(~CK), .Q(Q), .Q_N(Q_N), .VBN(1'b1));

  // closed with D high, then low, then opened and closed again
  initial begin
    CK = 1'b0;
    D  = 1'b1;
    #1000 $display("closed %b %b", Q, Q_N);
    D = 1'b0;
    #1000 $display("closed %b %b", Q, Q_N);
    CK = 1'b1;
    #1000 $display("open %b %b", Q, Q_N);
    CK = 1'b0;
    D  = 1'b1;
    #1000 $display("held %b %b", Q, Q_N);
    $finish;
  end
endmodule
