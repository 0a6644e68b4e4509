// ============================================================================
// scaled_clock.sv : model bench clock, period scaled by a power of two
// ============================================================================
`timescale 1ns/1ps

// The model decays in real time, so a longer period shortens a run without
// moving the search's result in seconds. clk is the macro's CLK inverted.
module scaled_clock #(
  parameter real BASE_PERIOD_S = 10e-9,
  parameter real TARGET_CYCLES = 16384.0   // replica retention, clock scaled to it
) (
  output logic clk
);

  real half_period_ns = 0.5e9 * BASE_PERIOD_S;
  int  scale_power    = 0;

  initial clk = 1'b0;

  /* verilator lint_off ZERODLY */
  always #(half_period_ns) clk = ~clk;
  /* verilator lint_on ZERODLY */

  // the power of two that brings a retention near TARGET_CYCLES
  task automatic scale_to(input real retention_s);
    scale_power = 0;
    while (retention_s / (BASE_PERIOD_S * (2.0 ** scale_power)) > 2.0 * TARGET_CYCLES)
      scale_power++;
    half_period_ns = 0.5e9 * BASE_PERIOD_S * (2.0 ** scale_power);
  endtask

  function automatic real period_s();
    period_s = BASE_PERIOD_S * (2.0 ** scale_power);
  endfunction

endmodule
