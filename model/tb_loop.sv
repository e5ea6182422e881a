`timescale 1ps/1fs

// the model around the logic: a cold start, then standby episodes read from a file
module tb_loop;
  logic rst_n = 1'b1, refclk = 1'b0, standby = 1'b0;
  logic pclk = 1'b0;
  wire [7:0] prdata;
  wire [4:0] band;
  wire [2:0] icp_sel;
  wire pd_bias, pd, pd_q, hold, preset, div_rst, out_en, out_en_q, pe_clr, ready;
  wire fb, fb2, pe, out_active;
  real vctrl, freq;

  naplo_logic logic_top (
    .rst_n(rst_n), .refclk(refclk), .fb2(fb2), .pe(pe), .standby(standby),
    .pclk(pclk), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(4'd0), .pwdata(8'd0),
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

  real period, release_ps, stop_ps;
  bit asleep = 1'b0;
  int trace;
  string path, episodes_path;

  // host clock, unrelated to the reference
  always #(9850.0) pclk = ~pclk;

  initial begin
    if (!$value$plusargs("ref_period=%f", period) || !$value$plusargs("release=%f", release_ps) ||
        !$value$plusargs("stop=%f", stop_ps) || !$value$plusargs("trace=%s", path))
      $fatal(1, "tb_loop: +ref_period +release +stop +trace are needed");
    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "tb_loop: cannot write %s", path);
    $fwrite(trace, "release %.3f\n", release_ps);
    // a falling edge at the start, so that every asynchronous reset takes effect
    #1 rst_n = 1'b0;
    #(release_ps - 1) rst_n = 1'b1;
  end

  always begin
    #(period / 2.0) refclk = 1'b1;
    #(period / 2.0) refclk = 1'b0;
  end

  // standby episodes: start and length (ps), restart phase (ps), time jumped in closed form once the
  // preset is on (s), and C1's voltage when the blocks power down (negative: as it is)
  initial begin : episodes
    int fd, count;
    real start, length, phase, jump, rail, entered;
    string line;
    if ($value$plusargs("episodes=%s", episodes_path)) begin
      fd = $fopen(episodes_path, "r");
      if (fd == 0) $fatal(1, "tb_loop: cannot read %s", episodes_path);
      while (!$feof(fd)) begin
        if ($fgets(line, fd) == 0) break;
        count = $sscanf(line, "%f %f %f %f %f", start, length, phase, jump, rail);
        if (count <= 0) continue;
        if (count != 5) $fatal(1, "tb_loop: episode line '%s' needs five numbers", line);
        if (start > $realtime) #(start - $realtime);
        standby = 1'b1;
        asleep = 1'b1;
        entered = $realtime;
        $fwrite(trace, "standby_start %.3f\n", $realtime);
        if (rail >= 0.0) begin
          wait (pd === 1'b1);
          analog.force_tuning(rail);
        end
        if (jump > 0.0) begin
          wait (preset === 1'b1);
          #(10000.0);
          analog.jump(jump);
        end
        if (entered + length > $realtime) #(entered + length - $realtime);
        analog.restart_phase = phase * 1.0e-12;
        standby = 1'b0;
        asleep = 1'b0;
        $fwrite(trace, "standby_end %.3f %.6e\n", $realtime, jump);
      end
      $fclose(fd);
    end
  end

  initial begin
    #(stop_ps);
    $fclose(trace);
    $finish;
  end

  // edges are left out of the trace in standby, where nothing locks
  always @(posedge refclk) if (!asleep) $fwrite(trace, "ref %.3f %.6f\n", $realtime, analog.v_c1);
  always @(posedge fb) if (!asleep) $fwrite(trace, "fb %.3f\n", $realtime);
  always @(ready) $fwrite(trace, "ready %.3f %b\n", $realtime, ready);
  always @(band) $fwrite(trace, "band %.3f %0d\n", $realtime, band);
  always @(icp_sel) $fwrite(trace, "icp %.3f %0d\n", $realtime, icp_sel);
endmodule
