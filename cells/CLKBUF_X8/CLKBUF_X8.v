`timescale 1ns/1ps
module CLKBUF_X8 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule
