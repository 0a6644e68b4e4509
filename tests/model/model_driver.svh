// ============================================================================
// model_driver.svh : clock, ports and access tasks of the model benches
// ============================================================================

  logic        CLK      = 1'b0;
  logic [3:0]  ADDR     = 4'd0;
  logic        WE       = 1'b0;
  logic        RE       = 1'b0;
  logic [15:0] DIN      = 16'd0;
  logic [15:0] DOUT;
  logic [2:0]  REP_ADDR = 3'd0;
  logic        REP_WE   = 1'b0;
  logic        REP_RE   = 1'b0;
  logic        REP_D    = 1'b0;
  logic        REP_Q;

  real period_ns    = 10.0;
  real last_rise_ns = 0.0;

  sessionbuffer_model dut (
    .CLK      (CLK),
    .ADDR     (ADDR),
    .WE       (WE),
    .RE       (RE),
    .DIN      (DIN),
    .DOUT     (DOUT),
    .REP_ADDR (REP_ADDR),
    .REP_WE   (REP_WE),
    .REP_RE   (REP_RE),
    .REP_D    (REP_D),
    .REP_Q    (REP_Q)
  );

  // Inputs change at CLK fall, and each task returns at the next fall,
  // where DOUT and REP_Q of a read are valid
  task automatic tick();
    #(period_ns / 2.0) CLK = 1'b1;
    last_rise_ns = $realtime;
    #(period_ns / 2.0) CLK = 1'b0;
    WE     = 1'b0;
    RE     = 1'b0;
    REP_WE = 1'b0;
    REP_RE = 1'b0;
  endtask

  task automatic set_write(input logic [3:0] address, input logic [15:0] data);
    WE   = 1'b1;
    ADDR = address;
    DIN  = data;
  endtask

  task automatic set_read(input logic [3:0] address);
    RE   = 1'b1;
    ADDR = address;
  endtask

  task automatic set_replica_write(input logic [2:0] address, input logic data);
    REP_WE   = 1'b1;
    REP_ADDR = address;
    REP_D    = data;
  endtask

  task automatic set_replica_read(input logic [2:0] address);
    REP_RE   = 1'b1;
    REP_ADDR = address;
  endtask

  task automatic read_period();
    void'($value$plusargs("period_ns=%f", period_ns));
  endtask
