`timescale 1ps/1fs

module naplo_analog (
  input  wire       refclk,
  input  wire [4:0] band,
  input  wire [2:0] icp_sel,
  input  wire       pd_bias, pd, hold, preset, div_rst, out_en, pe_clr,
  output logic      fb, fb2, pe,
  output logic      out_active,
  output real       vctrl,
  output real       freq
);

  localparam int GRID = 256;
  localparam int CODES = 32;
  localparam int PUMP_CODES = 8;
  localparam real NEVER = 1.0e30;
  localparam real PS = 1.0e-12;
  // a crossing is predicted from a linearised tuning curve, so it is refreshed at least this often
  localparam real HORIZON = 4.0e-9;

  // parameters
  real vdd, vpreset, window_low, window_high;
  real r1, c1, rg, cg, preset_r;
  real pfd_reset, pfd_delay_up, pfd_delay_dn, pe_delay;
  real div_delay, div2_delay, div_restart;
  real osc_start, bias_start, gate_delay, lock_error;
  real pump_delay;          // optional, 0 unless given
  // a lone pump current follows its near-lock table (pump_up, pump_dn) for the first pump_knee_up or
  // pump_knee_dn seconds and its table for large errors (pump_far_up, pump_far_dn) after that
  real pump_knee_up, pump_knee_dn;
  // optional, 0 unless given: charge that the core's power-up pushes into the gate nodes, and the
  // oscillator's frequency offsets after it, a fast one and the tail filter's slow one, with their time constants
  real wake_charge, wake_offset, wake_tau, tail_offset, tail_tau;
  real divide;
  real pump_grid[0:GRID-1];
  real pump_up[0:PUMP_CODES*GRID-1];
  real pump_dn[0:PUMP_CODES*GRID-1];
  real pump_far_up[0:PUMP_CODES*GRID-1];
  real pump_far_dn[0:PUMP_CODES*GRID-1];
  real hold_leak[0:GRID-1];
  real band_grid[0:GRID-1];
  real band_inverse[0:CODES*GRID-1];  // 1/f^2 on the band grid
  int  pump_points, band_points;
  localparam int SCALARS = 23;
  string scalar_names[0:SCALARS-1] = '{
    "vdd", "vpreset", "window_low", "window_high", "r1", "c1", "rg", "cg", "preset_r", "pfd_reset",
    "pfd_delay_up", "pfd_delay_dn", "pe_delay", "div_delay", "div2_delay", "div_restart", "osc_start",
    "bias_start", "gate_delay", "lock_error", "divide", "pump_knee_up", "pump_knee_dn"};
  real scalars[0:SCALARS-1];
  real restart_phase;
  bit  loaded;

  int assertion_failures;

  // filter state: C1 voltage, gate-node voltage, and the sources at the vctrl node
  real t_state, v_c1, v_gate, i_source;
  real next_c1, next_gate, next_integral, coefficient_alpha, coefficient_beta, band_slope;
  real a11, a12, a21, a22, b1, b2, lambda1, lambda2, g_node, j_node;

  // oscillator and divider
  real phase;              // oscillator cycles counted towards the next fb edge
  real cross_target;
  bit  bias_on, osc_on, div_held;
  bit  core_powered;
  real t_wake;             // s, when the core last powered up
  int  band_now, icp_now;
  bit  preset_now, hold_now;

  // phase detector
  bit  up_state, dn_state, in_reset;
  bit  up_on, dn_on;        // pump currents, pump_delay behind the PFD's states
  bit  lone_on, past_knee;  // one pump current alone, and past its knee
  real t_up_edge, t_dn_edge;
  real phase_error;        // s, fb edge minus ref edge of the last pair
  int  pairs;

  // pending actions, one slot each
  localparam int UP_SET = 0, DN_SET = 1, PFD_CLEAR = 2, PE_SAMPLE = 3, CROSS = 4, FB_RISE = 5,
                 FB_FALL = 6, FB2_TOGGLE = 7, BIAS_ON = 8, OSC_ON = 9, GATE = 10;
  // inputs are posted as slots too, so that only the scheduler changes the state
  localparam int REFERENCE = 11, CLEAR = 12, CONTROLS = 13, DIVIDER_RESET = 14, BIAS = 15, POWER = 16,
                 ENABLE = 17, UP_ON = 18, DN_ON = 19, KNEE = 20, SLOTS = 21;
  real due[0:SLOTS-1];
  int  reschedules;
  bit  gate_target;

  // assertion episodes
  bit  bad_range, bad_window, bad_code, bad_polarity, bad_lock;
  int  lock_misses;

  // $realtime is read into a variable first, because Verilator truncates it to the time unit inside an expression
  function automatic real now_ps();
    real t;
    t = $realtime;
    return t;
  endfunction

  function automatic real now_s();
    return now_ps() * PS;
  endfunction

  // reading the parameter files

  string tokens[0:GRID+1];
  int token_count;

  function automatic void split(input string line);
    int i, start;
    byte c;
    token_count = 0;
    start = -1;
    for (i = 0; i <= line.len(); i++) begin
      c = (i < line.len()) ? line[i] : 8'd32;
      if (c == "#") c = 8'd0;
      if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13 || c == 8'd0) begin
        if (start >= 0 && token_count < GRID + 2) begin
          tokens[token_count] = line.substr(start, i - 1);
          token_count++;
        end
        start = -1;
        if (c == 8'd0) break;
      end else if (start < 0) start = i;
    end
  endfunction

  task automatic number(input string text, input string where, output real value);
    string rest;
    int matched;
    matched = $sscanf(text, "%f%s", value, rest);
    if ((matched != 1 && matched != -1) || value != value) $fatal(1, "naplo_analog: %s: '%s' is not a number", where, text);
  endtask

  task automatic read_params(input string path);
    int fd, code, k;
    string line, name;
    real value;
    bit [31:0] seen;
    bit [7:0] seen_up, seen_dn, seen_far_up, seen_far_dn;
    bit far, up;
    bit seen_grid, seen_leak, seen_band_grid;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "naplo_analog: cannot open parameters %s", path);
    seen = 0; seen_up = 0; seen_dn = 0; seen_far_up = 0; seen_far_dn = 0;
    pump_delay = 0.0;
    wake_charge = 0.0;
    wake_offset = 0.0;
    wake_tau = 0.0;
    tail_offset = 0.0;
    tail_tau = 0.0;
    seen_grid = 0; seen_leak = 0; seen_band_grid = 0;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      split(line);
      if (token_count == 0) continue;
      name = tokens[0];
      if (name == "pump_vctrl" || name == "band_vctrl") begin
        if (token_count < 3) $fatal(1, "naplo_analog: %s needs two or more points", name);
        for (k = 1; k < token_count; k++) begin
          number(tokens[k], name, value);
          if (k > 1 && value <= (name == "pump_vctrl" ? pump_grid[k-2] : band_grid[k-2]))
            $fatal(1, "naplo_analog: %s must rise", name);
          if (name == "pump_vctrl") pump_grid[k-1] = value; else band_grid[k-1] = value;
        end
        if (name == "pump_vctrl") begin pump_points = token_count - 1; seen_grid = 1; end
        else begin band_points = token_count - 1; seen_band_grid = 1; end
        continue;
      end
      // pump_up0 .. pump_dn7 (near lock) and pump_far_up0 .. pump_far_dn7 (large errors)
      if ((name.len() == 8 && (name.substr(0, 6) == "pump_up" || name.substr(0, 6) == "pump_dn")) ||
          (name.len() == 12 && (name.substr(0, 10) == "pump_far_up" || name.substr(0, 10) == "pump_far_dn"))) begin
        far = (name.len() == 12);
        up = (name[name.len() - 3] == "u");
        code = {24'd0, name[name.len() - 1]} - 48;
        if (code < 0 || code >= PUMP_CODES) $fatal(1, "naplo_analog: unknown parameter %s", name);
        if (!seen_grid) $fatal(1, "naplo_analog: %s comes before pump_vctrl", name);
        if (token_count - 1 != pump_points) $fatal(1, "naplo_analog: %s has %0d points, pump_vctrl %0d",
                                                   name, token_count - 1, pump_points);
        for (k = 1; k < token_count; k++) begin
          number(tokens[k], name, value);
          case ({far, up})
            2'b01: pump_up[code*GRID + k-1] = value;
            2'b00: pump_dn[code*GRID + k-1] = value;
            2'b11: pump_far_up[code*GRID + k-1] = value;
            default: pump_far_dn[code*GRID + k-1] = value;
          endcase
        end
        case ({far, up})
          2'b01: seen_up[code] = 1;
          2'b00: seen_dn[code] = 1;
          2'b11: seen_far_up[code] = 1;
          default: seen_far_dn[code] = 1;
        endcase
        continue;
      end
      if (name == "hold_leak") begin
        if (!seen_grid) $fatal(1, "naplo_analog: hold_leak comes before pump_vctrl");
        if (token_count - 1 != pump_points) $fatal(1, "naplo_analog: hold_leak has %0d points, pump_vctrl %0d",
                                                   token_count - 1, pump_points);
        for (k = 1; k < token_count; k++) begin
          number(tokens[k], name, value);
          hold_leak[k-1] = value;
        end
        seen_leak = 1;
        continue;
      end
      if (token_count != 2) $fatal(1, "naplo_analog: %s takes one value", name);
      number(tokens[1], name, value);
      if (name == "pump_delay") begin
        if (value < 0) $fatal(1, "naplo_analog: pump_delay is negative");
        pump_delay = value;
        continue;
      end
      if (name == "wake_charge") begin
        wake_charge = value;
        continue;
      end
      if (name == "wake_offset" || name == "tail_offset") begin
        if (value <= -0.5 || value >= 0.5) $fatal(1, "naplo_analog: %s %g is not a small share", name, value);
        if (name == "wake_offset") wake_offset = value; else tail_offset = value;
        continue;
      end
      if (name == "wake_tau" || name == "tail_tau") begin
        if (value < 0) $fatal(1, "naplo_analog: %s is negative", name);
        if (name == "wake_tau") wake_tau = value; else tail_tau = value;
        continue;
      end
      for (k = 0; k < SCALARS; k++)
        if (name == scalar_names[k]) begin
          scalars[k] = value;
          seen[k] = 1;
          break;
        end
      if (k == SCALARS) $fatal(1, "naplo_analog: unknown parameter %s", name);
    end
    $fclose(fd);
    vdd = scalars[0];
    vpreset = scalars[1];
    window_low = scalars[2];
    window_high = scalars[3];
    r1 = scalars[4];
    c1 = scalars[5];
    rg = scalars[6];
    cg = scalars[7];
    preset_r = scalars[8];
    pfd_reset = scalars[9];
    pfd_delay_up = scalars[10];
    pfd_delay_dn = scalars[11];
    pe_delay = scalars[12];
    div_delay = scalars[13];
    div2_delay = scalars[14];
    div_restart = scalars[15];
    osc_start = scalars[16];
    bias_start = scalars[17];
    gate_delay = scalars[18];
    lock_error = scalars[19];
    divide = scalars[20];
    pump_knee_up = scalars[21];
    pump_knee_dn = scalars[22];
    if (seen != 32'h007f_ffff) $fatal(1, "naplo_analog: %s lacks parameters (mask %h)", path, seen);
    if (!seen_grid || !seen_leak || !seen_band_grid || seen_up != 8'hff || seen_dn != 8'hff || seen_far_up != 8'hff ||
        seen_far_dn != 8'hff)
      $fatal(1, "naplo_analog: %s lacks pump_vctrl, band_vctrl, hold_leak or a pump code", path);
    if (r1 <= 0 || c1 <= 0 || rg <= 0 || cg <= 0 || preset_r <= 0 || divide < 2 || vdd <= 0)
      $fatal(1, "naplo_analog: filter, divider or supply values must be positive");
    if ((wake_offset != 0.0 && wake_tau <= 0.0) || (tail_offset != 0.0 && tail_tau <= 0.0))
      $fatal(1, "naplo_analog: wake_offset and tail_offset need a positive wake_tau and tail_tau");
    if (pfd_reset <= 0 || pfd_delay_up < 0 || pfd_delay_dn < 0 || pe_delay <= 0 || div_delay < 0 ||
        div2_delay < -3e-9 || div_restart < 0 || osc_start < 0 || bias_start < 0 || gate_delay < 0 || lock_error <= 0)
      $fatal(1, "naplo_analog: a delay is negative");
    if (pump_knee_up < 0 || pump_knee_dn < 0) $fatal(1, "naplo_analog: a pump knee is negative");
  endtask

  task automatic read_band(input string path);
    int fd, k, code, rows;
    string line;
    real value;
    bit [31:0] seen;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "naplo_analog: cannot open band table %s", path);
    seen = 0;
    rows = 0;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      split(line);
      if (token_count == 0) continue;
      if (token_count != band_points + 1)
        $fatal(1, "naplo_analog: band line with %0d values, band_vctrl has %0d", token_count - 1, band_points);
      number(tokens[0], "band code", value);
      code = $rtoi(value);
      if (code < 0 || code >= CODES || code != value || seen[code]) $fatal(1, "naplo_analog: bad band code %s", tokens[0]);
      for (k = 1; k < token_count; k++) begin
        number(tokens[k], "band frequency", value);
        if (value < 1e9 || value > 20e9) $fatal(1, "naplo_analog: band %0d frequency %g out of range", code, value);
        band_inverse[code*GRID + k-1] = 1.0 / (value * value);
      end
      seen[code] = 1;
      rows++;
    end
    $fclose(fd);
    if (seen != 32'hffff_ffff) $fatal(1, "naplo_analog: band table %s lacks codes (mask %h)", path, seen);
  endtask

  // tables

  function automatic int segment(input real v, input int points, input bit band_table);
    int k;
    for (k = 0; k < points - 2; k++)
      if (v < (band_table ? band_grid[k+1] : pump_grid[k+1])) return k;
    return points - 2;
  endfunction

  function automatic real band_frequency(input int code, input real v);
    int k;
    real x, c0, c1v, inverse, dinverse;
    if (v < band_grid[0]) v = band_grid[0];
    if (v > band_grid[band_points-1]) v = band_grid[band_points-1];
    k = segment(v, band_points, 1);
    c0 = band_inverse[code*GRID + k];
    c1v = band_inverse[code*GRID + k+1];
    x = (v - band_grid[k]) / (band_grid[k+1] - band_grid[k]);
    inverse = c0 + x * (c1v - c0);
    dinverse = (c1v - c0) / (band_grid[k+1] - band_grid[k]);
    band_slope = -0.5 * dinverse / (inverse * $sqrt(inverse));
    return 1.0 / $sqrt(inverse);
  endfunction

  function automatic real pump_table(input int code, input real v, input bit up, input bit far);
    int k;
    real x, y0, y1;
    if (v < pump_grid[0]) v = pump_grid[0];
    if (v > pump_grid[pump_points-1]) v = pump_grid[pump_points-1];
    k = segment(v, pump_points, 0);
    x = (v - pump_grid[k]) / (pump_grid[k+1] - pump_grid[k]);
    if (far) begin
      y0 = up ? pump_far_up[code*GRID + k] : pump_far_dn[code*GRID + k];
      y1 = up ? pump_far_up[code*GRID + k+1] : pump_far_dn[code*GRID + k+1];
    end else begin
      y0 = up ? pump_up[code*GRID + k] : pump_dn[code*GRID + k];
      y1 = up ? pump_up[code*GRID + k+1] : pump_dn[code*GRID + k+1];
    end
    return y0 + x * (y1 - y0);
  endfunction

  function automatic real leak_at(input real v);
    int k;
    real x;
    if (v < pump_grid[0]) v = pump_grid[0];
    if (v > pump_grid[pump_points-1]) v = pump_grid[pump_points-1];
    k = segment(v, pump_points, 0);
    x = (v - pump_grid[k]) / (pump_grid[k+1] - pump_grid[k]);
    return hold_leak[k] + x * (hold_leak[k+1] - hold_leak[k]);
  endfunction

  // filter: C1 behind R1 and the gate nodes (cg) behind rg meet at vctrl with the pump, leakage and preset

  function automatic void filter_matrix();
    real g_preset, half, spread;
    g_preset = preset_now ? 1.0 / preset_r : 0.0;
    j_node = i_source + g_preset * vpreset;
    g_node = 1.0 / r1 + 1.0 / rg + g_preset;
    a11 = (1.0 / (r1 * g_node) - 1.0) / (r1 * c1);
    a12 = 1.0 / (rg * g_node * r1 * c1);
    a21 = 1.0 / (r1 * g_node * rg * cg);
    a22 = (1.0 / (rg * g_node) - 1.0) / (rg * cg);
    b1 = j_node / (g_node * r1 * c1);
    b2 = j_node / (g_node * rg * cg);
    half = 0.5 * (a11 + a22);
    spread = $sqrt(0.25 * (a11 - a22) * (a11 - a22) + a12 * a21);
    lambda1 = half + spread;
    lambda2 = half - spread;
  endfunction

  function automatic real node_voltage(input real c1_voltage, input real gate_voltage);
    return (c1_voltage / r1 + gate_voltage / rg + j_node) / g_node;
  endfunction

  // exp(z), (exp(z)-1)/z and (exp(z)-1-z)/z^2
  function automatic real kernel(input int order, input real z);
    if (order == 0) return $exp(z);
    if (order == 1) return (z > -1e-5 && z < 1e-5) ? 1.0 + z / 2.0 + z * z / 6.0 : ($exp(z) - 1.0) / z;
    return (z > -1e-3 && z < 1e-3) ? 0.5 + z / 6.0 + z * z / 24.0 : ($exp(z) - 1.0 - z) / (z * z);
  endfunction

  // exp(A t) = alpha I + beta A, and its first and second integrals in time
  function automatic void coefficients(input int order, input real t);
    real e1, e2, scale;
    scale = (order == 0) ? 1.0 : (order == 1) ? t : t * t;
    e1 = scale * kernel(order, lambda1 * t);
    e2 = scale * kernel(order, lambda2 * t);
    coefficient_alpha = (lambda1 * e2 - lambda2 * e1) / (lambda1 - lambda2);
    coefficient_beta = (e1 - e2) / (lambda1 - lambda2);
  endfunction

  // state after t, and the time integral of the gate voltage over t
  function automatic void evolve(input real t);
    real alpha0, beta0, alpha1, beta1, alpha2, beta2;
    coefficients(0, t);
    alpha0 = coefficient_alpha;
    beta0 = coefficient_beta;
    coefficients(1, t);
    alpha1 = coefficient_alpha;
    beta1 = coefficient_beta;
    coefficients(2, t);
    alpha2 = coefficient_alpha;
    beta2 = coefficient_beta;
    next_c1 = alpha0 * v_c1 + beta0 * (a11 * v_c1 + a12 * v_gate) + alpha1 * b1 + beta1 * (a11 * b1 + a12 * b2);
    next_gate = alpha0 * v_gate + beta0 * (a21 * v_c1 + a22 * v_gate) + alpha1 * b2 + beta1 * (a21 * b1 + a22 * b2);
    next_integral = alpha1 * v_gate + beta1 * (a21 * v_c1 + a22 * v_gate) + alpha2 * b2 + beta2 * (a21 * b1 + a22 * b2);
  endfunction

  // share of the settled frequency that the oscillator is off by at time t after the core's power-up
  function automatic real offset_share(input real offset, input real tau, input real t);
    if (offset == 0.0 || t < t_wake) return 0.0;
    return offset * $exp(-(t - t_wake) / tau);
  endfunction

  function automatic real wake_share(input real t);
    return offset_share(wake_offset, wake_tau, t) + offset_share(tail_offset, tail_tau, t);
  endfunction

  // the offsets' cycles over t from t_state, in units of the frequency
  function automatic real wake_cycles(input real t);
    real cycles;
    cycles = 0.0;
    if (wake_offset != 0.0) cycles = offset_share(wake_offset, wake_tau, t_state) * wake_tau * (1.0 - $exp(-t / wake_tau));
    if (tail_offset != 0.0) cycles = cycles + offset_share(tail_offset, tail_tau, t_state) * tail_tau * (1.0 - $exp(-t / tail_tau));
    return cycles;
  endfunction

  // oscillator cycles gained over t, from the tuning curve linearised at the present gate voltage
  function automatic real cycles_over(input real t, input real gate_integral);
    real f0;
    f0 = band_frequency(band_now, v_gate);
    return f0 * t + band_slope * (gate_integral - v_gate * t) + f0 * wake_cycles(t);
  endfunction

  function automatic void advance(input real t);
    if (t <= 0) return;
    filter_matrix();
    evolve(t);
    if (osc_on && !div_held) phase = phase + cycles_over(t, next_integral);
    v_c1 = next_c1;
    v_gate = next_gate;
  endfunction

  // pump, leakage and their dependence on the node voltage

  function automatic real source_current(input real v);
    real current;
    current = 0.0;
    if (!bias_on || hold_now) current = leak_at(v);
    else begin
      if (up_on) current = current - pump_table(icp_now, v, 1, past_knee);
      if (dn_on) current = current + pump_table(icp_now, v, 0, past_knee);
    end
    return current;
  endfunction

  // the pump's current depends on the node voltage that it sets, so the node is solved by bisection
  function automatic void set_source();
    real quiet, low, high, middle, residual, slope;
    int step;
    i_source = 0.0;
    filter_matrix();
    quiet = node_voltage(v_c1, v_gate);
    if (!bias_on || hold_now || (!up_on && !dn_on)) begin
      i_source = source_current(quiet);
      filter_matrix();
      return;
    end
    low = -0.5;
    high = vdd + 0.5;
    middle = quiet;
    for (step = 0; step < 30; step++) begin
      residual = middle - quiet - source_current(middle) / g_node;
      if (residual > -1e-7 && residual < 1e-7) break;
      if (residual > 0) high = middle; else low = middle;
      // the table is piecewise linear, so a Newton step lands exactly unless it leaves the segment
      slope = 1.0 - (source_current(middle + 1e-4) - source_current(middle - 1e-4)) / (2e-4 * g_node);
      middle = (slope > 0.1) ? middle - residual / slope : 0.5 * (low + high);
      if (middle <= low || middle >= high) middle = 0.5 * (low + high);
    end
    i_source = source_current(middle);
    filter_matrix();
  endfunction

  function automatic void outputs();
    vctrl = node_voltage(v_c1, v_gate);
    freq = osc_on ? band_frequency(band_now, v_gate) * (1.0 + wake_share(t_state)) : 0.0;
  endfunction

  function automatic void fail(input string what);
    assertion_failures++;
    $error("naplo_analog at %0.3f ns: %s", now_ps() / 1000.0, what);
  endfunction

  function automatic void check_range();
    bit bad;
    bad = vctrl < -0.01 || vctrl > vdd + 0.01 || v_c1 < -0.01 || v_c1 > vdd + 0.01;
    if (bad && !bad_range) fail($sformatf("vctrl %0.3f V (C1 at %0.3f V) outside 0 to vdd", vctrl, v_c1));
    bad_range = bad;
  endfunction

  function automatic void update();
    real t;
    t = now_s();
    if (t > t_state) advance(t - t_state);
    t_state = t;
  endfunction

  // scheduling

  function automatic void schedule(input int slot, input real delay_s);
    due[slot] = now_ps() + delay_s / PS;
    reschedules++;
  endfunction

  function automatic void cancel(input int slot);
    due[slot] = NEVER;
  endfunction

  function automatic void post(input int slot);
    due[slot] = now_ps();
    reschedules++;
  endfunction

  function automatic real next_target();
    return (phase < 0.5 * divide - 1e-3) ? 0.5 * divide : divide;
  endfunction

  // next divider crossing by Newton's method on the closed-form phase, or a refresh at the horizon
  function automatic void predict();
    real target, t, f0, slope, error, rate;
    int step;
    if (!osc_on || div_held) begin
      cancel(CROSS);
      return;
    end
    target = next_target();
    cross_target = target;
    f0 = band_frequency(band_now, v_gate);
    slope = band_slope;
    t = (target - phase) / f0;
    if (t < 0) t = 0;
    for (step = 0; step < 12 && t <= HORIZON; step++) begin
      evolve(t);
      error = phase + f0 * t + slope * (next_integral - v_gate * t) + f0 * wake_cycles(t) - target;
      if (error < 1e-7 && error > -1e-7) break;
      rate = f0 + slope * (next_gate - v_gate) + f0 * wake_share(t_state + t);
      if (rate < 0.1 * f0) rate = 0.1 * f0;
      t = t - error / rate;
      if (t < 0) t = 0;
    end
    schedule(CROSS, (t > HORIZON) ? HORIZON : t);
  endfunction

  // checks

  function automatic void check_polarity();
    bit bad;
    bad = bias_on && !hold_now && (up_on != dn_on) && (up_on ? i_source > 0 : i_source < 0);
    if (bad && !bad_polarity) fail($sformatf("pump drives %0.1f uA into vctrl with %s alone", i_source * 1e6,
                                             up_on ? "up" : "dn"));
    bad_polarity = bad;
  endfunction

  function automatic void check_codes();
    bit bad;
    bad = (^{band, icp_sel, pd_bias, pd, hold, preset, div_rst, out_en, pe_clr}) === 1'bx;
    if (bad && !bad_code) fail($sformatf("unknown control: band %b icp_sel %b pd_bias %b pd %b hold %b preset %b div_rst %b out_en %b pe_clr %b",
                                         band, icp_sel, pd_bias, pd, hold, preset, div_rst, out_en, pe_clr));
    bad_code = bad;
  endfunction

  function automatic void check_window();
    real quiet;
    bit bad;
    quiet = (v_c1 / r1 + v_gate / rg) / (1.0 / r1 + 1.0 / rg);
    bad = out_en === 1'b1 && !hold_now && pd === 1'b0 && (quiet < window_low || quiet > window_high);
    if (bad && !bad_window) fail($sformatf("vctrl %0.3f V outside the window %0.2f to %0.2f V in lock",
                                           quiet, window_low, window_high));
    bad_window = bad;
  endfunction

  function automatic void record_pair();
    phase_error = t_dn_edge - t_up_edge;
    pairs++;
    if (out_en === 1'b1 && !hold_now && pd === 1'b0 && (phase_error > lock_error || phase_error < -lock_error))
      lock_misses++;
    else lock_misses = 0;
    if (lock_misses >= 64 && !bad_lock) begin
      fail($sformatf("out_en held through 64 cycles of phase error beyond %0.0f ps (last %0.1f ps)",
                     lock_error / PS, phase_error / PS));
      bad_lock = 1;
    end
    if (lock_misses == 0) bad_lock = 0;
  endfunction

  function automatic void latch_controls();
    if ((^band) !== 1'bx) band_now = {27'd0, band};
    if ((^icp_sel) !== 1'bx) icp_now = {29'd0, icp_sel};
    preset_now = (preset === 1'b1);
    hold_now = (hold !== 1'b0);
  endfunction

  // actions

  function automatic void pfd_set(input bit is_up);
    if (in_reset || div_rst !== 1'b0) return;
    if (is_up) begin
      up_state = 1;
      t_up_edge = now_s() - pfd_delay_up;
      if (pump_delay > 0) schedule(UP_ON, pump_delay); else up_on = 1;
    end else begin
      dn_state = 1;
      t_dn_edge = now_s() - pfd_delay_dn;
      if (pump_delay > 0) schedule(DN_ON, pump_delay); else dn_on = 1;
    end
    if (up_state && dn_state) begin
      in_reset = 1;
      record_pair();
      schedule(PFD_CLEAR, pfd_reset);
    end
  endfunction

  function automatic void crossing();
    if (osc_on && !div_held && phase >= cross_target - 1e-4) begin
      if (cross_target == divide) begin
        phase = phase - divide;
        schedule(FB_RISE, div_delay);
        // fb2 may come before the cycle that launches fb, so it is then placed a count ahead
        schedule(FB2_TOGGLE, (div2_delay >= 0) ? div2_delay : divide / band_frequency(band_now, v_gate) + div2_delay);
      end else schedule(FB_FALL, div_delay);
    end
  endfunction

  function automatic void dividers_off();
    fb = 0;
    fb2 = 0;
    cancel(FB_RISE);
    cancel(FB_FALL);
    cancel(FB2_TOGGLE);
  endfunction

  // the tank's common level rises from ground when the core powers up and falls back when it stops, and the
  // coupling capacitors carry that step onto the gate nodes, from where it settles into C1
  function automatic void core_power();
    bit powered;
    powered = bias_on && pd === 1'b0;
    if (powered == core_powered) return;
    core_powered = powered;
    v_gate = v_gate + (powered ? wake_charge : -wake_charge) / cg;
    if (powered) t_wake = now_s();
  endfunction

  function automatic void power_state();
    core_power();
    if (!(bias_on && pd === 1'b0)) begin
      osc_on = 0;
      cancel(OSC_ON);
      dividers_off();
    end else if (!osc_on && due[OSC_ON] >= NEVER) schedule(OSC_ON, osc_start);
  endfunction

  function automatic void gate_state();
    if (!osc_on || pd !== 1'b0) begin
      out_active = 0;
      cancel(GATE);
    end else if (gate_target != (out_en === 1'b1) || (out_active != gate_target && due[GATE] >= NEVER)) begin
      gate_target = (out_en === 1'b1);
      schedule(GATE, gate_delay);
    end
  endfunction

  // a pump current that starts alone runs to its knee; the other one starting, or both stopping, ends it
  function automatic void pump_knee();
    if (up_on != dn_on) begin
      if (!lone_on) begin
        lone_on = 1;
        past_knee = 0;
        schedule(KNEE, up_on ? pump_knee_up : pump_knee_dn);
      end
    end else begin
      lone_on = 0;
      past_knee = 0;
      cancel(KNEE);
    end
  endfunction

  function automatic void pump_off();
    up_state = 0;
    dn_state = 0;
    up_on = 0;
    dn_on = 0;
    in_reset = 0;
    cancel(UP_ON);
    cancel(DN_ON);
  endfunction

  // every action and input goes through here, so the state is brought up to now exactly once
  function automatic void handle(input int what);
    bit moves;
    update();
    moves = 1;
    case (what)
      UP_SET: pfd_set(1);
      DN_SET: pfd_set(0);
      PFD_CLEAR: pump_off();
      UP_ON: up_on = up_state;
      DN_ON: dn_on = dn_state;
      KNEE: past_knee = lone_on;
      PE_SAMPLE: begin
        if ((up_state || dn_state) && pe_clr !== 1'b1) pe = 1;
        moves = 0;
      end
      CROSS: crossing();
      FB_RISE: begin
        fb = 1;
        if (div_rst === 1'b0) schedule(DN_SET, pfd_delay_dn);
        if (due[PE_SAMPLE] >= NEVER) schedule(PE_SAMPLE, pe_delay);
        moves = 0;
      end
      FB_FALL: begin
        fb = 0;
        moves = 0;
      end
      FB2_TOGGLE: begin
        fb2 = !fb2;
        moves = 0;
      end
      BIAS_ON: begin
        bias_on = 1;
        power_state();
      end
      OSC_ON: begin
        osc_on = 1;
        gate_state();
      end
      GATE: begin
        out_active = gate_target && osc_on && pd === 1'b0;
        moves = 0;
      end
      REFERENCE: begin
        check_codes();
        check_window();
        if (div_rst === 1'b0) schedule(UP_SET, pfd_delay_up);
        if (due[PE_SAMPLE] >= NEVER) schedule(PE_SAMPLE, pe_delay);
        moves = 0;
      end
      CLEAR: begin
        pe = 0;
        moves = 0;
      end
      CONTROLS: begin
        check_codes();
        latch_controls();
      end
      DIVIDER_RESET: begin
        if (div_rst !== 1'b0) begin
          pump_off();
          cancel(UP_SET);
          cancel(DN_SET);
          cancel(PFD_CLEAR);
          div_held = 1;
          dividers_off();
        end else if (div_held) begin
          // the first fb edge follows after div_restart oscillator cycles and the divider delay
          div_held = 0;
          phase = divide - div_restart - restart_phase * band_frequency(band_now, v_gate);
          if (div2_delay < 0 && (divide - phase) / band_frequency(band_now, v_gate) + div2_delay > 0)
            schedule(FB2_TOGGLE, (divide - phase) / band_frequency(band_now, v_gate) + div2_delay);
        end
      end
      BIAS: begin
        if (pd_bias !== 1'b0) begin
          bias_on = 0;
          cancel(BIAS_ON);
        end else if (!bias_on && due[BIAS_ON] >= NEVER) schedule(BIAS_ON, bias_start);
        power_state();
        gate_state();
      end
      POWER: begin
        power_state();
        gate_state();
      end
      ENABLE: begin
        gate_state();
        moves = 0;
      end
      default: moves = 0;
    endcase
    if (moves) begin
      pump_knee();
      set_source();
      check_polarity();
      predict();
    end
    outputs();
    check_range();
  endfunction

  // start

  initial begin : load
    string params_path, band_path;
    real start_voltage;
    int slot;
    loaded = 0;
    assertion_failures = 0;
    fb = 0;
    fb2 = 0;
    pe = 0;
    out_active = 0;
    vctrl = 0.0;
    freq = 0.0;
    for (slot = 0; slot < SLOTS; slot++) due[slot] = NEVER;
    if (!$value$plusargs("naplo_params=%s", params_path)) $fatal(1, "naplo_analog: +naplo_params=PATH is missing");
    if (!$value$plusargs("naplo_band=%s", band_path)) $fatal(1, "naplo_analog: +naplo_band=PATH is missing");
    read_params(params_path);
    read_band(band_path);
    for (slot = 0; slot < CODES; slot++)
      if (band_frequency(slot, window_low) <= band_frequency(slot, window_high))
        fail($sformatf("band %0d: frequency does not fall with vctrl over the window", slot));
    if (!$value$plusargs("naplo_restart_phase=%f", restart_phase)) restart_phase = 0.0;
    if (!$value$plusargs("naplo_vctrl0=%f", start_voltage)) start_voltage = vpreset;
    v_c1 = start_voltage;
    v_gate = start_voltage;
    i_source = 0.0;
    lone_on = 0;
    past_knee = 0;
    t_state = now_s();
    phase = 0.0;
    div_held = 1;
    band_now = 0;
    icp_now = 0;
    latch_controls();
    // +naplo_powered starts with the bias and oscillator running, as a transistor run from initial conditions
    bias_on = $test$plusargs("naplo_powered");
    osc_on = bias_on && pd === 1'b0;
    core_powered = osc_on;
    t_wake = -1.0;
    loaded = 1;
    post(BIAS);
    post(DIVIDER_RESET);
  end

  // the scheduler alone calls handle(), one slot at a time in time order
  always begin : scheduler
    real earliest, wait_ps, last_time, now;
    int slot, first, seen, repeats;
    if (!loaded) @(posedge loaded);
    last_time = -1.0;
    repeats = 0;
    forever begin
      seen = reschedules;
      first = -1;
      earliest = NEVER;
      for (slot = 0; slot < SLOTS; slot++)
        if (due[slot] < earliest) begin
          earliest = due[slot];
          first = slot;
        end
      now = now_ps();
      if (first >= 0 && earliest <= now + 1e-3) begin
        if (now == last_time) repeats++; else repeats = 0;
        last_time = now;
        if (repeats > 10000) $fatal(1, "naplo_analog: action %0d repeats without time passing", first);
        due[first] = NEVER;
        handle(first);
      end else if (first < 0) wait (reschedules != seen);
      else begin
        wait_ps = earliest - now;
        fork
          #(wait_ps);
          wait (reschedules != seen);
        join_any
        disable fork;
      end
    end
  end

  // inputs

  always @(posedge refclk) if (loaded) post(REFERENCE);
  always @(posedge pe_clr) if (loaded) post(CLEAR);
  always @(div_rst) if (loaded) post(DIVIDER_RESET);
  always @(pd_bias) if (loaded) post(BIAS);
  always @(pd) if (loaded) post(POWER);
  always @(out_en) if (loaded) post(ENABLE);
  always @(hold or preset or band or icp_sel) if (loaded) post(CONTROLS);

  // standby longer than is worth simulating: the interval is integrated in closed form while the oscillator
  // is off, with the leakage held constant over steps of at most 5 mV
  task automatic jump(input real seconds);
    real left, step, limit;
    update();
    if (osc_on) fail("jump asked for while the oscillator runs");
    left = seconds;
    while (left > 0) begin
      set_source();
      limit = (i_source != 0.0) ? 5e-3 * (c1 + cg) / (i_source > 0 ? i_source : -i_source) : left;
      step = (limit < left && !preset_now) ? limit : left;
      advance(step);
      left = left - step;
    end
    set_source();
    outputs();
    check_range();
  endtask

  // C1 and the gate nodes set to a voltage, as a standby's leakage could leave them; a power-down posted in the
  // same instant moves the gate nodes first, so that the forced voltage stands
  task automatic force_tuning(input real voltage);
    update();
    core_power();
    v_c1 = voltage;
    v_gate = voltage;
    set_source();
    outputs();
    check_range();
  endtask

  final $display("assertion_failures = %0d", assertion_failures);

endmodule
