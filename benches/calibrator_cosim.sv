// ============================================================================
// calibrator_cosim.sv : calibrator with one port vector each way
// ============================================================================
`timescale 1ns/1ps

// d_cosim maps the instance's digital nodes onto each vector most
// significant bit first: [CLK RST_N REP_Q] in, and [REP_ADDR2 REP_ADDR1
// REP_ADDR0 REP_WE REP_RE REP_D REP_CE CAL_DONE CODE_TOP REFRESH_CODE9 ...
// REFRESH_CODE0] out. CLK is the macro's clock, which the calibrator runs on
// inverted.
module calibrator_cosim (
  input  logic [2:0]  inputs,
  output logic [18:0] outputs
);

  calibrator calibrator (
    .clk          (~inputs[2]),
    .rst_n        (inputs[1]),
    .REP_Q        (inputs[0]),
    .REP_ADDR     (outputs[18:16]),
    .REP_WE       (outputs[15]),
    .REP_RE       (outputs[14]),
    .REP_D        (outputs[13]),
    .REP_CE       (outputs[12]),
    .CAL_DONE     (outputs[11]),
    .CODE_TOP     (outputs[10]),
    .REFRESH_CODE (outputs[9:0])
  );

endmodule

// The calibrator on a 100 MHz clock of its own, for a run whose analog
// steps span many cycles. d_cosim passes on at most one change of an input
// between two analog time points, so a clock fed in from ngspice loses its
// edges through a long hold, while Icarus keeps every edge of its own. The
// macro's CLK comes out gated by REP_CE, which changes at CLK fall.
// Ports, most significant bit first: [RST_N REP_Q] in, and [CLK_GATED
// REP_ADDR2 REP_ADDR1 REP_ADDR0 REP_WE REP_RE REP_D REP_CE CAL_DONE CODE_TOP
// REFRESH_CODE9 ... REFRESH_CODE0] out.
module calibrator_clocked #(
  parameter real HALF_PERIOD_NS = 5.0
) (
  input  logic [1:0]  inputs,
  output logic [19:0] outputs
);

  logic macro_clk = 1'b0;

  always #(HALF_PERIOD_NS) macro_clk = ~macro_clk;

  assign outputs[19] = macro_clk & outputs[12];

  calibrator_cosim calibrator (
    .inputs  ({macro_clk, inputs}),
    .outputs (outputs[18:0])
  );

endmodule
