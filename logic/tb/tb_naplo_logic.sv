`timescale 1ps/1fs

// The logic closed around the real-number model. One case a run, chosen by
// +case=NAME; each check prints a PASS or FAIL line.
module tb_naplo_logic;

  localparam real NS = 1000.0;
  localparam real US = 1.0e6;

  // register addresses and STATUS bits
  localparam logic [3:0] CTRL = 4'd0, BAND = 4'd1, ICP = 4'd2, STATUS = 4'd3, COUNT = 4'd4;
  localparam int LOCKED = 0, READY = 1, LOL = 2, LOR = 3, CAL_FAIL = 4, NO_REF = 5;

  // control states, as naplo_control numbers them
  localparam int SETTLE = 2, COUNTING = 4, HANDOVER = 5;

  logic rst_n = 1'b1, refclk = 1'b0, standby = 1'b0, fb2_logic = 1'b0;
  logic pclk = 1'b0, psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  wire [7:0] prdata;
  wire [4:0] band;
  wire [2:0] icp_sel;
  wire pd_bias, pd, pd_q, hold, preset, div_rst, out_en, out_en_q, pe_clr, ready;
  wire fb, fb2, pe, out_active;
  real vctrl, freq;

  naplo_logic dut (
    .rst_n(rst_n), .refclk(refclk), .fb2(fb2_logic), .pe(pe), .standby(standby),
    .pclk(pclk), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .band(band), .icp_sel(icp_sel),
    .pd_bias(pd_bias), .pd(pd), .pd_q(pd_q), .hold(hold), .preset(preset), .div_rst(div_rst),
    .out_en(out_en), .out_en_q(out_en_q), .pe_clr(pe_clr), .ready(ready)
  );

  naplo_analog analog (
    .refclk(refclk), .band(band), .icp_sel(icp_sel),
    .pd_bias(pd_bias), .pd(pd), .hold(hold), .preset(preset), .div_rst(div_rst),
    .out_en(out_en), .pe_clr(pe_clr),
    .fb(fb), .fb2(fb2), .pe(pe), .out_active(out_active), .vctrl(vctrl), .freq(freq)
  );

  // reference: stops low when ref_on falls; ref_shift delays the next edge once
  real ref_period = 6250.0;
  real ref_shift = 0.0;
  bit ref_on = 1'b0;
  realtime ref_last_rise = 0.0;

  always begin
    wait (ref_on);
    refclk = 1'b1;
    ref_last_rise = $realtime;
    #(ref_period / 2.0);
    refclk = 1'b0;
    #(ref_period / 2.0 + ref_shift);
    ref_shift = 0.0;
  end

  // fb2 reaches the logic through a transport delay, to set its phase against clk80
  real fb2_delay = 0.0;
  always @(posedge fb2) fork begin #(fb2_delay) fb2_logic = 1'b1; end join_none
  always @(negedge fb2) fork begin #(fb2_delay) fb2_logic = 1'b0; end join_none

  // host clock, unrelated to the reference
  real pclk_half = 9850.0;
  always #(pclk_half) pclk = ~pclk;

  // checks
  int failures = 0, checks = 0;
  string case_name;

  function automatic void check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) $display("PASS %s: %s", name, detail);
    else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endfunction

  function automatic bit near(input real value, input real target, input real tolerance);
    return value >= target - tolerance && value <= target + tolerance;
  endfunction

  // edge times and counts
  realtime t_release = 0.0;
  realtime t_out_en_rise = -1.0, t_out_en_fall = -1.0, t_ready_rise = -1.0, t_ready_fall = -1.0;
  realtime t_hold_rise = -1.0, t_hold_fall = -1.0, t_pd_rise = -1.0, t_pd_fall = -1.0;
  realtime t_div_rst_rise = -1.0, t_div_rst_fall = -1.0, t_preset_rise = -1.0, t_preset_fall = -1.0;
  realtime t_lor_rise = -1.0, t_lor_fall = -1.0, t_clk80_rise = 0.0, t_band_change = 0.0;
  realtime t_search = -1.0, t_cal_fail = -1.0;
  realtime t_pd_q_rise = -1.0, t_pd_q_fall = -1.0, t_out_en_q_rise = -1.0, t_out_en_q_fall = -1.0;
  realtime div_rst_width = 0.0;
  int n_out_en_rise = 0, n_ready_rise = 0, n_ready_fall = 0, n_lor_rise = 0;
  int n_pd_q_fall = 0, n_out_en_q_rise = 0, n_quad_errors = 0;
  int n_windows = 0, n_searches = 0, n_search_checks_failed = 0, n_active = 0;
  bit div_rst_on_ref = 1'b0;

  always @(posedge out_en) begin t_out_en_rise = $realtime; n_out_en_rise++; end
  always @(negedge out_en) t_out_en_fall = $realtime;
  always @(posedge ready) begin t_ready_rise = $realtime; n_ready_rise++; end
  always @(negedge ready) begin t_ready_fall = $realtime; n_ready_fall++; end
  always @(posedge hold) t_hold_rise = $realtime;
  always @(negedge hold) t_hold_fall = $realtime;
  always @(posedge pd) t_pd_rise = $realtime;
  always @(negedge pd) t_pd_fall = $realtime;
  always @(posedge div_rst) t_div_rst_rise = $realtime;
  always @(negedge div_rst) begin
    t_div_rst_fall = $realtime;
    div_rst_width = t_div_rst_fall - t_div_rst_rise;
    div_rst_on_ref = refclk && $realtime == ref_last_rise;
  end
  always @(posedge preset) t_preset_rise = $realtime;
  always @(negedge preset) t_preset_fall = $realtime;
  always @(posedge dut.lor) begin t_lor_rise = $realtime; n_lor_rise++; end
  always @(negedge dut.lor) t_lor_fall = $realtime;
  always @(posedge dut.clk80) t_clk80_rise = $realtime;
  always @(posedge dut.cal_fail) t_cal_fail = $realtime;
  always @(posedge out_active) n_active++;
  always @(band) t_band_change = $realtime;

  // each search step: settle, window length, count against the model's frequency, decision
  realtime window_start = 0.0;
  real window_freq = 0.0;
  int window_step = 0;
  bit window_cut = 1'b0;

  always @(posedge dut.window) begin
    n_windows++;
    window_start = $realtime;
    window_step = dut.control.step;
    window_freq = freq;
    window_cut = 1'b0;
    if (window_step == 4) begin
      n_searches++;
      t_search = $realtime;
    end
    // nine clk80 cycles, 100 ns or more up to 164 MHz
    if ($realtime - t_band_change < 9.0 * 2.0 * ref_period - 1.0 || pd !== 1'b0 || div_rst !== 1'b0 ||
        hold !== 1'b1 || preset !== 1'b1) begin
      n_search_checks_failed++;
      check("search step", 1'b0, $sformatf("window %0d opened %0.1f ns after the band step with pd %b div_rst %b hold %b preset %b",
                                        n_windows, ($realtime - t_band_change) / NS, pd, div_rst, hold, preset));
    end
  end

  always @(negedge dut.window) begin : decision
    real length, expected;
    int count, state;
    bit kept;
    length = $realtime - window_start;
    #1;
    state = dut.control.state;
    if (state == COUNTING) begin
      wait (dut.control.state != COUNTING);
      state = dut.control.state;
      if (state == SETTLE || state == HANDOVER) begin
        count = dut.control.count_last;
        kept = band[window_step];
        expected = window_freq * 8.0 * ref_period * 1.0e-12;
        if (!near(length, 256.0 * ref_period, 1.0) || !near(real'(count), expected, 2.0) ||
            kept != (count >= 256))
          n_search_checks_failed++;
        check($sformatf("search step %0d", window_step),
              near(length, 256.0 * ref_period, 1.0) && near(real'(count), expected, 2.0) && kept == (count >= 256),
              $sformatf("window %0.4f us, count %0d for %0.1f from the model's frequency, bit %0d %s",
                        length / US, count, expected, window_step, kept ? "kept" : "cleared"));
      end
    end
  end

  // outputs must never be unknown once reset has been applied (four-state simulators)
  bit reset_applied = 1'b0;
  logic [25:0] unknown_mask = '0;

`ifndef VERILATOR
  wire [25:0] outputs_now = {prdata, band, icp_sel, pd_bias, pd, pd_q, hold, preset, div_rst, out_en, out_en_q, pe_clr, ready};

  always @(negedge pclk or negedge refclk)
    if (reset_applied)
      for (int index = 0; index < 26; index++)
        if (outputs_now[index] !== 1'b0 && outputs_now[index] !== 1'b1)
          unknown_mask[index] = 1'b1;
