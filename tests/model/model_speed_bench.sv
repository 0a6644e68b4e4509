// ============================================================================
// model_speed_bench.sv : seeded random accesses, one every cycle
// ============================================================================

`timescale 1ns/1ps

module model_speed_bench;

`include "model_driver.svh"

  int          cycles;
  logic [31:0] state    = 32'h1d872b41;
  logic [31:0] checksum = 32'd0;

  // Galois LFSR, taps 32, 22, 2, 1
  task automatic step_state();
    state = {1'b0, state[31:1]} ^ (state[0] ? 32'h80200003 : 32'd0);
  endtask

  initial begin
    read_period();
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");

    // Every cell known and both outputs driven before the random cycles
    for (int row = 0; row < 16; row++) begin
      set_write(row[3:0], 16'h0000);
      if (row < 8) set_replica_write(row[2:0], 1'b0);
      tick();
    end
    set_read(4'd0);
    set_replica_read(3'd0);
    tick();

    for (int cycle = 0; cycle < cycles; cycle++) begin
      step_state();
      if (state[0]) set_write(state[4:1], state[31:16]);
      else set_read(state[4:1]);
      if (state[5]) set_replica_write(state[8:6], state[9]);
      else set_replica_read(state[8:6]);
      tick();
      checksum = (checksum * 32'd31) ^ {DOUT, 15'd0, REP_Q};
    end

    $display("cycles %0d checksum %h", cycles, checksum);
    $finish;
  end

endmodule
