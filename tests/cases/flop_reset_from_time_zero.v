`timescale 1ns/1ps
module bench;
  wire tied_low;
  reg d = 1'b1, clk = 1'b0;
  reg reset_b = 1'b0;
  reg unknown_reset_b;
  wire tied_q, tied_qn, q, qn, unknown_q, unknown_qn;

  TIELO tie (.Y(tied_low));
  DFFR_X1 tied (.D(d), .CLK(clk), .RESET_B(tied_low), .Q(tied_q), .QN(tied_qn));
  DFFR_X1 initialised (.D(d), .CLK(clk), .RESET_B(reset_b), .Q(q), .QN(qn));
  DFFR_X1 unknown (.D(d), .CLK(clk), .RESET_B(unknown_reset_b), .Q(unknown_q), .QN(unknown_qn));

  initial begin
    #5 $display("tied %b %b", tied_q, tied_qn);
    $display("initialised %b %b", q, qn);
    reset_b = 1'b1;
    unknown_reset_b = 1'b1;
    #5 $display("released %b %b", q, qn);
    $display("unknown %b %b", unknown_q, unknown_qn);
    clk = 1'b1;
    #5 $display("clocked %b %b", q, qn);
    $finish;
  end
endmodule
