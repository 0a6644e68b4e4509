// ============================================================================
// model_read_bench.sv : repeated reads of a one and a zero
// ============================================================================

`timescale 1ns/1ps

module model_read_bench;

`include "model_driver.svh"

  int reads;

  initial begin
    read_period();
    if (!$value$plusargs("reads=%d", reads)) $fatal(1, "no +reads");

    // Ones in rows 4 and 5 and replica cell 2, zeros in row 6
    set_write(4'd4, 16'hffff);
    set_replica_write(3'd2, 1'b1);
    tick();
    $display("write row 4 at %.6f", last_rise_ns);
    $display("write replica 2 at %.6f", last_rise_ns);
    set_write(4'd5, 16'hffff);
    tick();
    $display("write row 5 at %.6f", last_rise_ns);
    set_write(4'd6, 16'h0000);
    tick();
    $display("write row 6 at %.6f", last_rise_ns);

    // Reads
    for (int count = 0; count < reads; count++) begin
      set_read(4'd4);
      set_replica_read(3'd2);
      tick();
      $display("read row 4 at %.6f word %h", last_rise_ns, DOUT);
      $display("read replica 2 at %.6f bit %b", last_rise_ns, REP_Q);
    end
    for (int count = 0; count < reads; count++) begin
      set_read(4'd6);
      tick();
      $display("read row 6 at %.6f word %h", last_rise_ns, DOUT);
    end

    for (int index = 64; index < 112; index++)
      $display("voltage %.6f %0d %.15e reads %0d", $realtime, index,
               dut.storage_voltage(index), dut.read_count[index]);
    $display("voltage %.6f %0d %.15e reads %0d", $realtime, 258,
             dut.storage_voltage(258), dut.read_count[258]);
    $finish;
  end

endmodule
