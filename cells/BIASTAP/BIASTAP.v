`timescale 1ns/1ps
module BIASTAP ();
endmodule
