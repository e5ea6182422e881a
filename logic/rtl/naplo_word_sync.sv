`timescale 1ns / 1ps

// Whole-word crossing by a toggle handshake. The source captures a word, flips
// req and keeps the word until ack comes back, so the destination loads it in
// one step and never sees a mix of old and new bits.
module naplo_word_sync #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  wire              src_clk,
  input  wire              src_rst_n,
  input  wire  [WIDTH-1:0] src_data,
  input  wire              dst_clk,
  input  wire              dst_rst_n,
  output logic [WIDTH-1:0] dst_data,
  output logic             dst_load
);

  logic [WIDTH-1:0] held;
  logic req, ack, ack_sync, req_sync, req_seen;

  // source
  naplo_sync ack_synchroniser (.clk(src_clk), .rst_n(src_rst_n), .d(ack), .q(ack_sync));

  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      held <= RESET_VALUE;
      req  <= 1'b0;
    end else if (req == ack_sync) begin
      held <= src_data;
      req  <= ~req;
    end

  // destination
  naplo_sync req_synchroniser (.clk(dst_clk), .rst_n(dst_rst_n), .d(req), .q(req_sync));

  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      req_seen <= 1'b0;
      dst_data <= RESET_VALUE;
      dst_load <= 1'b0;
    end else begin
      req_seen <= req_sync;
      dst_load <= req_sync != req_seen;
      if (req_sync != req_seen)
        dst_data <= held;
    end

  assign ack = req_seen;

endmodule
