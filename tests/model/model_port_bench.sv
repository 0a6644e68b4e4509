// ============================================================================
// model_port_bench.sv : enables, output hold and access delay
// ============================================================================

`timescale 1ns/1ps

module model_port_bench;

`include "model_driver.svh"

  int checks   = 0;
  int failures = 0;

  task automatic check(input string name, input logic [15:0] got, input logic [15:0] want);
    checks++;
    if (got === want) $display("check %s ok", name);
    else begin
      failures++;
      $display("check %s FAIL got %h want %h", name, got, want);
    end
  endtask

  // A read cycle with DOUT and REP_Q sampled just before and after the
  // access delay
  task automatic timed_tick(output logic [15:0] early_word, output logic [15:0] late_word,
                            output logic early_bit, output logic late_bit);
    #(period_ns / 2.0) CLK = 1'b1;
    last_rise_ns = $realtime;
    #(1.99);
    early_word = DOUT;
    early_bit  = REP_Q;
    #(0.02);
    late_word = DOUT;
    late_bit  = REP_Q;
    #(period_ns / 2.0 - 2.01) CLK = 1'b0;
    WE     = 1'b0;
    RE     = 1'b0;
    REP_WE = 1'b0;
    REP_RE = 1'b0;
  endtask

  initial begin
    logic [15:0] early_word, late_word;
    logic        early_bit, late_bit;
    string       path;
    read_period();
    if ($value$plusargs("bench_parameters=%s", path))
      dut.load_parameters(path);

    // Writes and a first read
    set_write(4'd2, 16'ha5a5);
    tick();
    set_write(4'd9, 16'h1234);
    set_replica_write(3'd3, 1'b1);
    tick();
    set_read(4'd2);
    tick();
    check("read row 2", DOUT, 16'ha5a5);
    check("row 2 read once", 16'(dut.read_count[32]), 16'd1);

    // Access delay on both ports
    set_read(4'd9);
    set_replica_read(3'd3);
    timed_tick(early_word, late_word, early_bit, late_bit);
    check("DOUT old before the access delay", early_word, 16'ha5a5);
    check("DOUT new after the access delay", late_word, 16'h1234);
    check("REP_Q new after the access delay", {15'd0, late_bit}, 16'd1);
    check("DOUT at CLK fall", DOUT, 16'h1234);

    // Both enables high
    WE   = 1'b1;
    RE   = 1'b1;
    ADDR = 4'd2;
    DIN  = 16'hffff;
    tick();
    check("both high keeps DOUT", DOUT, 16'h1234);
    check("both high reads nothing", 16'(dut.read_count[32]), 16'd1);
    set_read(4'd2);
    tick();
    check("both high writes nothing", DOUT, 16'ha5a5);

    // DOUT holds through writes and idle cycles
    set_write(4'd7, 16'h0f0f);
    tick();
    check("DOUT holds after a write", DOUT, 16'ha5a5);
    tick();
    check("DOUT holds when idle", DOUT, 16'ha5a5);
    set_read(4'd7);
    tick();
    check("read row 7", DOUT, 16'h0f0f);

    // Replica port beside array traffic
    set_write(4'd3, 16'hffff);
    set_replica_read(3'd3);
    tick();
    check("replica read beside an array write", {15'd0, REP_Q}, 16'd1);
    check("array write leaves DOUT", DOUT, 16'h0f0f);
    REP_WE   = 1'b1;
    REP_RE   = 1'b1;
    REP_ADDR = 3'd3;
    REP_D    = 1'b0;
    set_read(4'd9);
    tick();
    check("replica both high keeps REP_Q", {15'd0, REP_Q}, 16'd1);
    check("array read beside replica both high", DOUT, 16'h1234);
    set_replica_read(3'd3);
    tick();
    check("replica both high writes nothing", {15'd0, REP_Q}, 16'd1);
    set_replica_write(3'd3, 1'b0);
    tick();
    check("REP_Q holds after a write", {15'd0, REP_Q}, 16'd1);
    check("replica write leaves DOUT", DOUT, 16'h1234);
    set_replica_read(3'd3);
    set_read(4'd3);
    tick();
    check("replica reads the written zero", {15'd0, REP_Q}, 16'd0);
    check("array reads beside the replica", DOUT, 16'hffff);

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