`endif

  // quadrature path in every case: pd_q high with pd, and out_en_q only after
  // pd_q has been low for 4 clk80 cycles
  always @(posedge pd_q) begin
    t_pd_q_rise = $realtime;
    #1;
    if (reset_applied && out_en_q !== 1'b0) n_quad_errors++;
  end
  always @(negedge pd_q) begin
    t_pd_q_fall = $realtime;
    n_pd_q_fall++;
    if (reset_applied && pd !== 1'b0) n_quad_errors++;
  end
  always @(posedge pd) begin
    #1;
    if (reset_applied && pd_q !== 1'b1) n_quad_errors++;
  end
  always @(posedge out_en_q) begin
    t_out_en_q_rise = $realtime;
    n_out_en_q_rise++;
    if (reset_applied && (pd_q !== 1'b0 || $realtime - t_pd_q_fall < 4.0 * 2.0 * ref_period - 1.0)) n_quad_errors++;
  end
  always @(negedge out_en_q) t_out_en_q_fall = $realtime;

  // +trace prints the control's states
  bit trace = 1'b0;
  initial trace = $test$plusargs("trace");
  always @(dut.control.state)
    if (trace)
      $display("%0.3f us: state %0d band %0d vctrl %0.3f lor %b ready %b", $realtime / US, dut.control.state, band, vctrl, dut.lor, ready);

  // model assertions are counted from the reset on: the X-to-known step of the
  // reset itself reaches the model's change-triggered check in mid time step
  int model_baseline = 0;

  // host port
  task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
    @(posedge pclk);
    #1 psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data; penable = 1'b0;
    @(posedge pclk);
    #1 penable = 1'b1;
    @(posedge pclk);
    #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] address, output logic [7:0] data);
    @(posedge pclk);
    #1 psel = 1'b1; pwrite = 1'b0; paddr = address; penable = 1'b0;
    @(posedge pclk);
    #1 penable = 1'b1;
    @(posedge pclk);
    data = prdata;
    #1 psel = 1'b0; penable = 1'b0;
  endtask

  // waits, polled every 5 ns
  task automatic wait_ready(input real limit, output bit ok);
    realtime deadline;
    deadline = $realtime + limit;
    while (ready !== 1'b1 && $realtime < deadline) #(5.0 * NS);
    ok = ready === 1'b1;
  endtask

  task automatic wait_windows(input int windows, input real limit);
    realtime deadline;
    deadline = $realtime + limit;
    while (n_windows < windows && $realtime < deadline) #(5.0 * NS);
  endtask

  task automatic set_ref(input real mhz);
    ref_period = 1.0e6 / mhz;
  endtask

  // edges counted from the reset's release, not from its X-to-known step
  task automatic clear_counts();
    n_out_en_rise = 0;
    n_ready_rise = 0;
    n_ready_fall = 0;
    n_lor_rise = 0;
    n_windows = 0;
    n_searches = 0;
    n_active = 0;
    n_pd_q_fall = 0;
    n_out_en_q_rise = 0;
  endtask

  // reset with the reference running (or not), released after 100 ns
  task automatic start(input real mhz, input bit with_reference);
    set_ref(mhz);
    #(1.0 * NS);
    rst_n = 1'b0;
    #1;
    if (!reset_applied) model_baseline = analog.assertion_failures;
    reset_applied = 1'b1;
    ref_on = with_reference;
    #(100.0 * NS);
    rst_n = 1'b1;
    t_release = $realtime;
    clear_counts();
  endtask

  task automatic expect_status(input string name, input logic [7:0] expected, input logic [7:0] mask);
    logic [7:0] value;
    apb_read(STATUS, value);
    check(name, (value & mask) === (expected & mask),
          $sformatf("STATUS %08b, expected %08b under mask %08b", value, expected, mask));
  endtask

  // cold start up to lock, with the sequencer's and the hand-over's rules
  task automatic cold_start(input real mhz, input string name, output bit ok);
    logic [7:0] value;
    real offset;
    start(mhz, 1'b1);
    wait_ready(25.0 * US, ok);
    check({name, " lock"}, ok && (t_ready_rise - t_release) < 20.0 * US,
          $sformatf("ready %0.2f us after reset at %0.3f MHz", (t_ready_rise - t_release) / US, mhz));
    if (!ok) return;
    check({name, " bias wait"}, t_pd_fall - t_release >= 1.0 * US && t_pd_fall - t_release < 1.1 * US * 160.0 / mhz,
          $sformatf("oscillator powered %0.3f us after reset", (t_pd_fall - t_release) / US));
    check({name, " dividers released with the oscillator"}, n_windows == 5 && n_searches == 1,
          $sformatf("%0d windows in %0d search, first after pd and div_rst fell", n_windows, n_searches));
    check({name, " hand-over"}, near(div_rst_width, 2.0 * ref_period, 1.0) && div_rst_on_ref &&
          t_preset_fall == t_div_rst_fall && t_hold_fall == t_div_rst_fall,
          $sformatf("div_rst %0.2f ns wide, released on a reference edge %b, preset and hold released with it %b",
                    div_rst_width / NS, div_rst_on_ref, t_preset_fall == t_div_rst_fall && t_hold_fall == t_div_rst_fall));
    check({name, " out_en with ready"}, out_en === 1'b1 && t_out_en_rise == t_ready_rise &&
          icp_sel == dut.ICP_BY_BAND[3 * band +: 3],
          $sformatf("out_en %b at ready, icp_sel %0d", out_en, icp_sel));
    #(3.0 * US);
    offset = 285.0 * (vctrl - 0.6);
    check({name, " locked tuning voltage"}, vctrl > 0.35 && vctrl < 0.85 && ready === 1'b1,
          $sformatf("vctrl %0.3f V with band %0d (band %0.1f MHz from the target at the preset), ready %b",
                    vctrl, band, offset, ready));
    expect_status({name, " STATUS"}, 8'b10_0_0_0_0_1_1, 8'hff);
    apb_read(BAND, value);
    check({name, " BAND"}, value === {1'b1, 2'b00, band}, $sformatf("BAND %08b for band %0d", value, band));
    apb_read(COUNT, value);
    check({name, " COUNT"}, int'(value) + 128 == int'(dut.control.count_last) && value > 8'd100,
          $sformatf("COUNT %0d, last count %0d", value, dut.control.count_last));
  endtask

  // a reference that no band can reach: calibration fails and the output stays off
  task automatic unreachable(input real mhz, input string name, input int expected_band);
    realtime handover;
    start(mhz, 1'b1);
    while (dut.cal_fail !== 1'b1 && $realtime < 150.0 * US) #(5.0 * NS);
    handover = t_div_rst_fall;
    check({name, " cal_fail"}, dut.cal_fail === 1'b1,
          $sformatf("cal_fail %b at %0.2f us, band %0d", dut.cal_fail, t_cal_fail / US, band));
    if (n_ready_rise == 0)
      check({name, " lock limit"}, near(t_cal_fail - handover, 640.0 * 2.0 * ref_period, 2.0 * ref_period + 1.0),
            $sformatf("cal_fail %0.3f us after the hand-over", (t_cal_fail - handover) / US));
    check({name, " band"}, band == 5'(expected_band), $sformatf("band %0d, expected %0d", band, expected_band));
    #(5.0 * US);
    check({name, " output off"}, n_ready_rise == 0 && n_out_en_rise == 0 && n_active == 0,
          $sformatf("ready rose %0d, out_en rose %0d, gate opened %0d times; %0d searches, vctrl %0.3f V",
                    n_ready_rise, n_out_en_rise, n_active, n_searches, vctrl));
    expect_status({name, " STATUS"}, 8'b00_0_1_0_0_0_0, 8'b00_1_1_0_0_1_1);
  endtask

  // The upset cases run where the search's last step is not on a count boundary
  // (band 18 counts 256.1), so that a new search finds the same code every time.
  localparam real UPSET_MHZ = 159.8;

  // a phase jump of the reference that the loop cannot follow without flags
  task automatic upset();
    @(posedge refclk);
    ref_shift = 3000.0;
  endtask

  task automatic relock_after_upset(input string name, input int searches, output bit ok);
    realtime jump;
    jump = $realtime;
    while (out_en !== 1'b0 && $realtime < jump + 3.0 * US) #(5.0 * NS);
    check({name, " loss of lock"}, out_en === 1'b0, $sformatf("out_en fell %0.3f us after the jump", ($realtime - jump) / US));
    wait_ready(25.0 * US, ok);
    check({name, " relock"}, ok && n_searches == searches && dut.cal_fail === 1'b0,
          $sformatf("ready %0.2f us after the jump, %0d searches, band %0d, cal_fail %b",
                    ($realtime - jump) / US, n_searches, band, dut.cal_fail));
  endtask

  // cases

  task automatic case_reset();
    logic [7:0] value;
    logic [7:0] expected [0:15];
    bit all_known;
    set_ref(160.0);
    #(1.0 * NS);
    rst_n = 1'b0;
    #1;
    reset_applied = 1'b1;
    model_baseline = analog.assertion_failures;
    ref_on = 1'b1;
    #(50.0 * NS);
    check("outputs in reset", pd_bias === 1'b1 && pd === 1'b1 && pd_q === 1'b1 && hold === 1'b1 && preset === 1'b1 &&
          div_rst === 1'b1 && out_en === 1'b0 && out_en_q === 1'b0 && ready === 1'b0 && pe_clr === 1'b1 &&
          band === 5'd16 && icp_sel === 3'd4 && prdata === 8'd0,
          $sformatf("pd_bias %b pd %b pd_q %b hold %b preset %b div_rst %b out_en %b out_en_q %b ready %b pe_clr %b band %b icp_sel %b prdata %h",
                    pd_bias, pd, pd_q, hold, preset, div_rst, out_en, out_en_q, ready, pe_clr, band, icp_sel, prdata));
    #(50.0 * NS);
    rst_n = 1'b1;
    t_release = $realtime;
    #1;
    check("bias released by reset alone", pd_bias === 1'b0 && pd === 1'b1 && pd_q === 1'b1,
          $sformatf("pd_bias %b pd %b pd_q %b", pd_bias, pd, pd_q));
    expected = '{8'h17, 8'h10, 8'h44, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00,
                 8'h00, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00, 8'h00};
    for (int address = 0; address < 16; address++) begin
      apb_read(4'(address), value);
      check($sformatf("register %0d after reset", address), value === expected[address],
            $sformatf("read %h, expected %h", value, expected[address]));
    end

    // reset in mid-search acts at once
    #(3.0 * US);
    rst_n = 1'b0;
    #1;
    all_known = pd === 1'b1 && pd_q === 1'b1 && hold === 1'b1 && preset === 1'b1 && div_rst === 1'b1 && out_en === 1'b0 &&
                pd_bias === 1'b1 && band === 5'd16;
    check("reset during the search", all_known,
          $sformatf("pd %b pd_q %b hold %b preset %b div_rst %b out_en %b pd_bias %b band %b",
                    pd, pd_q, hold, preset, div_rst, out_en, pd_bias, band));
    #(100.0 * NS);
    rst_n = 1'b1;
    #(2.0 * US);
  endtask

  task automatic case_cold(input real mhz);
    bit ok;
    cold_start(mhz, $sformatf("cold start %0.0f MHz", mhz), ok);
    if (!ok) return;
    #(5.0 * US);
    check("lock held", n_ready_fall == 0 && ready === 1'b1, $sformatf("ready fell %0d times in 5 us", n_ready_fall));
  endtask

  task automatic case_registers();
    logic [7:0] value;
    bit ok;
    cold_start(160.0, "registers", ok);
    if (!ok) return;
    apb_write(CTRL, 8'h07);
    // code 7 is in no entry of the band table, so the two checks below tell the sources apart
    apb_write(ICP, 8'h07);
    #(1.0 * US);
    apb_read(ICP, value);
    check("ICP chosen by the register", icp_sel == 3'd7 && value === 8'h77, $sformatf("icp_sel %0d, ICP %h", icp_sel, value));
    apb_write(CTRL, 8'h17);
    #(1.0 * US);
    check("ICP from the band table", icp_sel == dut.ICP_BY_BAND[3 * band +: 3],
          $sformatf("icp_sel %0d at band %0d", icp_sel, band));
    apb_write(CTRL, 8'h13);
    #(1.0 * US);
    check("out_en_req cleared", out_en === 1'b0 && ready === 1'b0 && dut.locked === 1'b1,
          $sformatf("out_en %b ready %b locked %b", out_en, ready, dut.locked));
    expect_status("STATUS without out_en_req", 8'b10_0_0_0_0_0_1, 8'hff);
    apb_write(CTRL, 8'h17);
    #(1.0 * US);
    check("out_en_req set", out_en === 1'b1 && ready === 1'b1 && out_en_q === 1'b0 && pd_q === 1'b1,
          $sformatf("out_en %b ready %b out_en_q %b pd_q %b", out_en, ready, out_en_q, pd_q));
    apb_write(CTRL, 8'h37);
    #(1.0 * US);
    apb_read(CTRL, value);
    check("quad_en_req set", out_en_q === 1'b1 && out_en === 1'b1 && pd_q === 1'b0 && value === 8'h37,
          $sformatf("out_en_q %b out_en %b pd_q %b CTRL %h", out_en_q, out_en, pd_q, value));
    apb_write(CTRL, 8'h33);
    #(1.0 * US);
    check("out_en_req cleared with quad_en_req set", out_en_q === 1'b0 && out_en === 1'b0,
          $sformatf("out_en_q %b out_en %b", out_en_q, out_en));
    apb_write(CTRL, 8'h17);
    #(1.0 * US);
    apb_write(CTRL, 8'h16);
    #(1.0 * US);
    check("run cleared", pd === 1'b1 && out_en === 1'b0 && t_pd_rise - t_out_en_fall >= 4.0 * 2.0 * ref_period,
          $sformatf("pd %b, out_en fell %0.1f ns before pd rose", pd, (t_pd_rise - t_out_en_fall) / NS));
    expect_status("STATUS stopped", 8'b00_0_0_0_0_0_0, 8'hff);
    apb_write(CTRL, 8'h17);
    wait_ready(25.0 * US, ok);
    check("run set again", ok && n_searches == 2, $sformatf("ready %b after %0d searches", ready, n_searches));
    #(1.0 * US);
    expect_status("STATUS after the restart", 8'b10_0_0_0_0_1_1, 8'hff);
  endtask

  task automatic case_quad();
    bit ok;
    realtime write, sleep, wake, stop;
    real cycle;
    cycle = 2.0 * ref_period;

    // asked for before the loop is powered: pd_q waits for pd
    start(160.0, 1'b1);
    apb_write(CTRL, 8'h37);
    #(500.0 * NS);
    check("quadrature path off before the loop is powered", pd === 1'b1 && pd_q === 1'b1 && out_en_q === 1'b0,
          $sformatf("pd %b pd_q %b out_en_q %b with quad_en_req set", pd, pd_q, out_en_q));
    wait_ready(25.0 * US, ok);
    check("quadrature lock", ok, $sformatf("ready %0.2f us after reset", (t_ready_rise - t_release) / US));
    if (!ok) return;
    #(100.0 * NS);
    check("pd_q falls with pd", n_pd_q_fall == 1 && t_pd_q_fall == t_pd_fall && out_en_q === 1'b1 &&
          near(t_out_en_q_rise - t_out_en_rise, cycle, 1.0),
          $sformatf("pd_q fell %0d times, %0.1f ns after pd, out_en_q %b %0.1f ns after out_en",
                    n_pd_q_fall, (t_pd_q_fall - t_pd_fall) / NS, out_en_q, (t_out_en_q_rise - t_out_en_rise) / NS));

    // cleared: the gate closes first, and pd_q rises a clk80 cycle or more later,
    // once the synchroniser has passed the enable's fall to the gate
    apb_write(CTRL, 8'h17);
    write = $realtime;
    #(200.0 * NS);
    check("quad_en_req cleared", pd_q === 1'b1 && out_en_q === 1'b0 && out_en === 1'b1 &&
          t_pd_q_rise > write - 60.0 * NS && t_out_en_q_fall > write - 60.0 * NS &&
          t_pd_q_rise - t_out_en_q_fall >= cycle - 1.0,
          $sformatf("pd_q %b out_en_q %b out_en %b, out_en_q fell %0.1f ns before pd_q rose",
                    pd_q, out_en_q, out_en, (t_pd_q_rise - t_out_en_q_fall) / NS));

    // set with the loop running: the gate waits for the path's bias
    apb_write(CTRL, 8'h37);
    write = $realtime;
    #(500.0 * NS);
    check("quad_en_req set with the loop running", pd_q === 1'b0 && out_en_q === 1'b1 && t_pd_q_fall > write - 60.0 * NS &&
          t_out_en_q_rise - t_pd_q_fall >= 4.0 * cycle - 1.0 && t_out_en_q_rise - t_pd_q_fall <= 5.0 * cycle + 1.0,
          $sformatf("pd_q %b out_en_q %b, out_en_q rose %0.1f ns (%0.2f clk80 cycles) after pd_q fell",
                    pd_q, out_en_q, (t_out_en_q_rise - t_pd_q_fall) / NS, (t_out_en_q_rise - t_pd_q_fall) / cycle));

    // standby: pd_q follows pd, the gate closed first
    standby = 1'b1;
    sleep = $realtime;
    #(1.0 * US);
    check("pd_q follows pd into standby", pd === 1'b1 && pd_q === 1'b1 && out_en_q === 1'b0 &&
          t_pd_q_rise == t_pd_rise && t_pd_rise > sleep && t_out_en_q_fall > sleep && t_out_en_q_fall < t_pd_q_rise,
          $sformatf("pd %b pd_q %b out_en_q %b, pd_q rose %0.1f ns after pd, out_en_q fell %0.1f ns before pd_q rose",
                    pd, pd_q, out_en_q, (t_pd_q_rise - t_pd_rise) / NS, (t_pd_q_rise - t_out_en_q_fall) / NS));
    standby = 1'b0;
    wake = $realtime;
    wait_ready(5.0 * US, ok);
    #(100.0 * NS);
    check("pd_q falls with pd at the wake", ok && pd_q === 1'b0 && out_en_q === 1'b1 && t_pd_q_fall == t_pd_fall &&
          t_pd_fall > wake && t_out_en_q_rise - t_pd_q_fall >= 4.0 * cycle - 1.0,
          $sformatf("ready %b pd_q %b out_en_q %b, pd_q fell %0.1f ns after pd, out_en_q rose %0.1f ns after pd_q fell",
                    ready, pd_q, out_en_q, (t_pd_q_fall - t_pd_fall) / NS, (t_out_en_q_rise - t_pd_q_fall) / NS));

    // loss of reference closes the gate at once and leaves the path biased
    #(1.0 * US);
    @(negedge refclk);
    ref_on = 1'b0;
    stop = ref_last_rise;
    #(1.0 * US);
    check("out_en_q closed by loss of reference", n_lor_rise == 1 && t_out_en_q_fall == t_lor_rise && out_en_q === 1'b0 &&
          pd_q === 1'b0 && t_clk80_rise < stop + 1.0,
          $sformatf("out_en_q fell %0.3f ns from lor, pd_q %b", (t_out_en_q_fall - t_lor_rise) / NS, pd_q));
    ref_on = 1'b1;
    wait_ready(10.0 * US, ok);
    #(100.0 * NS);
    check("out_en_q after the return of the reference", ok && out_en_q === 1'b1 && pd_q === 1'b0,
          $sformatf("ready %b out_en_q %b pd_q %b", ready, out_en_q, pd_q));
  endtask

  task automatic case_lost_lock();
    bit ok;
    logic [4:0] code;
    cold_start(UPSET_MHZ, "lost lock", ok);
    if (!ok) return;
    code = band;
    #(2.0 * US);
    upset();
    relock_after_upset("lost lock", 2, ok);
    check("lost lock same band", band == code, $sformatf("band %0d, before %0d", band, code));
    #(1.0 * US);
    expect_status("lost lock STATUS", 8'b10_0_0_0_1_1_1, 8'hff);
    apb_write(STATUS, 8'h04);
    expect_status("lost lock cleared", 8'b10_0_0_0_0_1_1, 8'hff);
  endtask

  task automatic case_two_upsets();
    bit ok;
    realtime first;
    cold_start(UPSET_MHZ, "two upsets", ok);
    if (!ok) return;
    #(2.0 * US);
    upset();
    first = $realtime;
    relock_after_upset("first upset", 2, ok);
    #(first + 1000.0 * US - $realtime);
    upset();
    relock_after_upset("second upset 1 ms later", 3, ok);
    #(3.0 * US);
    check("two upsets no cal_fail", dut.cal_fail === 1'b0 && ready === 1'b1,
          $sformatf("cal_fail %b ready %b", dut.cal_fail, ready));
  endtask

  task automatic case_quick_upsets();
    bit ok;
    int ready_rises;
    cold_start(UPSET_MHZ, "upsets 50 us apart", ok);
    if (!ok) return;
    #(2.0 * US);
    upset();
    relock_after_upset("first upset", 2, ok);
    #(50.0 * US);
    upset();
    while (dut.cal_fail !== 1'b1 && $realtime < t_ready_rise + 55.0 * US) #(5.0 * NS);
    check("second loss within 100 us at the same code", dut.cal_fail === 1'b1 && out_en === 1'b0,
          $sformatf("cal_fail %b out_en %b, %0d searches", dut.cal_fail, out_en, n_searches));
    ready_rises = n_ready_rise;
    #(10.0 * US);
    check("cal_fail keeps the output off", n_ready_rise == ready_rises && n_searches == 2 && ready === 1'b0,
          $sformatf("ready rose %0d more times, %0d searches", n_ready_rise - ready_rises, n_searches));
    expect_status("cal_fail STATUS", 8'b00_0_1_0_1_0_0, 8'b00_1_1_1_1_1_1);
  endtask

  task automatic case_lor_lock();
    bit ok;
    int searches, ready_rises;
    realtime stop, back;
    logic [4:0] code;
    cold_start(160.0, "reference lost", ok);
    if (!ok) return;
    code = band;
    searches = n_searches;
    #(2.0 * US);
    @(negedge refclk);
    ref_on = 1'b0;
    stop = ref_last_rise;
    ready_rises = n_ready_rise;
    #(1.0 * US);
    check("loss of reference flagged", n_lor_rise == 1 && t_lor_rise - stop <= 250.0 * NS && t_lor_rise - stop >= 150.0 * NS,
          $sformatf("lor %0.1f ns after the last reference edge", (t_lor_rise - stop) / NS));
    check("pump held and output closed at once", t_hold_rise == t_lor_rise && t_out_en_fall == t_lor_rise &&
          t_ready_fall == t_lor_rise && t_clk80_rise < stop + 1.0,
          $sformatf("hold +%0.3f ns, out_en -%0.3f ns, ready -%0.3f ns from lor, no clk80 edge since the stop %b",
                    (t_hold_rise - t_lor_rise) / NS, (t_out_en_fall - t_lor_rise) / NS, (t_ready_fall - t_lor_rise) / NS,
                    t_clk80_rise < stop + 1.0));
    expect_status("STATUS without reference", 8'b00_1_0_1_0_0_0, 8'b00_1_0_1_0_1_0);
    #(2.0 * US);
    check("no output without reference", n_ready_rise == ready_rises && out_en === 1'b0 && hold === 1'b1,
          $sformatf("ready rose %0d times, out_en %b hold %b", n_ready_rise - ready_rises, out_en, hold));
    ref_on = 1'b1;
    back = $realtime;
    wait_ready(10.0 * US, ok);
    check("return of the reference is a wake", ok && n_searches == searches && band == code &&
          t_div_rst_fall > back && div_rst_on_ref && t_hold_fall == t_div_rst_fall && t_lor_fall > back,
          $sformatf("ready %0.2f us after the return, %0d searches, band %0d, div_rst released on a reference edge %b with hold %b",
                    (t_ready_rise - back) / US, n_searches - searches, band, div_rst_on_ref, t_hold_fall == t_div_rst_fall));
    #(1.0 * US);
    expect_status("STATUS after the return", 8'b10_0_0_1_0_1_1, 8'hff);
    apb_write(STATUS, 8'h08);
    expect_status("lor cleared", 8'b10_0_0_0_0_1_1, 8'hff);
  endtask

  task automatic case_no_reference();
    bit ok;
    start(160.0, 1'b0);
    #(5.0 * US);
    check("power-up without reference", pd === 1'b1 && hold === 1'b1 && out_en === 1'b0 && ready === 1'b0 &&
          pd_bias === 1'b0 && n_windows == 0,
          $sformatf("pd %b hold %b out_en %b ready %b pd_bias %b", pd, hold, out_en, ready, pd_bias));
    expect_status("STATUS shows no_ref", 8'b00_1_0_0_0_0_0, 8'hff);
    ref_on = 1'b1;
    wait_ready(25.0 * US, ok);
    check("cold start when the reference comes", ok && n_searches == 1,
          $sformatf("ready %0.2f us after the reference started", (t_ready_rise - t_release - 5.0 * US) / US));
    #(1.0 * US);
    expect_status("STATUS with the reference", 8'b10_0_0_0_0_1_1, 8'hff);
  endtask

  task automatic case_standby();
    bit ok;
    int searches;
    logic [4:0] code;
    realtime wake, sleep;
    cold_start(160.0, "standby", ok);
    if (!ok) return;
    code = band;
    searches = n_searches;
    #(2.0 * US);

    // short standby: the held tuning voltage is kept
    standby = 1'b1;
    sleep = $realtime;
    #(1.0 * US);
    check("standby entry", t_out_en_fall > sleep && t_pd_rise - t_out_en_fall >= 4.0 * 2.0 * ref_period - 1.0 &&
          t_pd_rise - t_out_en_fall <= 5.0 * 2.0 * ref_period + 1.0 && t_hold_rise == t_pd_rise && t_div_rst_rise == t_pd_rise &&
          preset === 1'b0 && pd_bias === 1'b0 && band == code,
          $sformatf("gate closed %0.1f ns before the power-down, hold with pd %b, preset %b, bias on %b, band %0d",
                    (t_pd_rise - t_out_en_fall) / NS, t_hold_rise == t_pd_rise, preset, !pd_bias, band));
    expect_status("STATUS in standby", 8'b11_0_0_0_0_0_0, 8'hff);
    #(9.0 * US);
    standby = 1'b0;
    wake = $realtime;
    wait_ready(5.0 * US, ok);
    check("wake after 10 us", ok && t_ready_rise - wake < 2.0 * US && n_searches == searches && band == code &&
          div_rst_on_ref && t_hold_fall == t_div_rst_fall && t_pd_fall < t_div_rst_fall,
          $sformatf("ready %0.3f us after the wake, no search %b, div_rst released on a reference edge %b with hold %b",
                    (t_ready_rise - wake) / US, n_searches == searches, div_rst_on_ref, t_hold_fall == t_div_rst_fall));

    // long standby: the preset takes over after 1 ms
    #(2.0 * US);
    standby = 1'b1;
    #(1050.0 * US);
    check("preset after 1 ms of standby", preset === 1'b1 && near(t_preset_rise - t_pd_rise, 80000.0 * 2.0 * ref_period, 2.0 * ref_period + 1.0),
          $sformatf("preset %b, %0.4f us after the power-down", preset, (t_preset_rise - t_pd_rise) / US));
    standby = 1'b0;
    wake = $realtime;
    wait_ready(5.0 * US, ok);
    check("wake after 1 ms", ok && n_searches == searches && band == code && t_preset_fall == t_div_rst_fall && div_rst_on_ref,
          $sformatf("ready %0.3f us after the wake, no search %b, preset released with div_rst %b",
                    (t_ready_rise - wake) / US, n_searches == searches, t_preset_fall == t_div_rst_fall));
  endtask

  task automatic case_standby_search();
    bit ok;
    logic [7:0] value;
    start(160.0, 1'b1);
    wait_windows(3, 10.0 * US);
    #(500.0 * NS);
    standby = 1'b1;
    #(1.0 * US);
    apb_read(BAND, value);
    check("standby in mid-search", pd === 1'b1 && hold === 1'b1 && out_en === 1'b0 && value[7] === 1'b0 && pd_bias === 1'b0,
          $sformatf("pd %b hold %b out_en %b band_valid %b", pd, hold, out_en, value[7]));
    #(2.0 * US);
    standby = 1'b0;
    wait_ready(25.0 * US, ok);
    check("wake without band_valid searches", ok && n_searches == 2 && n_windows == 8,
          $sformatf("ready %b after %0d searches and %0d windows", ready, n_searches, n_windows));
  endtask

  task automatic case_standby_lor();
    bit ok;
    int searches;
    realtime wake;
    cold_start(160.0, "reference lost in standby", ok);
    if (!ok) return;
    searches = n_searches;
    #(2.0 * US);
    standby = 1'b1;
    #(1.0 * US);
    ref_on = 1'b0;
    #(3.0 * US);
    expect_status("STATUS in standby without reference", 8'b11_1_0_0_0_0_0, 8'b11_1_0_1_0_1_0);
    check("no loss-of-reference flag with the oscillator off", n_lor_rise == 0, $sformatf("lor rose %0d times", n_lor_rise));
    ref_on = 1'b1;
    #(1.0 * US);
    standby = 1'b0;
    wake = $realtime;
    wait_ready(5.0 * US, ok);
    check("wake after the reference returned", ok && n_searches == searches,
          $sformatf("ready %0.3f us after the wake, %0d searches", (t_ready_rise - wake) / US, n_searches - searches));
  endtask

  task automatic case_moved_reference();
    bit ok;
    logic [4:0] code;
    realtime wake;
    cold_start(156.0, "reference moved", ok);
    if (!ok) return;
    code = band;
    #(2.0 * US);
    standby = 1'b1;
    #(2.0 * US);
    set_ref(164.0);
    #(3.0 * US);
    standby = 1'b0;
    wake = $realtime;
    wait_ready(30.0 * US, ok);
    check("wake at 164 MHz after lock at 156 MHz", ok && n_searches == 2 && band != code && dut.cal_fail === 1'b0 &&
          t_search - wake > (4.0 + 320.0 + 9.0) * 2.0 * ref_period && t_search - wake < (4.0 + 320.0 + 9.0 + 4.0) * 2.0 * ref_period,
          $sformatf("search %0.3f us after the wake, band %0d to %0d, ready %0.2f us after the wake",
                    (t_search - wake) / US, code, band, (t_ready_rise - wake) / US));
    #(3.0 * US);
    check("reference moved, locked tuning voltage", vctrl > 0.35 && vctrl < 0.85 && ready === 1'b1,
          $sformatf("vctrl %0.3f V, ready %b", vctrl, ready));
  endtask

  // forced band writes at many phases of pclk against clk80
  logic [4:0] band_before = '0, band_written = '0;
  bit band_watch = 1'b0;
  int band_intermediate = 0;

  always @(band)
    if (band_watch) begin
      if (band != band_before && band != band_written) band_intermediate++;
      band_before = band;
    end

  task automatic case_forced_band();
    bit ok;
    int phase_bins [0:9];
    int covered, applied;
    real phase;
    logic [7:0] value;
    cold_start(160.0, "forced band", ok);
    if (!ok) return;
    apb_write(CTRL, 8'h1d);
    #(1.0 * US);
    for (int bin = 0; bin < 10; bin++) phase_bins[bin] = 0;
    applied = 0;
    band_before = band;
    band_watch = 1'b1;
    for (int write = 0; write < 40; write++) begin
      repeat (17 + (write * 7) % 13) @(posedge pclk);
      band_written = (write % 2 == 0) ? 5'b01111 : 5'b10000;
      apb_write(BAND, {3'b000, band_written});
      phase = $realtime - 1.0 - t_clk80_rise;
      phase_bins[int'($floor(phase / (2.0 * ref_period) * 10.0)) % 10]++;
      for (int poll = 0; poll < 100 && band != band_written; poll++) #(10.0 * NS);
      if (band == band_written) applied++;
    end
    band_watch = 1'b0;
    covered = 0;
    for (int bin = 0; bin < 10; bin++) if (phase_bins[bin] > 0) covered++;
    check("forced band writes", band_intermediate == 0 && applied == 40 && covered >= 8,
          $sformatf("%0d of 40 written codes on band, %0d intermediate codes, %0d of 10 clk80 phase bins written in",
                    applied, band_intermediate, covered));
    #(1.0 * US);
    apb_read(BAND, value);
    check("forced band read back", value[4:0] == band_written, $sformatf("BAND %08b", value));
  endtask

  // lock held with fb2 at fixed phases against clk80, the synchroniser's aperture first
  function automatic real phase_after_clk80(input real target);
    real phase;
    phase = $realtime - t_clk80_rise - target;
    while (phase > ref_period) phase = phase - 2.0 * ref_period;
    while (phase <= -ref_period) phase = phase + 2.0 * ref_period;
    return phase;
  endfunction

  task automatic case_offsets();
    bit ok;
    real targets [0:3];
    real error;
    int lor_before, falls_before;
    targets = '{0.0, 3125.0, 6250.0, 9375.0};
    cold_start(160.0, "fb2 offsets", ok);
    if (!ok) return;
    for (int index = 0; index < 4; index++) begin
      fb2_delay = 0.0;
      #(200.0 * NS);
      repeat (8) @(posedge fb2);
      fb2_delay = -phase_after_clk80(targets[index]);
      if (fb2_delay < 0.0) fb2_delay = fb2_delay + 2.0 * ref_period;
      #(1.0 * US);
      lor_before = n_lor_rise;
      falls_before = n_ready_fall;
      repeat (8) @(posedge fb2_logic);
      error = phase_after_clk80(targets[index]);
      #(100.0 * US);
      check($sformatf("lock held with fb2 %0.3f ns after clk80", targets[index] / NS),
            n_lor_rise == lor_before && n_ready_fall == falls_before && ready === 1'b1 && near(error, 0.0, 20.0),
            $sformatf("fb2 %0.1f ps from the aim, lor rose %0d times and ready fell %0d times in 100 us",
                      error, n_lor_rise - lor_before, n_ready_fall - falls_before));
    end
  endtask

  // Two-state flops start at 0, so a synchronised reset that is already low
  // never falls and the flops behind it keep their 0 until their own clock
  // runs. A first reset released with the reference running brings them to
  // their reset values, as the falling edge from X does in four-state simulation.
  task automatic initialise();
    set_ref(160.0);
    rst_n = 1'b0;
    ref_on = 1'b1;
    #(20.0 * NS);
    rst_n = 1'b1;
    #(80.0 * NS);
    @(negedge refclk);
    ref_on = 1'b0;
    #(10.0 * NS);
  endtask

  // cold starts over the reference range, each ending inside the tuning window with 50 mV to spare
  task automatic case_sweep();
    bit ok;
    int outside;
    real margin, worst;
    outside = 0;
    worst = 1.0;
    for (int step = 0; step <= 32; step++) begin
      start(156.0 + 0.25 * step, 1'b1);
      wait_ready(20.0 * US, ok);
      #(3.0 * US);
      margin = (vctrl - 0.3 < 0.9 - vctrl) ? vctrl - 0.3 : 0.9 - vctrl;
      if (!ok || ready !== 1'b1) margin = -1.0;
      if (margin < worst) worst = margin;
      if (margin < 0.05) outside++;
      $display("sweep %0.2f MHz: band %0d, vctrl %0.3f V, ready %b", 156.0 + 0.25 * step, band, vctrl, ready);
    end
    check("sweep of 33 references", outside == 0,
          $sformatf("%0d of 33 references locked closer than 50 mV to the window's edge, smallest margin %0.3f V", outside, worst));
  endtask

  // dispatch
  initial begin : main
    real limit_us;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_naplo_logic: +case=NAME is missing");
    limit_us = 200.0;
    if (case_name == "two_upsets" || case_name == "standby") limit_us = 1300.0;
    if (case_name == "railed" || case_name == "below_bands" || case_name == "above_bands") limit_us = 300.0;
    if (case_name == "offsets") limit_us = 600.0;
    if (case_name == "sweep") limit_us = 1000.0;
    fork
      begin
        #(limit_us * US);
        $display("watchdog: case %s still running after %0.0f us", case_name, limit_us);
        $fatal(1, "tb_naplo_logic: watchdog");
      end
    join_none
    $display("case %s", case_name);
`ifdef VERILATOR
    initialise();
