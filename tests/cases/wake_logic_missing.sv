module wake_logic #(
  parameter int BIAS_CYCLES = 82
) (
  input wire clk
);
endmodule
