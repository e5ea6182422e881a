`timescale 1ns / 1ps

module naplo_regs #(
  parameter int NOREF_PCLK_CYCLES = 16
) (
  input  wire        pclk,
  input  wire        rst_n,
  input  wire        psel,
  input  wire        penable,
  input  wire        pwrite,
  input  wire  [3:0] paddr,
  input  wire  [7:0] pwdata,
  output logic [7:0] prdata,

  // settings, to clk80 as one word
  output logic       run,
  output logic       auto_recal,
  output logic       out_en_req,
  output logic       quad_en_req,
  output logic       force_band,
  output logic       auto_icp,
  output logic [4:0] forced_code,
  output logic [2:0] icp_manual,

  // state of the clk80 side, loaded whole
  input  wire        status_load,
  input  wire  [4:0] band,
  input  wire        band_valid,
  input  wire  [2:0] icp_sel,
  input  wire  [1:0] phase,
  input  wire        locked,
  input  wire        ready,
  input  wire        cal_fail,
  input  wire        loss_toggle,
  input  wire  [8:0] count,

  input  wire        lor,
  input  wire  [7:0] gray
);

  localparam int IDLE_WIDTH = $clog2(NOREF_PCLK_CYCLES + 1);

  logic write, clear_status;
  logic lol_sticky, lor_sticky, cal_fail_sticky, loss_toggle_last, lor_sync, no_ref;
  logic [7:0] gray_sync, gray_last, count_read;
  logic [IDLE_WIDTH-1:0] idle;

  assign write        = psel && penable && pwrite;
  assign clear_status = write && paddr == 4'd3;

  // registers
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      run         <= 1'b1;
      auto_recal  <= 1'b1;
      out_en_req  <= 1'b1;
      quad_en_req <= 1'b0;
      force_band  <= 1'b0;
      auto_icp    <= 1'b1;
      forced_code <= 5'd16;
      icp_manual  <= 3'd4;
    end else if (write) begin
      case (paddr)
        4'd0: {quad_en_req, auto_icp, force_band, out_en_req, auto_recal, run} <= pwdata[5:0];
        4'd1: forced_code <= pwdata[4:0];
        4'd2: icp_manual  <= pwdata[2:0];
        default: ;
      endcase
    end

  // sticky flags, write 1 to clear
  naplo_sync lor_synchroniser (.clk(pclk), .rst_n(rst_n), .d(lor), .q(lor_sync));

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      lol_sticky       <= 1'b0;
      lor_sticky       <= 1'b0;
      cal_fail_sticky  <= 1'b0;
      loss_toggle_last <= 1'b0;
    end else begin
      if (status_load)
        loss_toggle_last <= loss_toggle;
      lol_sticky      <= (lol_sticky && !(clear_status && pwdata[2]))
                         || (status_load && loss_toggle != loss_toggle_last);
      lor_sticky      <= (lor_sticky && !(clear_status && pwdata[3])) || lor_sync;
      cal_fail_sticky <= (cal_fail_sticky && !(clear_status && pwdata[4])) || cal_fail;
    end

  // no reference: the clk80 Gray count has stopped
  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < 8; bit_index++) begin : gray_bit
      naplo_sync synchroniser (.clk(pclk), .rst_n(rst_n), .d(gray[bit_index]), .q(gray_sync[bit_index]));
    end
  endgenerate

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      gray_last <= '0;
      idle      <= '0;
      no_ref    <= 1'b0;
    end else begin
      gray_last <= gray_sync;
      if (gray_sync != gray_last)
        idle <= '0;
      else if (idle != IDLE_WIDTH'(NOREF_PCLK_CYCLES))
        idle <= idle + 1'b1;
      no_ref <= idle == IDLE_WIDTH'(NOREF_PCLK_CYCLES);
    end

  // COUNT reads the count less 128, so the target of 256 reads 128
  always_comb
    if (count < 9'd128)
      count_read = 8'd0;
    else if (count > 9'd383)
      count_read = 8'd255;
    else
      count_read = 8'(count - 9'd128);

  always_comb begin
    prdata = '0;
    if (psel && !pwrite)
      case (paddr)
        4'd0: prdata = {2'b00, quad_en_req, auto_icp, force_band, out_en_req, auto_recal, run};
        4'd1: prdata = {band_valid, 2'b00, band};
        4'd2: prdata = {1'b0, icp_sel, 1'b0, icp_manual};
        4'd3: prdata = {phase, no_ref, cal_fail_sticky, lor_sticky, lol_sticky, ready && !lor_sync, locked};
        4'd4: prdata = count_read;
        default: prdata = '0;
      endcase
  end

endmodule
