// ============================================================================
// logic_reset.sv : calibrator reset test, unknown outputs counted
// ============================================================================
`timescale 1ns/1ps

module logic_reset;

  localparam real PERIOD_NS       = 10.0;
  localparam int  RETENTION_CYCLES = 3000;
  localparam int  RUN_CYCLES       = 80000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       rep_q;
  logic [2:0] rep_addr;
  logic       rep_we, rep_re, rep_d, rep_ce;
  logic [9:0] refresh_code;
  logic       cal_done, code_top;

  calibrator dut (
    .clk(clk), .rst_n(rst_n), .REP_Q(rep_q),
    .REP_ADDR(rep_addr), .REP_WE(rep_we), .REP_RE(rep_re), .REP_D(rep_d), .REP_CE(rep_ce),
    .REFRESH_CODE(refresh_code), .CAL_DONE(cal_done), .CODE_TOP(code_top)
  );

  always #(PERIOD_NS/2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Replica stand-in
  // --------------------------------------------------------------------------
  // Eight cells captured at CLK rise (clk fall). A one reads back until it has
  // waited RETENTION_CYCLES. REP_Q is unknown until the first read, as the
  // macro's output latch is after power-up.
  logic         stored [8];
  longint       written_at [8];
  longint       cycle = 0;

  initial rep_q = 1'bx;

  always @(negedge clk) begin
    cycle <= cycle + 1;
    if (rep_we && !rep_re) begin
      stored[rep_addr]     <= rep_d;
      written_at[rep_addr] <= cycle;
    end
    if (rep_re && !rep_we)
      rep_q <= #2 stored[rep_addr] && (cycle - written_at[rep_addr] < RETENTION_CYCLES);
  end

  // --------------------------------------------------------------------------
  // Unknown outputs
  // --------------------------------------------------------------------------
  int unknown_outputs = 0;
  int checks          = 0;

  task automatic check_outputs(input string where);
    logic [17:0] outputs;
    outputs = {rep_addr, rep_we, rep_re, rep_d, rep_ce, refresh_code, cal_done, code_top};
    checks++;
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("unknown output at %0t ns (%s): %b", $time, where, outputs);
    end
  endtask

  // outputs settle after each clk rise, so they are read at clk fall
  always @(negedge clk) check_outputs(rst_n ? "running" : "in reset");

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  int     done_cycles = 0;
  logic [9:0] first_code;

  initial begin
    // reset is asserted at power-up, and the outputs must be known at once
    rst_n = 1'b0;
    #1 check_outputs("reset at power-up");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // first search, then reset in the middle of the next one
    wait (cal_done === 1'b1);
    first_code = refresh_code;
    repeat (200) @(negedge clk);
    rst_n = 1'b0;
    #1 check_outputs("reset in tracking");
    if (refresh_code !== 10'd0 || cal_done !== 1'b0) begin
      unknown_outputs++;
      $display("reset left code %b and CAL_DONE %b", refresh_code, cal_done);
    end
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (5000) @(negedge clk);
    rst_n = 1'b0;
    #1 check_outputs("reset in a search");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    wait (cal_done === 1'b1);
    if (refresh_code !== first_code) begin
      unknown_outputs++;
      $display("search after reset gave %b, first %b", refresh_code, first_code);
    end
  end

  initial begin
    repeat (RUN_CYCLES) @(negedge clk);
    if (cal_done !== 1'b1) begin
      unknown_outputs++;
      $display("CAL_DONE not reached in %0d cycles", RUN_CYCLES);
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
