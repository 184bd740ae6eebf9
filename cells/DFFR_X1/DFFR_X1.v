`timescale 1ns/1ps
module DFFR_X1 (D, CLK, RESET_B, Q, QN);
  input D, CLK, RESET_B;
  output Q, QN;
  reg state;
  wire low;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      state <= 1'b0;
    else
      state <= D;
  // A RESET_B that is low from time zero, or tied low, raises no edge, so the outputs also follow its
  // level, and low keeps its last known level for a release that finds the state unknown.
  assign low = RESET_B === 1'b0 ? 1'b1 : RESET_B === 1'b1 ? low : 1'b0;
  always @(posedge RESET_B)
    if (low && state === 1'bx)
      state <= 1'b0;
  assign Q = RESET_B ? state : 1'b0;
  assign QN = ~Q;
endmodule
