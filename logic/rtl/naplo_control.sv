`timescale 1ns / 1ps

module naplo_control #(
  parameter int BIAS_CYCLES       = 82,
  parameter int SETTLE_CYCLES     = 9,
  parameter int WINDOW_CYCLES     = 128,
  parameter int LOCK_LIMIT_CYCLES = 640,
  parameter int GUARD_CYCLES      = 8000,
  parameter int PRESET_CYCLES     = 80000,
  parameter int WAKE_LIMIT_CYCLES = 320,
  parameter int STARTUP_CYCLES    = 4,
  parameter int CLOSE_CYCLES      = 4
) (
  input  wire        clk80,
  input  wire        rst_n,

  // settings from the register block
  input  wire        run,
  input  wire        auto_recal,
  input  wire        out_en_req,
  input  wire        force_band,
  input  wire  [4:0] forced_code,

  input  wire        standby,
  input  wire        lor,
  input  wire        locked,
  input  wire        loss,
  input  wire        count_busy,
  input  wire  [8:0] count,

  output logic [4:0] band,
  output logic       band_valid,
  output logic       pd,
  output logic       pd_next,
  output logic       hold,
  output logic       preset,
  output logic       div_rst,
  output logic       out_en,
  output logic       window,
  output logic       lock_enable,
  output logic       cal_fail,
  output logic       loss_toggle,
  output logic [1:0] phase,
  output logic [8:0] count_last,
  output logic       ref_toggle,
  output logic [7:0] gray
);

  typedef enum logic [3:0] {
    OFF, BIAS, SETTLE, WINDOW, COUNT, HANDOVER, ACQUIRE, LOCKED,
    CLOSE, STANDBY, WAKE, NOREF, FAIL
  } state_t;

  typedef enum logic [1:0] {LIMIT_NONE, LIMIT_SEARCH, LIMIT_WAKE} limit_t;

  localparam int TIMER_MAX = (PRESET_CYCLES > BIAS_CYCLES) ? PRESET_CYCLES : BIAS_CYCLES;
  localparam int TIMER_WIDTH = $clog2(TIMER_MAX + WINDOW_CYCLES + 1);
  localparam int COUNT_LIMIT = SETTLE_CYCLES + 2 * WINDOW_CYCLES;
  localparam int LIMIT_MAX = (LOCK_LIMIT_CYCLES > WAKE_LIMIT_CYCLES) ?
                             LOCK_LIMIT_CYCLES : WAKE_LIMIT_CYCLES;
  localparam int LIMIT_WIDTH = $clog2(((LIMIT_MAX > COUNT_LIMIT) ? LIMIT_MAX : COUNT_LIMIT) + 1);
  localparam int GUARD_WIDTH = $clog2(GUARD_CYCLES + 1);
  localparam logic [8:0] FAST_COUNT = 9'(2 * WINDOW_CYCLES);

  state_t state, state_next;
  limit_t limit_mode, limit_mode_next;
  logic [TIMER_WIDTH-1:0] timer, timer_next;
  logic [LIMIT_WIDTH-1:0] limit, limit_next;
  logic [GUARD_WIDTH-1:0] guard, guard_next;
  logic [2:0] step, step_next;
  logic [4:0] band_next, code_before, code_before_next;
  logic [8:0] count_last_next;
  logic band_valid_next, hold_next, preset_next, div_rst_next, out_en_next;
  logic window_next, cal_fail_next, loss_toggle_next;
  logic busy_seen, busy_seen_next, recal, recal_next;
  logic guard_armed, guard_armed_next, guard_active, guard_active_next;
  logic close_to_off, close_to_off_next;
  logic standby_sync, lor_sync, start_search, running, fast;
  logic [7:0] binary;

  naplo_sync standby_synchroniser (.clk(clk80), .rst_n(rst_n), .d(standby), .q(standby_sync));
  naplo_sync lor_synchroniser (.clk(clk80), .rst_n(rst_n), .d(lor), .q(lor_sync));

  // states in which the oscillator runs and the loop or the search is active
  assign running = state == SETTLE || state == WINDOW || state == COUNT || state == HANDOVER ||
                   state == ACQUIRE || state == LOCKED || state == WAKE;
  assign fast = count >= FAST_COUNT;

  always_comb begin
    state_next        = state;
    limit_mode_next   = limit_mode;
    timer_next        = (timer != '0) ? timer - 1'b1 : timer;
    limit_next        = (limit != '0) ? limit - 1'b1 : limit;
    guard_next        = (guard != '0) ? guard - 1'b1 : guard;
    step_next         = step;
    band_next         = band;
    code_before_next  = code_before;
    count_last_next   = count_last;
    band_valid_next   = band_valid;
    pd_next           = pd;
    hold_next         = hold;
    preset_next       = preset;
    div_rst_next      = div_rst;
    out_en_next       = out_en;
    window_next       = window;
    cal_fail_next     = cal_fail;
    loss_toggle_next  = loss_toggle;
    busy_seen_next    = busy_seen;
    recal_next        = recal;
    guard_armed_next  = guard_armed;
    guard_active_next = guard_active;
    close_to_off_next = close_to_off;
    start_search      = 1'b0;

    if (state != OFF && state != CLOSE && !run) begin
      // stop: close the gate first, then power down
      state_next        = CLOSE;
      close_to_off_next = 1'b1;
      out_en_next       = 1'b0;
      window_next       = 1'b0;
      timer_next        = TIMER_WIDTH'(CLOSE_CYCLES - 1);

    end else if (running && lor_sync) begin
      // the reference came back after a loss: wait for the flag, then wake
      state_next  = NOREF;
      out_en_next = 1'b0;
      window_next = 1'b0;
      hold_next   = 1'b1;

    end else if (running && standby_sync) begin
      state_next        = CLOSE;
      close_to_off_next = 1'b0;
      out_en_next       = 1'b0;
      window_next       = 1'b0;
      timer_next        = TIMER_WIDTH'(CLOSE_CYCLES - 1);

    end else begin
      case (state)
        OFF: begin
          pd_next           = 1'b1;
          hold_next         = 1'b1;
          preset_next       = 1'b1;
          div_rst_next      = 1'b1;
          out_en_next       = 1'b0;
          window_next       = 1'b0;
          band_valid_next   = 1'b0;
          cal_fail_next     = 1'b0;
          recal_next        = 1'b0;
          guard_armed_next  = 1'b0;
          guard_active_next = 1'b0;
          if (run) begin
            state_next = BIAS;
            timer_next = TIMER_WIDTH'(BIAS_CYCLES - 1);
          end
        end

        BIAS:
          if (timer == '0) begin
            if (standby_sync) begin
              state_next = STANDBY;
              timer_next = TIMER_WIDTH'(PRESET_CYCLES - 1);
            end else begin
              start_search = 1'b1;
            end
          end

        // search: each step sets one bit, settles, and counts fb2 over a window
        SETTLE: begin
          if (timer == '0 && !count_busy) begin
            state_next     = WINDOW;
            window_next    = 1'b1;
            busy_seen_next = 1'b0;
            timer_next     = TIMER_WIDTH'(WINDOW_CYCLES - 1);
            limit_next     = LIMIT_WIDTH'(2 * WINDOW_CYCLES - 1);
          end else if (limit == '0) begin
            state_next    = FAIL;
            cal_fail_next = 1'b1;
          end
        end

        WINDOW: begin
          busy_seen_next = busy_seen | count_busy;
          if (timer == '0) begin
            state_next  = COUNT;
            window_next = 1'b0;
          end
        end

        COUNT: begin
          busy_seen_next = busy_seen | count_busy;
          if (busy_seen && !count_busy) begin
            count_last_next = count;
            band_next[step] = fast;
            if (step == 3'd0) begin
              state_next   = HANDOVER;
              div_rst_next = 1'b1;
            end else begin
              step_next          = step - 3'd1;
              band_next[step - 3'd1] = 1'b1;
              state_next         = SETTLE;
              timer_next         = TIMER_WIDTH'(SETTLE_CYCLES - 1);
              limit_next         = LIMIT_WIDTH'(COUNT_LIMIT - 1);
            end
          end else if (limit == '0) begin
            state_next    = FAIL;
            cal_fail_next = 1'b1;
          end
        end

        // divider restart, then the loop closes on the reference edge
        HANDOVER: begin
          state_next       = ACQUIRE;
          div_rst_next     = 1'b0;
          preset_next      = 1'b0;
          hold_next        = 1'b0;
          band_valid_next  = 1'b1;
          limit_mode_next  = LIMIT_SEARCH;
          limit_next       = LIMIT_WIDTH'(LOCK_LIMIT_CYCLES - 1);
          guard_armed_next = recal && band == code_before;
          recal_next       = 1'b0;
        end

        ACQUIRE: begin
          if (force_band)
            band_next = forced_code;
          if (locked) begin
            state_next  = LOCKED;
            out_en_next = out_en_req;
            if (guard_armed) begin
              guard_armed_next  = 1'b0;
              guard_active_next = 1'b1;
              guard_next        = GUARD_WIDTH'(GUARD_CYCLES - 1);
            end
          end else if (limit == '0 && limit_mode == LIMIT_SEARCH) begin
            state_next    = FAIL;
            cal_fail_next = 1'b1;
          end else if (limit == '0 && limit_mode == LIMIT_WAKE) begin
            start_search = 1'b1;
          end
        end

        LOCKED: begin
          out_en_next = out_en_req;
          if (force_band)
            band_next = forced_code;
          if (guard == '0)
            guard_active_next = 1'b0;
          if (loss) begin
            loss_toggle_next = ~loss_toggle;
            out_en_next      = 1'b0;
            if (guard_active) begin
              state_next    = FAIL;
              cal_fail_next = 1'b1;
            end else if (auto_recal) begin
              start_search     = 1'b1;
              recal_next       = 1'b1;
              code_before_next = band;
            end else begin
              state_next      = ACQUIRE;
              limit_mode_next = LIMIT_NONE;
            end
          end
        end

        // standby: gate closed for CLOSE_CYCLES, then pump held and blocks powered down
        CLOSE:
          if (timer == '0) begin
            pd_next      = 1'b1;
            hold_next    = 1'b1;
            div_rst_next = 1'b1;
            if (close_to_off || !run) begin
              state_next = OFF;
            end else begin
              state_next = STANDBY;
              timer_next = TIMER_WIDTH'(PRESET_CYCLES - 1);
            end
          end

        STANDBY: begin
          if (timer == '0)
            preset_next = 1'b1;
          if (!standby_sync) begin
            pd_next = 1'b0;
            if (band_valid) begin
              state_next = WAKE;
              timer_next = TIMER_WIDTH'(STARTUP_CYCLES - 1);
            end else begin
              start_search = 1'b1;
            end
          end
        end

        WAKE:
          if (timer == '0) begin
            state_next      = ACQUIRE;
            div_rst_next    = 1'b0;
            hold_next       = 1'b0;
            preset_next     = 1'b0;
            limit_mode_next = LIMIT_WAKE;
            limit_next      = LIMIT_WIDTH'(WAKE_LIMIT_CYCLES - 1);
          end

        // the dividers keep running so that fb2 can see the reference return
        NOREF:
          if (!lor_sync) begin
            if (band_valid) begin
              state_next   = WAKE;
              div_rst_next = 1'b1;
              timer_next   = TIMER_WIDTH'(STARTUP_CYCLES - 1);
            end else begin
              start_search = 1'b1;
            end
          end

        FAIL: begin
          out_en_next = 1'b0;
          window_next = 1'b0;
        end

        default: state_next = OFF;
      endcase
    end

    if (start_search) begin
      band_valid_next = 1'b0;
      pd_next         = 1'b0;
      hold_next       = 1'b1;
      preset_next     = 1'b1;
      out_en_next     = 1'b0;
      window_next     = 1'b0;
      if (force_band) begin
        band_next    = forced_code;
        div_rst_next = 1'b1;
        state_next   = HANDOVER;
      end else begin
        band_next    = 5'b10000;
        step_next    = 3'd4;
        div_rst_next = 1'b0;
        state_next   = SETTLE;
        timer_next   = TIMER_WIDTH'(SETTLE_CYCLES - 1);
        limit_next   = LIMIT_WIDTH'(COUNT_LIMIT - 1);
      end
    end
  end

  always_ff @(posedge clk80 or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      limit_mode   <= LIMIT_NONE;
      timer        <= '0;
      limit        <= '0;
      guard        <= '0;
      step         <= 3'd4;
      band         <= 5'b10000;
      code_before  <= '0;
      count_last   <= '0;
      band_valid   <= 1'b0;
      pd           <= 1'b1;
      hold         <= 1'b1;
      preset       <= 1'b1;
      div_rst      <= 1'b1;
      out_en       <= 1'b0;
      window       <= 1'b0;
      cal_fail     <= 1'b0;
      loss_toggle  <= 1'b0;
      busy_seen    <= 1'b0;
      recal        <= 1'b0;
      guard_armed  <= 1'b0;
      guard_active <= 1'b0;
      close_to_off <= 1'b0;
    end else begin
      state        <= state_next;
      limit_mode   <= limit_mode_next;
      timer        <= timer_next;
      limit        <= limit_next;
      guard        <= guard_next;
      step         <= step_next;
      band         <= band_next;
      code_before  <= code_before_next;
      count_last   <= count_last_next;
      band_valid   <= band_valid_next;
      pd           <= pd_next;
      hold         <= hold_next;
      preset       <= preset_next;
      div_rst      <= div_rst_next;
      out_en       <= out_en_next;
      window       <= window_next;
      cal_fail     <= cal_fail_next;
      loss_toggle  <= loss_toggle_next;
      busy_seen    <= busy_seen_next;
      recal        <= recal_next;
      guard_armed  <= guard_armed_next;
      guard_active <= guard_active_next;
      close_to_off <= close_to_off_next;
    end

  assign lock_enable = state == ACQUIRE || state == LOCKED;

  always_comb
    case (state)
      SETTLE, WINDOW, COUNT, HANDOVER:  phase = 2'd1;
      ACQUIRE, LOCKED, WAKE, NOREF:     phase = 2'd2;
      CLOSE, STANDBY:                   phase = 2'd3;
      default:                          phase = 2'd0;
    endcase

  // free-running count: bit 2 is the clk80/8 toggle, the Gray code shows clk80 to pclk
  always_ff @(posedge clk80 or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 8'd1;
      gray   <= (binary + 8'd1) ^ ((binary + 8'd1) >> 1);
    end

  assign ref_toggle = binary[2];

endmodule
