`timescale 1ns / 1ps

// clk80 is defined on this cell's output, not on the divider flop, because the
// flow's clock-tree builder fails on a generated clock at a divider's own output
module naplo_clkgate (
  input  wire clk_in,
  output wire clk_out
);

`ifdef SYNTHESIS
  sg13g2_buf_4 buffer (.A(clk_in), .X(clk_out));
`else
  assign clk_out = clk_in;
`endif

endmodule
