`timescale 1ps/1fs

// the model alone from a preset band code and tuning voltage, as the transistor loop is started
module tb_step;
  logic refclk = 0;
  logic [4:0] band;
  logic [2:0] icp_sel;
  logic pd_bias = 0, pd = 0, hold = 0, preset = 0, div_rst = 1, out_en = 0, pe_clr = 0;
  wire fb, fb2, pe, out_active;
  real vctrl, freq;

  naplo_analog analog (.*);

  int code, icp, cycles, trace;
  real release_ps, start_ps, period_ps, stop_ps;
  string path;

  initial begin
    if (!$value$plusargs("band=%d", code) || !$value$plusargs("icp=%d", icp) ||
        !$value$plusargs("release=%f", release_ps) || !$value$plusargs("ref_start=%f", start_ps) ||
        !$value$plusargs("period=%f", period_ps) || !$value$plusargs("cycles=%d", cycles) ||
        !$value$plusargs("trace=%s", path))
      $fatal(1, "tb_step: +band +icp +release +ref_start +period +cycles +trace are needed");
    band = code;
    icp_sel = icp;
    // without a reference the pump stays on hold, so that a lone dn cannot drive vctrl to the rail
    hold = (start_ps < 0);
    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "tb_step: cannot write %s", path);
    #(release_ps) div_rst = 0;
  end

  // no reference edge when ref_start is negative: the first feedback edge alone is read
  initial begin
    #1;
    if (start_ps >= 0) begin
      #(start_ps - 1);
      repeat (cycles) begin
        refclk = 1;
        #(period_ps / 2) refclk = 0;
        #(period_ps / 2);
      end
    end else #(release_ps + 2 * period_ps);
    $fclose(trace);
    $finish;
  end

  always @(posedge refclk) $fwrite(trace, "ref %.6f %.6f\n", $realtime, analog.v_c1);
  always @(posedge fb) $fwrite(trace, "fb %.6f\n", $realtime);
endmodule
