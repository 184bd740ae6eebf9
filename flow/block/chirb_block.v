module chirb_block (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       enable,
    input  wire       shift_in,
    output reg  [7:0] count,
    output reg  [7:0] shift,
    output reg  [3:0] sample,
    output reg        probe,
    output wire [3:0] version,
    output wire [1:0] spare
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

  // one instance of each cell that synthesis may leave out, in a chain that a plain flip-flop captures;
  // the constant on the mux's A1 takes a TIELO
  wire [7:0] chain;

  INV_X2    chain_inv_x2    (.A(count[0]), .Y(chain[0]));
  INV_X4    chain_inv_x4    (.A(chain[0]), .Y(chain[1]));
  NOR2_X1   chain_nor2_x1   (.A(chain[1]), .B(shift[0]), .Y(chain[2]));
  AOI21_X1  chain_aoi21_x1  (.A1(chain[2]), .A2(count[1]), .B(shift[1]), .Y(chain[3]));
  MUX2_X1   chain_mux2_x1   (.A0(chain[3]), .A1(1'b0), .S(enable), .X(chain[4]));
  BUF_X2    chain_buf_x2    (.A(chain[4]), .Y(chain[5]));
  CLKBUF_X8 chain_clkbuf_x8 (.A(chain[5]), .Y(chain[6]));
  CLKBUF_X4 chain_clkbuf_x4 (.A(chain[6]), .Y(chain[7]));

  always @(posedge clk)
    probe <= chain[7];

  // a constant, held by TIEHI and TIELO
  assign version = 4'b0101;

  // spare inverters for later metal fixes, their inputs held low by TIELO and their outputs brought out,
  // so that the floorplan's eliminate_dead_logic keeps them
  INV_X2 spare_inv_x2 (.A(1'b0), .Y(spare[0]));
  INV_X4 spare_inv_x4 (.A(1'b0), .Y(spare[1]));

endmodule
