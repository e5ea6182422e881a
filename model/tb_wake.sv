`timescale 1ps/1fs

// the model in standby with its bias on, woken at the times of the transistor wake run
module tb_wake;
  logic refclk = 0;
  logic [4:0] band;
  logic [2:0] icp_sel;
  logic pd_bias = 0, pd = 1, hold = 1, preset = 0, div_rst = 1, out_en = 0, pe_clr = 0;
  wire fb, fb2, pe, out_active;
  real vctrl, freq;

  naplo_analog analog (.*);

  int code, icp, cycles, trace;
  real start_ps, period_ps, wake_ps, release_ps, enable_ps;
  string path;

  initial begin
    if (!$value$plusargs("band=%d", code) || !$value$plusargs("icp=%d", icp) ||
        !$value$plusargs("ref_start=%f", start_ps) || !$value$plusargs("period=%f", period_ps) ||
        !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("wake=%f", wake_ps) ||
        !$value$plusargs("release=%f", release_ps) || !$value$plusargs("enable=%f", enable_ps) ||
        !$value$plusargs("trace=%s", path))
      $fatal(1, "tb_wake: +band +icp +ref_start +period +cycles +wake +release +enable +trace are needed");
    if (!(start_ps > 0 && wake_ps > 0 && release_ps > wake_ps && enable_ps > release_ps))
      $fatal(1, "tb_wake: the reference, wake, release and enable must follow each other");
    band = code;
    icp_sel = icp;
    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "tb_wake: cannot write %s", path);
    $fwrite(trace, "release %.6f\n", release_ps);
  end

  initial begin
    #(wake_ps) pd = 0;
    #(release_ps - wake_ps);
    div_rst = 0;
    hold = 0;
    #(enable_ps - release_ps) out_en = 1;
  end

  initial begin
    #(start_ps);
    repeat (cycles) begin
      refclk = 1;
      #(period_ps / 2) refclk = 0;
      #(period_ps / 2);
    end
    $fclose(trace);
    $finish;
  end

  always @(posedge refclk) $fwrite(trace, "ref %.6f %.6f\n", $realtime, analog.v_c1);
  always @(posedge fb) $fwrite(trace, "fb %.6f\n", $realtime);
endmodule
