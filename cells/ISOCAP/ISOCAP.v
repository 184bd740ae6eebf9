`timescale 1ns/1ps
module ISOCAP ();
endmodule
