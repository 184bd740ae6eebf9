module synth_tie (input wire clk, input wire d, output reg q, output wire [1:0] constant);
  always @(posedge clk)
    q <= d;
  assign constant = 2'b10;
endmodule
