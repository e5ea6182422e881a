`timescale 1ns / 1ps

// Lock judged on phase. pe is cleared for one cycle each time a set flag is
// read; the two samples already in the synchroniser when the clear goes out
// still show the old flag, so they are not counted again.
module naplo_lock_detect #(
  parameter int LOCK_CYCLES = 64,
  parameter int LOSS_FLAGS  = 4,
  parameter int LOSS_CYCLES = 64
) (
  input  wire  clk80,
  input  wire  rst_n,
  input  wire  enable,
  input  wire  pe,
  output logic pe_clr,
  output logic locked,
  output logic loss
);

  localparam int CLEAN_WIDTH = $clog2(LOCK_CYCLES + 1);
  localparam int SPAN_WIDTH  = $clog2(LOSS_CYCLES + 1);
  localparam int FLAG_WIDTH  = $clog2(LOSS_FLAGS + 1);

  logic pe_sync, clear_last, flag;
  logic [CLEAN_WIDTH-1:0] clean;
  logic [SPAN_WIDTH-1:0] span;
  logic [FLAG_WIDTH-1:0] flags;

  naplo_sync pe_synchroniser (.clk(clk80), .rst_n(rst_n), .d(pe), .q(pe_sync));

  logic [FLAG_WIDTH-1:0] flags_next;
  logic [SPAN_WIDTH-1:0] span_next;

  assign flag = pe_sync && !pe_clr && !clear_last;

  always_comb begin
    if (span != '0) begin
      flags_next = flags + FLAG_WIDTH'(flag);
      span_next  = span - 1'b1;
    end else begin
      flags_next = FLAG_WIDTH'(flag);
      span_next  = flag ? SPAN_WIDTH'(LOSS_CYCLES - 1) : '0;
    end
  end

  always_ff @(posedge clk80 or negedge rst_n)
    if (!rst_n) begin
      pe_clr     <= 1'b1;
      clear_last <= 1'b1;
      clean      <= '0;
      locked     <= 1'b0;
      loss       <= 1'b0;
      span       <= '0;
      flags      <= '0;
    end else if (!enable) begin
      pe_clr     <= 1'b1;
      clear_last <= 1'b1;
      clean      <= '0;
      locked     <= 1'b0;
      loss       <= 1'b0;
      span       <= '0;
      flags      <= '0;
    end else begin
      pe_clr     <= flag;
      clear_last <= pe_clr;
      loss       <= 1'b0;

      // clean run
      if (pe_sync)
        clean <= '0;
      else if (clean != CLEAN_WIDTH'(LOCK_CYCLES))
        clean <= clean + 1'b1;

      if (!locked && !pe_sync && clean == CLEAN_WIDTH'(LOCK_CYCLES - 1))
        locked <= 1'b1;

      // flags counted over 64 cycles from the first one
      if (!locked || flags_next == FLAG_WIDTH'(LOSS_FLAGS)) begin
        span  <= '0;
        flags <= '0;
      end else begin
        span  <= span_next;
        flags <= flags_next;
      end

      if (locked && flags_next == FLAG_WIDTH'(LOSS_FLAGS)) begin
        locked <= 1'b0;
        loss   <= 1'b1;
        clean  <= '0;
      end
    end

endmodule
