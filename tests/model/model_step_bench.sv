// ============================================================================
// model_step_bench.sv : untouched cells across leakage and table steps
// ============================================================================

`timescale 1ns/1ps

module model_step_bench;

`include "model_driver.svh"

  real   step_ns;
  real   switch_ns;
  real   end_ns;
  real   scale;
  string second_parameters;

  task automatic print_voltages(input string label);
    for (int index = 0; index < 16; index++)
      $display("voltage %s %.6f %0d %.15e", label, $realtime, index, dut.storage_voltage(index));
    $display("voltage %s %.6f %0d %.15e", label, $realtime, 256, dut.storage_voltage(256));
  endtask

  initial begin
    read_period();
    if (!$value$plusargs("step_ns=%f", step_ns)) $fatal(1, "no +step_ns");
    if (!$value$plusargs("switch_ns=%f", switch_ns)) $fatal(1, "no +switch_ns");
    if (!$value$plusargs("end_ns=%f", end_ns)) $fatal(1, "no +end_ns");
    if (!$value$plusargs("scale=%f", scale)) $fatal(1, "no +scale");
    if (!$value$plusargs("second_parameters=%s", second_parameters)) $fatal(1, "no +second_parameters");

    // Row 0 and replica cell 0
    set_write(4'd0, 16'hffff);
    set_replica_write(3'd0, 1'b1);
    tick();
    $display("write_ns %.6f", last_rise_ns);

    // Leakage step, then a table step. The scale returns to one only after
    // the new table is in, so that each step brings the cells up alone.
    #(step_ns - $realtime);
    print_voltages("step");
    dut.set_leakage_scale(scale);
    #(switch_ns - $realtime);
    print_voltages("switch");
    dut.load_parameters(second_parameters);
    dut.set_leakage_scale(1.0);
    print_voltages("loaded");
    #(end_ns - $realtime);
    print_voltages("end");
    $finish;
  end

endmodule
