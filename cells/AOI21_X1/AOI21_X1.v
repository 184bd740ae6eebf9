`timescale 1ns/1ps
module AOI21_X1 (A1, A2, B, Y);
  input A1, A2, B;
  output Y;
  assign Y = ~((A1 & A2) | B);
endmodule
