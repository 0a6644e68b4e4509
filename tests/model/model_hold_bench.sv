// ============================================================================
// model_hold_bench.sv : whole array and replica read after holds
// ============================================================================

`timescale 1ns/1ps

module model_hold_bench;

`include "model_driver.svh"

  real   hold_ns;
  real   write_ns [0:23];
  string format;

  initial begin
    read_period();
    for (int trial = 0; trial < 32; trial++) begin
      format = $sformatf("hold%0d_ns=%%f", trial);
      if (!$value$plusargs(format, hold_ns)) continue;

      // Writes
      for (int row = 0; row < 16; row++) begin
        set_write(row[3:0], 16'hffff);
        if (row < 8) set_replica_write(row[2:0], 1'b1);
        tick();
        write_ns[row] = last_rise_ns;
        if (row < 8) write_ns[16 + row] = last_rise_ns;
      end

      // Hold, measured from the first write to the first read
      #(hold_ns - 16.0 * period_ns);

      // Reads
      for (int row = 0; row < 16; row++) begin
        set_read(row[3:0]);
        if (row < 8) set_replica_read(row[2:0]);
        tick();
        $display("trial %0d row %0d write_ns %.6f read_ns %.6f word %h",
                 trial, row, write_ns[row], last_rise_ns, DOUT);
        if (row < 8)
          $display("trial %0d replica %0d write_ns %.6f read_ns %.6f bit %b",
                   trial, row, write_ns[16 + row], last_rise_ns, REP_Q);
      end
    end

    for (int index = 0; index < 264; index++)
      $display("retention_s %0d %.12e", index, dut.retention_s(index));
    $finish;
  end

endmodule
