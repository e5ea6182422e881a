`timescale 1ns / 1ps

// Loss of reference, seen from fb2. ref_toggle runs at clk80/8, so in lock it
// changes every four fb2 cycles whatever the phase between the two clocks.
// The flag clears only after two changes, which gives clk80 time to see it
// when the reference comes back.
module naplo_ref_watch #(
  parameter int LOR_CYCLES = 16
) (
  input  wire  fb2,
  input  wire  fb2_rst_n,
  input  wire  ref_toggle,
  output logic lor
);

  localparam int WIDTH = $clog2(LOR_CYCLES + 1);

  logic toggle_sync, toggle_last, changed, change_seen;
  logic [WIDTH-1:0] quiet;

  naplo_sync toggle_synchroniser (.clk(fb2), .rst_n(fb2_rst_n), .d(ref_toggle), .q(toggle_sync));

  assign changed = toggle_sync ^ toggle_last;

  always_ff @(posedge fb2 or negedge fb2_rst_n)
    if (!fb2_rst_n) begin
      toggle_last <= 1'b0;
      quiet       <= '0;
      lor         <= 1'b0;
      change_seen <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;

      if (changed)
        quiet <= '0;
      else if (quiet != WIDTH'(LOR_CYCLES))
        quiet <= quiet + 1'b1;

      if (!lor) begin
        change_seen <= 1'b0;
        if (!changed && quiet == WIDTH'(LOR_CYCLES - 1))
          lor <= 1'b1;
      end else if (changed) begin
        change_seen <= 1'b1;
        if (change_seen)
          lor <= 1'b0;
      end else if (quiet == WIDTH'(LOR_CYCLES - 1)) begin
        change_seen <= 1'b0;
      end
    end

endmodule
