module wake_logic #(
  parameter int BIAS_CYCLES    = 82,     // 1 us
  parameter int STARTUP_CYCLES = 6,      // 75 ns
  parameter int OTHER_STARTUP_CYCLES = 9
) (
  input wire clk
);
endmodule
