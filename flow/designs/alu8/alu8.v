module alu8 (
    input  wire       clk,
    input  wire       enable,
    input  wire [1:0] op,
    input  wire [7:0] a,
    input  wire [7:0] b,
    output reg  [7:0] result,
    output reg        carry,
    output reg  [7:0] count,
    output wire [3:0] version
);

  // operands and operation, registered on plain flip-flops
  reg [7:0] a_q, b_q;
  reg [1:0] op_q;

  always @(posedge clk) begin
    a_q <= a;
    b_q <= b;
    op_q <= op;
  end

  // add, subtract, and, xor
  wire [8:0] sum = {1'b0, a_q} + {1'b0, b_q};
  wire [8:0] difference = {1'b0, a_q} - {1'b0, b_q};

  always @(posedge clk)
    case (op_q)
      2'd0: {carry, result} <= sum;
      2'd1: {carry, result} <= difference;
      2'd2: {carry, result} <= {1'b0, a_q & b_q};
      default: {carry, result} <= {1'b0, a_q ^ b_q};
    endcase

  // counter with an enable and without reset
  always @(posedge clk)
    if (enable)
      count <= count + 8'd1;

  assign version = 4'b1010;

endmodule
