`timescale 1ns/1ps
module NAND2_X1 (A1, A2, Y);
  input A1, A2;
  output Y;
  assign Y = ~(A1 & A2);
endmodule
