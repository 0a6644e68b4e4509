// ============================================================================
// model_retention.sv : model retention of each row of column 0
// ============================================================================
`timescale 1ns/1ps

module model_retention;

  localparam real PERIOD_NS = 10.0;

  logic        clk  = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic        we   = 1'b0;
  logic        re   = 1'b0;
  wire  [15:0] dout;
  wire         rep_q;
  real         written_s [16];

  sessionbuffer_model macro (
    .CLK(clk), .ADDR(addr), .WE(we), .RE(re), .DIN(16'hffff), .DOUT(dout),
    .REP_ADDR(3'd0), .REP_WE(1'b0), .REP_RE(1'b0), .REP_D(1'b0), .REP_Q(rep_q)
  );

  task automatic cycle();
    #(PERIOD_NS / 2.0) clk = 1'b1;
    #(PERIOD_NS / 2.0) clk = 1'b0;
  endtask

  // The rows are written in order, one a cycle, and row 15 is read back in
  // the next cycle, as in the transistor trial. A row's retention is the time
  // from its write to the instant it would first read zero.
  initial begin
    for (int row = 0; row < 16; row++) begin
      addr = 4'(row);
      we   = 1'b1;
      written_s[row] = ($realtime + PERIOD_NS / 2.0) * 1e-9;
      cycle();
    end
    we = 1'b0;
    re = 1'b1;
    cycle();
    re = 1'b0;
    cycle();
    for (int row = 0; row < 16; row++)
      $display("row %0d retention_s %.9e", row,
               $realtime * 1e-9 - written_s[row] + macro.remaining_s(row * 16));
    $finish;
  end

endmodule
