`timescale 1ns/1ps
module MUX2_X1 (A0, A1, S, X);
  input A0, A1, S;
  output X;
  assign X = S ? A1 : A0;
endmodule