`endif
    if (case_name == "reset") case_reset();
    else if (case_name == "registers") case_registers();
    else if (case_name == "cold_156") case_cold(156.0);
    else if (case_name == "cold_160") case_cold(160.0);
    else if (case_name == "cold_164") case_cold(164.0);
    else if (case_name == "below_bands") unreachable(140.0, "reference below every band", 31);
    else if (case_name == "above_bands") unreachable(182.0, "reference above every band", 0);
    else if (case_name == "railed") unreachable(5.7455e3 * 1.00045 / 32.0, "loop railed 450 ppm off", 0);
    else if (case_name == "lost_lock") case_lost_lock();
    else if (case_name == "two_upsets") case_two_upsets();
    else if (case_name == "quick_upsets") case_quick_upsets();
    else if (case_name == "lor_lock") case_lor_lock();
    else if (case_name == "no_reference") case_no_reference();
    else if (case_name == "standby") case_standby();
    else if (case_name == "standby_search") case_standby_search();
    else if (case_name == "standby_lor") case_standby_lor();
    else if (case_name == "moved_reference") case_moved_reference();
    else if (case_name == "forced_band") case_forced_band();
    else if (case_name == "quad") case_quad();
    else if (case_name == "offsets") case_offsets();
    else if (case_name == "sweep") case_sweep();
    else $fatal(1, "tb_naplo_logic: unknown case %s", case_name);
    check("quadrature rules", n_quad_errors == 0,
          $sformatf("%0d times out_en_q was high with pd_q, rose within 4 clk80 cycles of pd_q's fall, or pd_q was low with pd",
                    n_quad_errors));
    check("search steps", n_search_checks_failed == 0, $sformatf("%0d search steps failed their checks", n_search_checks_failed));
    check("model assertions after reset", analog.assertion_failures == model_baseline,
          $sformatf("%0d after reset, %0d at reset", analog.assertion_failures - model_baseline, model_baseline));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
`ifndef VERILATOR
    $display("unknown_mask = %06h", unknown_mask);
`endif
    $display("case %s end", case_name);
    $finish;
  end

endmodule
