// ============================================================================
// logic_bench.sv : self-checking calibrator bench around the macro model
// ============================================================================
`timescale 1ns/1ps

module logic_bench;

  localparam int CORNERS      = 5;
  localparam int STUCK_CYCLES = 60000;

  string corner_names [CORNERS] = '{"tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"};

  // --------------------------------------------------------------------------
  // Clock, scaled by a power of two
  // --------------------------------------------------------------------------
  wire clk;
  scaled_clock clock (.clk(clk));

  wire macro_clk = ~clk;

  // --------------------------------------------------------------------------
  // Macro model and calibrator
  // --------------------------------------------------------------------------
  logic        rst_n = 1'b0;
  logic [3:0]  addr  = 4'd0;
  logic        we    = 1'b0;
  logic        re    = 1'b0;
  logic [15:0] din   = 16'd0;
  wire  [15:0] dout;

  wire [2:0] rep_addr;
  wire       rep_we, rep_re, rep_d, rep_ce;
  wire       model_q;
  logic [1:0] q_mode = 2'd0;   // 0 the model, 1 stuck at zero, 2 stuck at one
  wire       rep_q = (q_mode == 2'd0) ? model_q : (q_mode == 2'd2);
  wire [9:0] refresh_code;
  wire       cal_done, code_top;

  sessionbuffer_model macro (
    .CLK(macro_clk), .ADDR(addr), .WE(we), .RE(re), .DIN(din), .DOUT(dout),
    .REP_ADDR(rep_addr), .REP_WE(rep_we), .REP_RE(rep_re), .REP_D(rep_d), .REP_Q(model_q)
  );

  calibrator dut (
    .clk(clk), .rst_n(rst_n), .REP_Q(rep_q),
    .REP_ADDR(rep_addr), .REP_WE(rep_we), .REP_RE(rep_re), .REP_D(rep_d), .REP_CE(rep_ce),
    .REFRESH_CODE(refresh_code), .CAL_DONE(cal_done), .CODE_TOP(code_top)
  );

  // A calibrator whose range ends at exponent 4, for the case of a
  // retention beyond the range, which the full range would take 1e11 cycles
  // to reach
  logic       range_rst_n = 1'b0;
  wire [2:0]  range_addr;
  wire        range_we, range_re, range_d, range_ce, range_q;
  wire [9:0]  range_code;
  wire        range_done, range_top;
  wire [15:0] range_dout;

  sessionbuffer_model macro_range (
    .CLK(macro_clk), .ADDR(4'd0), .WE(1'b0), .RE(1'b0), .DIN(16'd0), .DOUT(range_dout),
    .REP_ADDR(range_addr), .REP_WE(range_we), .REP_RE(range_re), .REP_D(range_d), .REP_Q(range_q)
  );

  calibrator #(.TOP_EXPONENT(4)) dut_range (
    .clk(clk), .rst_n(range_rst_n), .REP_Q(range_q),
    .REP_ADDR(range_addr), .REP_WE(range_we), .REP_RE(range_re), .REP_D(range_d), .REP_CE(range_ce),
    .REFRESH_CODE(range_code), .CAL_DONE(range_done), .CODE_TOP(range_top)
  );

  // --------------------------------------------------------------------------
  // Failures
  // --------------------------------------------------------------------------
  int failures = 0;

  task automatic fail(input string reason);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0t ns: %s", $time, reason);
  endtask

  // --------------------------------------------------------------------------
  // Codes
  // --------------------------------------------------------------------------
  function automatic real code_cycles(input logic [9:0] code);
    code_cycles = (32.0 + code[4:0]) * (2.0 ** code[9:5]);
  endfunction

  // largest code whose interval is at most the given number of cycles, the
  // minimum code below the range
  function automatic logic [9:0] code_at_most(input real cycles);
    code_at_most = 10'd0;
    for (int exponent = 31; exponent >= 0; exponent--) begin
      real unit;
      unit = 2.0 ** exponent;
      if (cycles >= 32.0 * unit) begin
        real mantissa;
        mantissa = $floor(cycles / unit) - 32.0;
        if (mantissa > 31.0)
          mantissa = 31.0;
        code_at_most = {exponent[4:0], 5'(int'(mantissa))};
        break;
      end
    end
  endfunction

  // --------------------------------------------------------------------------
  // Refresh controller of the chip
  // --------------------------------------------------------------------------
  // Rows are read and written back in turn, one every 1/16 of the interval
  // that REFRESH_CODE gives, so every row is refreshed once an interval.
  // Each read is checked against the pattern.
  logic [15:0] expected [16];
  logic        paused       = 1'b1;
  logic        filling      = 1'b0;
  logic        refresh_on   = 1'b0;
  logic        write_back   = 1'b0;
  int          fill_row     = 0;
  int          refresh_row  = 0;
  int          read_row     = 0;
  real         row_timer    = 0.0;
  int          lost_bits    = 0;

  always @(posedge clk) begin
    we        <= 1'b0;
    re        <= 1'b0;
    row_timer <= row_timer + 1.0;
    if (paused) begin
      write_back <= 1'b0;
      refresh_on <= 1'b0;
    end else if (filling) begin
      addr       <= 4'(fill_row);
      din        <= expected[fill_row];
      we         <= 1'b1;
      write_back <= 1'b0;
      fill_row   <= fill_row + 1;
      if (fill_row == 15) begin
        filling     <= 1'b0;
        refresh_on  <= 1'b1;
        refresh_row <= 0;
        row_timer   <= 0.0;
      end
    end else if (write_back) begin
      if (dout !== expected[read_row]) begin
        lost_bits <= lost_bits + $countones(dout ^ expected[read_row]);
        fail($sformatf("row %0d read %h, stored %h", read_row, dout, expected[read_row]));
      end
      addr       <= 4'(read_row);
      din        <= expected[read_row];
      we         <= 1'b1;
      write_back <= 1'b0;
    end else if (refresh_on && row_timer >= $floor(code_cycles(refresh_code) / 16.0) - 1.0) begin
      addr        <= 4'(refresh_row);
      re          <= 1'b1;
      read_row    <= refresh_row;
      write_back  <= 1'b1;
      refresh_row <= (refresh_row + 1) % 16;
      row_timer   <= 0.0;
    end
  end

  // called between clock rises, so the controller's own edge never races it
  task automatic write_pattern();
    for (int row = 0; row < 16; row++)
      expected[row] = (row % 2 == 0) ? 16'h5555 : 16'haaaa;
    fill_row = 0;
    paused   = 1'b0;
    filling  = 1'b1;
    wait (filling == 1'b0);
  endtask

  // --------------------------------------------------------------------------
  // Standing checks
  // --------------------------------------------------------------------------
  // The macro's clock may stop while REP_CE is low, so the last REP_WE that
  // it captured must be low by then, or the replica's WBL would stay high
  // through the hold.
  logic captured_we = 1'b0;
  logic was_done    = 1'b0;

  always @(negedge clk) begin
    if (rst_n) begin
      if (rep_ce)
        captured_we <= rep_we;
      else if (captured_we)
        fail("REP_CE low while the last captured REP_WE is high");
      if (!cal_done && !was_done && refresh_code != 10'd0)
        fail("a code other than the minimum before CAL_DONE");
      if (rep_we && rep_re)
        fail("REP_WE and REP_RE high together");
    end
  end

  // --------------------------------------------------------------------------
  // Helpers
  // --------------------------------------------------------------------------
  // shortest retention of the model's cells first to last
  function automatic real worst_retention(input int first, input int last);
    worst_retention = 1e30;
    for (int index = first; index <= last; index++)
      if (macro.retention_s(index) < worst_retention)
        worst_retention = macro.retention_s(index);
  endfunction

  function automatic real replica_retention();
    replica_retention = worst_retention(256, 263);
  endfunction

  function automatic real array_retention();
    array_retention = worst_retention(0, 255);
  endfunction

  task automatic reset_calibrator();
    rst_n = 1'b0;
    was_done = 1'b0;
    captured_we = 1'b0;
    repeat (3) @(negedge clk);
    if (refresh_code !== 10'd0 || cal_done !== 1'b0 || code_top !== 1'b0)
      fail("outputs in reset are not the minimum code with CAL_DONE low");
    rst_n = 1'b1;
  endtask

  // runs until CAL_DONE, at most the given number of cycles
  task automatic wait_done(input real limit, output logic reached);
    real cycles;
    cycles  = 0.0;
    reached = 1'b0;
    while (cycles < limit) begin
      @(negedge clk);
      cycles += 1.0;
      if (cal_done === 1'b1) begin
        reached = 1'b1;
        break;
      end
    end
    was_done = reached;
  endtask

  task automatic run_cycles(input real count);
    for (real done = 0.0; done < count; done += 1.0)
      @(negedge clk);
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------
  logic [9:0] corner_code [CORNERS];

  string parameter_dir;

  // the array's data of the last case would not survive new parameters,
  // so its refresh pauses until the pattern is written again
  task automatic setup_corner(input int corner);
    paused = 1'b1;
    @(negedge clk);
    @(negedge clk);
    macro.load_parameters({parameter_dir, "/", corner_names[corner], ".txt"});
    macro.set_leakage_scale(1.0);
    clock.scale_to(replica_retention());
  endtask

  // calibration at one corner's parameters, then tracking with the array
  // refreshed at the code
  task automatic calibrate(input int corner);
    real        retention, array_worst, t_rep_cycles, interval_s;
    logic [9:0] t_code, expected_code;
    logic       reached;

    setup_corner(corner);
    retention   = replica_retention();
    array_worst = array_retention();

    // the longest trial that passes holds less than the replica's retention
    t_rep_cycles  = $ceil(retention / clock.period_s()) - 1.0;
    t_code        = code_at_most(t_rep_cycles);
    expected_code = code_at_most(0.625 * code_cycles(t_code));

    reset_calibrator();
    write_pattern();
    wait_done(40.0 * code_cycles(t_code) + 10000.0, reached);
    if (!reached)
      fail({"no CAL_DONE at ", corner_names[corner]});
    if (refresh_code !== expected_code)
      fail($sformatf("%s: code %0d,%0d, expected %0d,%0d", corner_names[corner],
                     refresh_code[9:5], refresh_code[4:0], expected_code[9:5], expected_code[4:0]));
    corner_code[corner] = refresh_code;

    interval_s = code_cycles(refresh_code) * clock.period_s();
    $display("corner %s: scale 2^%0d, replica %.4g s, array %.4g s, code %0d,%0d, interval %.4g s, ratio %.4f",
             corner_names[corner], clock.scale_power, retention, array_worst,
             refresh_code[9:5], refresh_code[4:0], interval_s, interval_s / array_worst);

    // tracking for three codes, every replica cell tracked, nothing lost
    run_cycles(3.0 * code_cycles(t_code));
    if (refresh_code !== expected_code || cal_done !== 1'b1)
      fail({"code moved while tracking at constant leakage, ", corner_names[corner]});
  endtask

  // replica retention half a cycle above and below a code, by the leakage
  // scale, so a trial one cycle longer or shorter than its code is seen
  task automatic boundary(input int corner);
    real        base, cycles;
    logic [9:0] t_code, lower, expected_code;
    logic       reached;
    setup_corner(corner);
    base   = replica_retention();
    // mantissa 21 against 20 gives refresh mantissas 1 and 0
    t_code = code_at_most($ceil(base / clock.period_s()) - 1.0);
    t_code = {t_code[9:5], 5'd21};
    cycles = code_cycles(t_code);
    lower  = code_at_most(cycles - 1.0);
    for (int side = 0; side < 2; side++) begin
      macro.set_leakage_scale(base / ((cycles + (side == 0 ? 0.5 : -0.5)) * clock.period_s()));
      expected_code = code_at_most(0.625 * code_cycles(side == 0 ? t_code : lower));
      reset_calibrator();
      write_pattern();
      wait_done(40.0 * cycles + 10000.0, reached);
      if (!reached || refresh_code !== expected_code)
        fail($sformatf("retention %s a code by half a cycle: code %0d,%0d, expected %0d,%0d",
                       side == 0 ? "above" : "below", refresh_code[9:5], refresh_code[4:0],
                       expected_code[9:5], expected_code[4:0]));
      $display("retention half a cycle %s %0d cycles: code %0d,%0d", side == 0 ? "above" : "below",
               int'(cycles), refresh_code[9:5], refresh_code[4:0]);
    end
    macro.set_leakage_scale(1.0);
  endtask

  // leakage raised fourfold after CAL_DONE, while tracking
  task automatic warm(input int corner);
    logic [9:0] code_before, expected_code;
    logic       saw_minimum;
    real        cycles, limit;

    code_before = refresh_code;
    macro.set_leakage_scale(4.0);
    expected_code = code_at_most(0.625 * code_cycles(code_at_most($ceil(replica_retention() / clock.period_s()) - 1.0)));

    saw_minimum = 1'b0;
    cycles      = 0.0;
    limit       = 20.0 * code_cycles(code_before);
    while (cycles < limit) begin
      @(negedge clk);
      cycles += 1.0;
      if (refresh_code == 10'd0)
        saw_minimum = 1'b1;
      if (saw_minimum && refresh_code != 10'd0)
        break;
    end
    run_cycles(2.0 * code_cycles(refresh_code) / 0.625);
    if (!saw_minimum)
      fail("the code did not fall to the minimum after the leakage rose");
    if (refresh_code !== expected_code)
      fail($sformatf("warmed code %0d,%0d, expected %0d,%0d",
                     refresh_code[9:5], refresh_code[4:0], expected_code[9:5], expected_code[4:0]));
    $display("warming at %s: code %0d,%0d before, %0d,%0d after, %0d bits lost in all",
             corner_names[corner], code_before[9:5], code_before[4:0], refresh_code[9:5], refresh_code[4:0], lost_bits);
  endtask

  // reset in the middle of a search, which must restart cleanly
  task automatic reset_midway(input int corner);
    logic reached;
    setup_corner(corner);
    reset_calibrator();
    write_pattern();
    run_cycles(4.0 * code_cycles(corner_code[corner]));
    if (cal_done)
      fail("the search ended before the reset");
    reset_calibrator();
    wait_done(40.0 * code_cycles(corner_code[corner]) + 10000.0, reached);
    if (!reached || refresh_code !== corner_code[corner])
      fail($sformatf("after a reset in the search: code %0d,%0d, code_before %0d,%0d",
                     refresh_code[9:5], refresh_code[4:0], corner_code[corner][9:5], corner_code[corner][4:0]));
    $display("reset in a search at %s: code %0d,%0d", corner_names[corner], refresh_code[9:5], refresh_code[4:0]);
  endtask

  // REP_Q held at one level: the search never ends and the code stays the
  // minimum, while the array keeps its data at that code
  task automatic stuck(input logic [1:0] mode);
    q_mode = mode;
    reset_calibrator();
    write_pattern();
    for (int count = 0; count < STUCK_CYCLES; count++) begin
      @(negedge clk);
      if (cal_done !== 1'b0 || refresh_code !== 10'd0) begin
        fail($sformatf("REP_Q stuck at %0d gave CAL_DONE %b and code %0d", mode - 1, cal_done, refresh_code));
        break;
      end
    end
    $display("REP_Q stuck at %0d: CAL_DONE %b, code %0d after %0d cycles", mode - 1, cal_done, refresh_code, STUCK_CYCLES);
    q_mode = 2'd0;
  endtask

  // a replica that passes at the top of a short range gives the top code's
  // refresh interval and the status bit
  task automatic beyond_range();
    logic [9:0] expected_code;
    int         cycles;
    macro_range.load_parameters({parameter_dir, "/tt.txt"});
    macro_range.set_leakage_scale(1e-9);
    expected_code = code_at_most(0.625 * code_cycles({5'd4, 5'd31}));
    range_rst_n = 1'b0;
    repeat (3) @(negedge clk);
    range_rst_n = 1'b1;
    cycles = 0;
    while (range_done !== 1'b1 && cycles < 100000) begin
      @(negedge clk);
      cycles++;
    end
    if (range_done !== 1'b1 || range_top !== 1'b1 || range_code !== expected_code)
      fail($sformatf("beyond the range: CAL_DONE %b, status %b, code %0d,%0d, expected %0d,%0d",
                     range_done, range_top, range_code[9:5], range_code[4:0], expected_code[9:5], expected_code[4:0]));
    $display("beyond the range: status %b, code %0d,%0d after %0d cycles", range_top, range_code[9:5], range_code[4:0], cycles);
    range_rst_n = 1'b0;
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("parameter_dir=%s", parameter_dir))
      $fatal(1, "no +parameter_dir given");

    // the models clear their state in their own initial blocks first
    #1;

    for (int corner = 0; corner < CORNERS; corner++)
      calibrate(corner);
    warm(CORNERS - 1);

    calibrate(0);
    warm(0);

    boundary(2);
    reset_midway(2);
    stuck(2'd1);
    stuck(2'd2);
    beyond_range();

    $display("lost_bits = %0d", lost_bits);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
