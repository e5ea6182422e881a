`timescale 1ns / 1ps

module naplo_sync #(
  parameter bit RESET_VALUE = 1'b0
) (
  input  wire  clk,
  input  wire  rst_n,
  input  wire  d,
  output logic q
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= RESET_VALUE;
      q    <= RESET_VALUE;
    end else begin
      meta <= d;
      q    <= meta;
    end

endmodule
