// ============================================================================
// calibrator_cosim.sv : calibrator with one port vector each way
// ============================================================================
`timescale 1ns/1ps

// d_cosim maps the instance's digital nodes onto each vector most
// significant bit first: [CLK RST_N REP_Q] in, and
// [REP_ADDR2 REP_ADDR1 REP_ADDR0 REP_WE REP_RE REP_D REP_CE CAL_DONE] out.
// CLK is the macro's clock, which the calibrator runs on inverted.
module calibrator_cosim (
  input  logic [2:0] inputs,
  output logic [7:0] outputs
);

  wire [9:0] refresh_code;
  wire       code_top;

  calibrator calibrator (
    .clk          (~inputs[2]),
    .rst_n        (inputs[1]),
    .REP_Q        (inputs[0]),
    .REP_ADDR     (outputs[7:5]),
    .REP_WE       (outputs[4]),
    .REP_RE       (outputs[3]),
    .REP_D        (outputs[2]),
    .REP_CE       (outputs[1]),
    .REFRESH_CODE (refresh_code),
    .CAL_DONE     (outputs[0]),
    .CODE_TOP     (code_top)
  );

endmodule
