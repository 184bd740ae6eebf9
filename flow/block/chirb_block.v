module chirb_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       enable,
    input  wire       shift_in,
    output reg  [7:0] count,
    output reg  [7:0] shift
);

  // clock tree: a root CLKBUF_X4 drives four, and each of those clocks four registers
  wire clk_root, clk_leaf0, clk_leaf1, clk_leaf2, clk_leaf3;

  CLKBUF_X4 clk_buf_root (.A(clk), .Y(clk_root));
  CLKBUF_X4 clk_buf_0 (.A(clk_root), .Y(clk_leaf0));
  CLKBUF_X4 clk_buf_1 (.A(clk_root), .Y(clk_leaf1));
  CLKBUF_X4 clk_buf_2 (.A(clk_root), .Y(clk_leaf2));
  CLKBUF_X4 clk_buf_3 (.A(clk_root), .Y(clk_leaf3));

  // counter
  wire [7:0] count_next = enable ? count + 8'd1 : count;

  always @(posedge clk_leaf0 or negedge rst_n)
    if (!rst_n)
      count[3:0] <= 4'd0;
    else
      count[3:0] <= count_next[3:0];

  always @(posedge clk_leaf1 or negedge rst_n)
    if (!rst_n)
      count[7:4] <= 4'd0;
    else
      count[7:4] <= count_next[7:4];

  // shift register, with the counter's carry entering it
  wire shift_next = shift_in ^ (enable & (&count));

  always @(posedge clk_leaf2 or negedge rst_n)
    if (!rst_n)
      shift[3:0] <= 4'd0;
    else
      shift[3:0] <= {shift[2:0], shift_next};

  always @(posedge clk_leaf3 or negedge rst_n)
    if (!rst_n)
      shift[7:4] <= 4'd0;
    else
      shift[7:4] <= shift[6:3];

endmodule
