`timescale 1ns / 1ps

// Counts both edges of fb2 while the clk80 window is open. Rising and falling
// edges each have their own window synchroniser, so the total resolves one
// edge, not one fb2 period. busy returns to clk80 as the load strobe: once it
// has risen and fallen again both counters are still and are read whole.
module naplo_band_count (
  input  wire        clk80,
  input  wire        clk80_rst_n,
  input  wire        fb2,
  input  wire        fb2_rst_n,
  input  wire        window,
  output logic       busy,
  output logic [8:0] count
);

  logic window_rise_sync, window_rise_last;
  logic window_fall_sync, window_fall_meta, window_fall_last;
  logic [7:0] rise_count, fall_count;
  logic busy_fb2;

  // rising edges
  naplo_sync rise_synchroniser (.clk(fb2), .rst_n(fb2_rst_n), .d(window), .q(window_rise_sync));

  always_ff @(posedge fb2 or negedge fb2_rst_n)
    if (!fb2_rst_n) begin
      window_rise_last <= 1'b0;
      rise_count       <= '0;
    end else begin
      window_rise_last <= window_rise_sync;
      if (window_rise_sync && !window_rise_last)
        rise_count <= '0;
      else if (window_rise_last && rise_count != 8'hff)
        rise_count <= rise_count + 8'd1;
    end

  // falling edges
  always_ff @(negedge fb2 or negedge fb2_rst_n)
    if (!fb2_rst_n) begin
      window_fall_meta <= 1'b0;
      window_fall_sync <= 1'b0;
      window_fall_last <= 1'b0;
      fall_count       <= '0;
    end else begin
      window_fall_meta <= window;
      window_fall_sync <= window_fall_meta;
      window_fall_last <= window_fall_sync;
      if (window_fall_sync && !window_fall_last)
        fall_count <= '0;
      else if (window_fall_last && fall_count != 8'hff)
        fall_count <= fall_count + 8'd1;
    end

  // strobe back to clk80
  always_ff @(posedge fb2 or negedge fb2_rst_n)
    if (!fb2_rst_n)
      busy_fb2 <= 1'b0;
    else
      busy_fb2 <= window_rise_sync | window_rise_last | window_fall_sync | window_fall_last;

  naplo_sync busy_synchroniser (.clk(clk80), .rst_n(clk80_rst_n), .d(busy_fb2), .q(busy));

  always_ff @(posedge clk80 or negedge clk80_rst_n)
    if (!clk80_rst_n)
      count <= '0;
    else
      count <= {1'b0, rise_count} + {1'b0, fall_count};

endmodule
