# ============================================================================
# constraint.sdc : calibrator clock, port budgets and derates
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock and derates
# ----------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set replica_outputs [get_ports {REP_ADDR[*] REP_WE REP_RE REP_D REP_CE}]
set status_outputs  [get_ports {REFRESH_CODE[*] CAL_DONE CODE_TOP}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

set outside [at_mean_arrival clk]

# Replica port
# clk is the macro's CLK inverted, so the macro captures REP_* at clk fall
# with about 0.4 ns of setup. REP_Q is valid 4 ns after that edge and held
# until the next read, and is captured at the following clk rise.
set_output_delay {*}$outside -clock_fall -max 0.4 $replica_outputs
set_output_delay {*}$outside -clock_fall -min 0.0 $replica_outputs
set_input_delay  {*}$outside -clock_fall -max 4.0 [get_ports REP_Q]
set_input_delay  {*}$outside -clock_fall -min 0.0 [get_ports REP_Q]

# Refresh controller
set_output_delay {*}$outside -max 2.0 $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs

# Reset
set_input_delay {*}$outside 0.0 [get_ports rst_n]

# rst_n is asynchronous, so its path to every flop is bounded to half a
# period of its own delay and its removal is not checked
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
