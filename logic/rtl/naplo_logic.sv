`timescale 1ns / 1ps

module naplo_logic #(
  // Counts of clk80 cycles unless named otherwise. The two waits are sized so
  // that they last at least 1 us and 100 ns up to a 164 MHz reference; the
  // limits are exact at 160 MHz.
  parameter int BIAS_CYCLES       = 82,     // 1 us bias start-up
  parameter int SETTLE_CYCLES     = 9,      // 100 ns after each band step
  parameter int WINDOW_CYCLES     = 128,    // count window, 256 fb2 edges at the target
  parameter int LOCK_LIMIT_CYCLES = 640,    // 8 us from the hand-over to lock
  parameter int GUARD_CYCLES      = 8000,   // 100 us after a relock at the same code
  parameter int PRESET_CYCLES     = 80000,  // 1 ms of standby before the preset
  parameter int WAKE_LIMIT_CYCLES = 320,    // 4 us from a wake to lock
  parameter int LOR_CYCLES        = 16,     // fb2 cycles, 200 ns
  parameter int STARTUP_CYCLES    = 4,      // 50 ns oscillator start after a wake
  parameter int QUAD_BIAS_CYCLES  = 4,      // 50 ns quadrature bias start before its gate opens
  parameter int NOREF_PCLK_CYCLES = 16
) (
  input  wire       rst_n,
  input  wire       refclk,
  input  wire       fb2,
  input  wire       pe,
  input  wire       standby,
  input  wire       pclk, psel, penable, pwrite,
  input  wire [3:0] paddr,
  input  wire [7:0] pwdata,
  output logic [7:0] prdata,
  output logic [4:0] band,
  output logic [2:0] icp_sel,
  output logic      pd_bias, pd, pd_q, hold, preset, div_rst, out_en, out_en_q, pe_clr, ready
);

  // Pump current code by band code, code 31 first (90 uA x (code + 3)), set so
  // that the loop equations, with the pump's gain near lock, give 1.5 to 3 MHz
  // and at least 55 degrees at every band and locked tuning voltage that the
  // search picks for 4.99 to 5.25 GHz at tt, ss_hot and ff_cold (model bench),
  // each band's code the one whose bandwidths there lie best about 2.12 MHz.
  // Bands that no corner picks take the code that centres the bands reaching
  // part of that range, and bands that none reaches repeat their neighbours'.
  localparam logic [3*32-1:0] ICP_BY_BAND = {
    3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd1, 3'd1,   // 31 .. 24
    3'd1, 3'd1, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2, 3'd2,   // 23 .. 16
    3'd2, 3'd1, 3'd1, 3'd1, 3'd1, 3'd1, 3'd1, 3'd1,   // 15 .. 8
    3'd1, 3'd1, 3'd1, 3'd1, 3'd1, 3'd1, 3'd1, 3'd1    // 7 .. 0
  };

  logic ref_half, clk80;
  logic refclk_rst_n, clk80_rst_n, fb2_rst_n, pclk_rst_n;

  // settings in pclk and their clk80 copies
  logic run_p, auto_recal_p, out_en_req_p, quad_en_req_p, force_band_p, auto_icp_p;
  logic [4:0] forced_code_p;
  logic [2:0] icp_manual_p;
  logic run, auto_recal, out_en_req, quad_en_req, force_band, auto_icp;
  logic [4:0] forced_code;
  logic [2:0] icp_manual;

  // clk80 state and its pclk copy
  logic band_valid, pd_core, hold_core, out_en_core, out_en_q_core, window, lock_enable, cal_fail, loss_toggle;
  logic locked, loss, count_busy, ref_toggle, lor;
  logic pd_next, pd_q_next;
  localparam int QUAD_WIDTH = $clog2(QUAD_BIAS_CYCLES + 1);
  localparam logic [QUAD_WIDTH-1:0] QUAD_BIASED = QUAD_WIDTH'(QUAD_BIAS_CYCLES);
  logic [QUAD_WIDTH-1:0] quad_biased_cycles;
  logic [1:0] phase;
  logic [8:0] count, count_last;
  logic [7:0] gray;
  logic status_load;
  logic [4:0] band_p;
  logic band_valid_p, locked_p, ready_p, cal_fail_p, loss_toggle_p;
  logic [2:0] icp_sel_p;
  logic [1:0] phase_p;
  logic [8:0] count_p;

  // clk80 is the reference halved
  naplo_reset_sync refclk_reset (.clk(refclk), .rst_n(rst_n), .rst_n_sync(refclk_rst_n));

  always_ff @(posedge refclk or negedge refclk_rst_n)
    if (!refclk_rst_n)
      ref_half <= 1'b0;
    else
      ref_half <= ~ref_half;

  naplo_clkgate clk80_gate (.clk_in(ref_half), .clk_out(clk80));

  naplo_reset_sync clk80_reset (.clk(clk80), .rst_n(rst_n), .rst_n_sync(clk80_rst_n));
  naplo_reset_sync fb2_reset   (.clk(fb2),   .rst_n(rst_n), .rst_n_sync(fb2_rst_n));
  naplo_reset_sync pclk_reset  (.clk(pclk),  .rst_n(rst_n), .rst_n_sync(pclk_rst_n));

  // the bias runs whenever the part is out of reset
  assign pd_bias = !rst_n;

  naplo_regs #(
    .NOREF_PCLK_CYCLES(NOREF_PCLK_CYCLES)
  ) registers (
    .pclk(pclk), .rst_n(pclk_rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata),
    .run(run_p), .auto_recal(auto_recal_p), .out_en_req(out_en_req_p), .quad_en_req(quad_en_req_p),
    .force_band(force_band_p),
    .auto_icp(auto_icp_p), .forced_code(forced_code_p), .icp_manual(icp_manual_p),
    .status_load(status_load), .band(band_p), .band_valid(band_valid_p), .icp_sel(icp_sel_p),
    .phase(phase_p), .locked(locked_p), .ready(ready_p), .cal_fail(cal_fail_p),
    .loss_toggle(loss_toggle_p), .count(count_p),
    .lor(lor), .gray(gray)
  );

  naplo_word_sync #(
    .WIDTH(14),
    .RESET_VALUE({1'b0, 3'd4, 5'd16, 1'b1, 1'b0, 1'b1, 1'b1, 1'b1})
  ) settings_crossing (
    .src_clk(pclk), .src_rst_n(pclk_rst_n),
    .src_data({quad_en_req_p, icp_manual_p, forced_code_p, auto_icp_p, force_band_p, out_en_req_p, auto_recal_p, run_p}),
    .dst_clk(clk80), .dst_rst_n(clk80_rst_n),
    .dst_data({quad_en_req, icp_manual, forced_code, auto_icp, force_band, out_en_req, auto_recal, run}),
    .dst_load()
  );

  naplo_word_sync #(
    .WIDTH(24)
  ) status_crossing (
    .src_clk(clk80), .src_rst_n(clk80_rst_n),
    .src_data({count_last, band, band_valid, icp_sel, phase, locked, out_en_core, cal_fail, loss_toggle}),
    .dst_clk(pclk), .dst_rst_n(pclk_rst_n),
    .dst_data({count_p, band_p, band_valid_p, icp_sel_p, phase_p, locked_p, ready_p, cal_fail_p, loss_toggle_p}),
    .dst_load(status_load)
  );

  naplo_control #(
    .BIAS_CYCLES(BIAS_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES), .WINDOW_CYCLES(WINDOW_CYCLES),
    .LOCK_LIMIT_CYCLES(LOCK_LIMIT_CYCLES), .GUARD_CYCLES(GUARD_CYCLES),
    .PRESET_CYCLES(PRESET_CYCLES), .WAKE_LIMIT_CYCLES(WAKE_LIMIT_CYCLES),
    .STARTUP_CYCLES(STARTUP_CYCLES)
  ) control (
    .clk80(clk80), .rst_n(clk80_rst_n),
    .run(run), .auto_recal(auto_recal), .out_en_req(out_en_req), .force_band(force_band),
    .forced_code(forced_code),
    .standby(standby), .lor(lor), .locked(locked), .loss(loss),
    .count_busy(count_busy), .count(count),
    .band(band), .band_valid(band_valid), .pd(pd_core), .pd_next(pd_next), .hold(hold_core), .preset(preset),
    .div_rst(div_rst), .out_en(out_en_core), .window(window), .lock_enable(lock_enable),
    .cal_fail(cal_fail), .loss_toggle(loss_toggle), .phase(phase), .count_last(count_last),
    .ref_toggle(ref_toggle), .gray(gray)
  );

  naplo_lock_detect lock_detect (
    .clk80(clk80), .rst_n(clk80_rst_n), .enable(lock_enable),
    .pe(pe), .pe_clr(pe_clr), .locked(locked), .loss(loss)
  );

  naplo_band_count band_count (
    .clk80(clk80), .clk80_rst_n(clk80_rst_n), .fb2(fb2), .fb2_rst_n(fb2_rst_n),
    .window(window), .busy(count_busy), .count(count)
  );

  naplo_ref_watch #(
    .LOR_CYCLES(LOR_CYCLES)
  ) ref_watch (
    .fb2(fb2), .fb2_rst_n(fb2_rst_n), .ref_toggle(ref_toggle), .lor(lor)
  );

  // pump current from the band table unless the ICP register is chosen
  always_ff @(posedge clk80 or negedge clk80_rst_n)
    if (!clk80_rst_n)
      icp_sel <= 3'd4;
    else if (auto_icp)
      icp_sel <= ICP_BY_BAND[3 * band +: 3];
    else
      icp_sel <= icp_manual;

  // quadrature path: powered with the loop while CTRL asks for it. When CTRL
  // drops the request, the gate closes first: out_en_q falls on one clk80 edge
  // and pd_q rises on a later one, once out_en_q is low, as the main path's
  // CLOSE state closes its gate before pd. Standby and stop close both gates
  // in CLOSE before pd_next rises.
  assign pd_q_next = pd_next || (!quad_en_req && !out_en_q_core);

  // Its gate follows out_en only once pd_q has been low for QUAD_BIAS_CYCLES,
  // so that the path's bias mirrors have settled.
  always_ff @(posedge clk80 or negedge clk80_rst_n)
    if (!clk80_rst_n) begin
      pd_q               <= 1'b1;
      quad_biased_cycles <= '0;
      out_en_q_core      <= 1'b0;
    end else begin
      pd_q <= pd_q_next;
      if (pd_q_next)
        quad_biased_cycles <= '0;
      else if (quad_biased_cycles != QUAD_BIASED)
        quad_biased_cycles <= quad_biased_cycles + 1'b1;
      out_en_q_core <= out_en_core && quad_en_req && !pd_q_next &&
                       quad_biased_cycles == QUAD_BIASED;
    end

  // loss of reference acts at once, without waiting for clk80
  assign pd     = pd_core;
  assign hold   = hold_core || lor;
  assign out_en   = out_en_core && !lor;
  assign out_en_q = out_en_q_core && !lor;
  assign ready  = out_en_core && !lor;

endmodule
