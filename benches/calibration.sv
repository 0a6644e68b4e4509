// ============================================================================
// calibration.sv : calibrator search on the model of one die or many
// ============================================================================
`timescale 1ns/1ps

module calibration;

  localparam real LIMIT_TRIALS = 40.0;  // CAL_DONE within this many retentions

  // --------------------------------------------------------------------------
  // Clock, scaled by a power of two
  // --------------------------------------------------------------------------
  wire clk;
  scaled_clock clock (.clk(clk));

  wire macro_clk = ~clk;

  // --------------------------------------------------------------------------
  // Macro model and calibrator
  // --------------------------------------------------------------------------
  logic       rst_n = 1'b0;
  wire [15:0] dout;
  wire [2:0]  rep_addr;
  wire        rep_we, rep_re, rep_d, rep_ce, rep_q;
  wire [9:0]  refresh_code;
  wire        cal_done, code_top;

  sessionbuffer_model macro (
    .CLK(macro_clk), .ADDR(4'd0), .WE(1'b0), .RE(1'b0), .DIN(16'd0), .DOUT(dout),
    .REP_ADDR(rep_addr), .REP_WE(rep_we), .REP_RE(rep_re), .REP_D(rep_d), .REP_Q(rep_q)
  );

  calibrator dut (
    .clk(clk), .rst_n(rst_n), .REP_Q(rep_q),
    .REP_ADDR(rep_addr), .REP_WE(rep_we), .REP_RE(rep_re), .REP_D(rep_d), .REP_CE(rep_ce),
    .REFRESH_CODE(refresh_code), .CAL_DONE(cal_done), .CODE_TOP(code_top)
  );

  // --------------------------------------------------------------------------
  // One die
  // --------------------------------------------------------------------------
  function automatic real worst_retention(input int first, input int last);
    worst_retention = 1e30;
    for (int index = first; index <= last; index++)
      if (macro.retention_s(index) < worst_retention)
        worst_retention = macro.retention_s(index);
  endfunction

  // Loads the die's cells, calibrates it from reset and prints its figures
  // with the given prefix
  task automatic calibrate(input string path, input string prefix);
    real replica, array_worst, period_s, cycles, limit, interval_s;

    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    macro.load_parameters(path);
    replica     = worst_retention(256, 263);
    array_worst = worst_retention(0, 255);

    clock.scale_to(replica);
    period_s = clock.period_s();

    repeat (3) @(negedge clk);
    rst_n  = 1'b1;
    cycles = 0.0;
    limit  = LIMIT_TRIALS * replica / period_s + 10000.0;
    while (cal_done !== 1'b1 && cycles < limit) begin
      @(negedge clk);
      cycles += 1.0;
    end
    if (cal_done !== 1'b1)
      $fatal(1, "calibration: %s gave no CAL_DONE after %0.0f cycles", path, cycles);

    interval_s = (32.0 + refresh_code[4:0]) * (2.0 ** refresh_code[9:5]) * period_s;
    $display("%sclock_scale_power = %0d", prefix, clock.scale_power);
    $display("%scode_exponent = %0d", prefix, refresh_code[9:5]);
    $display("%scode_mantissa = %0d", prefix, refresh_code[4:0]);
    $display("%scode_top = %0d", prefix, code_top);
    $display("%scalibration_time_s = %.6e", prefix, cycles * period_s);
    $display("%sreplica_retention_s = %.6e", prefix, replica);
    $display("%sarray_retention_s = %.6e", prefix, array_worst);
    $display("%srefresh_interval_s = %.6e", prefix, interval_s);
    $display("%srefresh_ratio = %.6f", prefix, interval_s / array_worst);
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  // +cells=PATH calibrates one die. +dies=N with +die_folder=DIR calibrates
  // DIR/die_0000.txt onwards, each from reset, and prefixes its figures
  // with its number.
  initial begin
    string path, folder;
    int    dies;
    if ($value$plusargs("cells=%s", path))
      calibrate(path, "");
    else if ($value$plusargs("dies=%d", dies) && $value$plusargs("die_folder=%s", folder))
      for (int die = 0; die < dies; die++)
        calibrate($sformatf("%s/die_%04d.txt", folder, die), $sformatf("die %0d ", die));
    else
      $fatal(1, "calibration: give +cells=PATH, or +dies=N and +die_folder=DIR");
    $finish;
  end

endmodule
