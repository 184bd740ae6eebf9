module chirb_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       enable,
    input  wire       shift_in,
    output reg  [7:0] count,
    output reg  [7:0] shift,
    output reg  [3:0] sample,
    output wire [3:0] version,
    output wire [2:0] spare
);

  // counter, cleared by rst_n
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= 8'd0;
    else if (enable)
      count <= count + 8'd1;

  // shift register, with the counter's carry entering it
  wire shift_next = shift_in ^ (enable & (&count));

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      shift <= 8'd0;
    else
      shift <= {shift[6:0], shift_next};

  // plain flip-flops without reset, which take DFFR_X1 with RESET_B on a TIEHI
  always @(posedge clk)
    sample <= shift[7:4] ^ count[7:4];

  // a constant, held by TIEHI and TIELO
  assign version = 4'b0101;

  // spare inverters for later metal fixes, their inputs held low by TIELO and their outputs brought out,
  // so that the floorplan's eliminate_dead_logic keeps them
  INV_X2 spare_inv_x2 (.A(1'b0), .Y(spare[0]));
  INV_X4 spare_inv_x4 (.A(1'b0), .Y(spare[1]));

  // clock-tree synthesis builds its tree of CLKBUF_X8, so the spare clock buffer is the block's CLKBUF_X4
  CLKBUF_X4 spare_clkbuf_x4 (.A(1'b0), .Y(spare[2]));

endmodule
