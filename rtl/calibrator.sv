// ============================================================================
// calibrator.sv : replica retention search and refresh-interval tracking
// ============================================================================
//
// clk is the macro's CLK inverted, so every replica input is launched at CLK
// fall and captured by the macro at the next CLK rise. REP_Q is sampled one
// clk edge after the read was launched, 5 ns after the capturing CLK rise.
//
// Interval codes are {E, M} for (32 + M) * 2^E cycles. A trial that waits a
// code holds every replica cell exactly that many cycles, from the CLK rise
// that captures its write to the one that captures its read, so the trial's
// writes and its WBL-low cycle are counted.

`timescale 1ns/1ps

module calibrator #(
  parameter int TOP_EXPONENT = 31
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       REP_Q,
  output logic [2:0] REP_ADDR,
  output logic       REP_WE,
  output logic       REP_RE,
  output logic       REP_D,
  output logic       REP_CE,
  output logic [9:0] REFRESH_CODE,
  output logic       CAL_DONE,
  output logic       CODE_TOP
);

  localparam int TICK_BITS = (TOP_EXPONENT > 0) ? TOP_EXPONENT : 1;

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------
  // rst_n asserts at once and is released on the second clk rise after it,
  // so no flop leaves reset on an edge of rst_n itself
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // States
  // --------------------------------------------------------------------------
  typedef enum logic [3:0] {
    CHECK_WRITE,   // zeros into the eight cells
    CHECK_FLUSH,
    TRIAL_WRITE,   // ones into the eight cells
    TRIAL_FLUSH,
    TRIAL_WAIT,
    TRIAL_READ,
    SAMPLE_LAST,   // last read of a check, trial or poll is sampled
    DECIDE,
    POLL_READ,     // tracking: the oldest cell read
    POLL_WRITE,    // tracking: a cell written again
    POLL_FLUSH,
    POLL_WAIT
  } state_t;

  state_t     state;
  logic [2:0] slot;          // cell of the current write or read
  logic       sampling;      // a read was launched at the last edge
  logic       judged;        // and its cell is judged
  logic       sampled;       // REP_Q of such a read, registered
  logic       sampled_judged;
  logic       sampled_level;
  logic       reads_ok;      // every sampled read gave the expected level
  logic       expect_one;
  logic       last_kind;     // 0 check or trial, 1 poll, of DECIDE

  // --------------------------------------------------------------------------
  // Search registers
  // --------------------------------------------------------------------------
  logic       mantissa_phase;
  logic [4:0] exponent;      // trial code
  logic [4:0] mantissa;
  logic [4:0] best_mantissa; // longest passing mantissa so far
  logic [2:0] bit_index;     // mantissa bit under trial

  logic [9:0] applied;       // T_rep code in force
  logic [9:0] candidate;     // longer result awaiting a second search
  logic       have_candidate;
  logic [4:0] poll_count;    // polls since the first tracked write
  logic [7:0] tracked;       // cells written since tracking began

  // --------------------------------------------------------------------------
  // Interval timer
  // --------------------------------------------------------------------------
  // A tick counter counts 2^exponent cycles and a unit counter counts the
  // 32 + M units of a code, so no shifter of the whole interval is needed.
  logic [TICK_BITS-1:0] tick;
  logic [5:0]           units;
  logic                 elapsed;
  logic                 timer_clear;
  logic [4:0]           timer_exponent;
  logic [5:0]           timer_units;
  logic [31:0]          ones_below;
  logic                 unit_done;
  logic                 expiring;

  // ones_below[b] is high when the b lowest tick bits are all ones, which
  // the incrementer needs as well
  assign ones_below[0] = 1'b1;
  for (genvar b = 1; b < 32; b++) begin : prefix
    if (b <= TICK_BITS) begin : counted
      assign ones_below[b] = ones_below[b-1] & tick[b-1];
    end else begin : beyond
      assign ones_below[b] = 1'b0;
    end
  end

  assign unit_done = ones_below[timer_exponent];
  assign expiring  = unit_done && (units == timer_units - 6'd1);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      tick    <= '0;
      units   <= '0;
      elapsed <= 1'b0;
    end else if (timer_clear) begin
      // timer_clear is registered with the first launch, so the count
      // restarts one cycle in
      tick    <= (timer_exponent == 5'd0) ? '0 : TICK_BITS'(1);
      units   <= (timer_exponent == 5'd0) ? 6'd1 : 6'd0;
      elapsed <= 1'b0;
    end else begin
      if (unit_done) begin
        tick  <= '0;
        units <= units + 6'd1;
      end else begin
        tick <= tick + 1'b1;
      end
      if (expiring)
        elapsed <= 1'b1;
    end
  end

  // trials wait their own code; polls come every 1/32 of the tracked code
  logic [4:0] applied_exponent;
  logic [5:0] applied_units;
  logic [5:0] poll_units;
  logic [4:0] poll_exponent;

  assign applied_exponent = applied[9:5];
  assign applied_units    = {1'b1, applied[4:0]};

  always_comb begin
    if (applied_exponent >= 5'd5) begin
      poll_exponent = applied_exponent - 5'd5;
      poll_units    = applied_units;
    end else begin
      poll_exponent = 5'd0;
      poll_units    = applied_units >> (5'd5 - applied_exponent);
    end
  end

  always_comb begin
    if (state == POLL_READ || state == POLL_WRITE || state == POLL_FLUSH || state == POLL_WAIT ||
        ((state == SAMPLE_LAST || state == DECIDE) && last_kind)) begin
      timer_exponent = poll_exponent;
      timer_units    = poll_units;
    end else begin
      timer_exponent = exponent;
      timer_units    = {1'b1, mantissa};
    end
  end

  // --------------------------------------------------------------------------
  // Refresh code, 5/8 of a T_rep code rounded down
  // --------------------------------------------------------------------------
  // (32 + M) * 5/8 * 2^E = (160 + 5M) * 2^(E - 3), normalised back into a
  // mantissa of 32 to 63
  function automatic logic [9:0] refresh_of(input logic [9:0] code);
    logic [8:0] scaled;
    scaled = 9'd160 + {4'd0, code[4:0]} * 9'd5;
    if (scaled >= 9'd256)
      refresh_of = {code[9:5], scaled[7:3]};
    else if (code[9:5] == 5'd0)
      refresh_of = 10'd0;
    else
      refresh_of = {code[9:5] - 5'd1, scaled[6:2]};
  endfunction

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  logic       read_level;
  logic       trial_pass;
  logic [9:0] result;
  logic       at_top;

  assign read_level = sampled_level;
  logic [4:0] final_mantissa;

  assign trial_pass     = reads_ok && !(sampled && sampled_judged && read_level != expect_one);
  assign final_mantissa = trial_pass ? mantissa : best_mantissa;
  assign result         = {exponent, final_mantissa};
  assign at_top         = (exponent == TOP_EXPONENT[4:0]) && (final_mantissa == 5'd31);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state          <= CHECK_WRITE;
      slot           <= 3'd0;
      sampling       <= 1'b0;
      judged         <= 1'b1;
      sampled        <= 1'b0;
      sampled_judged <= 1'b1;
      sampled_level  <= 1'b0;
      reads_ok       <= 1'b1;
      expect_one     <= 1'b0;
      last_kind      <= 1'b0;
      mantissa_phase <= 1'b0;
      exponent       <= 5'd0;
      mantissa       <= 5'd0;
      best_mantissa  <= 5'd0;
      bit_index      <= 3'd4;
      applied        <= 10'd0;
      candidate      <= 10'd0;
      have_candidate <= 1'b0;
      poll_count     <= 5'd0;
      tracked        <= 8'd0;
      timer_clear    <= 1'b1;
      REP_ADDR       <= 3'd0;
      REP_WE         <= 1'b0;
      REP_RE         <= 1'b0;
      REP_D          <= 1'b0;
      REP_CE         <= 1'b0;
      REFRESH_CODE   <= 10'd0;
      CAL_DONE       <= 1'b0;
      CODE_TOP       <= 1'b0;
    end else begin
      timer_clear <= 1'b0;
      REP_WE      <= 1'b0;
      REP_RE      <= 1'b0;
      REP_CE      <= 1'b0;

      // REP_Q of a read launched at the last edge is registered at this
      // one, 5 ns after the capturing CLK rise, and judged at the next
      sampling       <= 1'b0;
      judged         <= 1'b1;
      sampled        <= sampling;
      sampled_judged <= judged;
      sampled_level  <= REP_Q;
      if (sampled && sampled_judged && read_level != expect_one)
        reads_ok <= 1'b0;

      unique case (state)
        // ---------------------------------------------------------------
        // Replica check, zeros written and read back at once
        // ---------------------------------------------------------------
        CHECK_WRITE: begin
          REP_ADDR <= slot;
          REP_D    <= 1'b0;
          REP_WE   <= 1'b1;
          REP_CE   <= 1'b1;
          slot     <= slot + 3'd1;
          if (slot == 3'd7)
            state <= CHECK_FLUSH;
        end

        // the zeros are read back by the trial's own read phase
        CHECK_FLUSH: begin
          REP_CE     <= 1'b1;
          reads_ok   <= 1'b1;
          expect_one <= 1'b0;
          state      <= TRIAL_READ;
        end

        // ---------------------------------------------------------------
        // Trial: write ones, hold the code, read
        // ---------------------------------------------------------------
        TRIAL_WRITE: begin
          REP_ADDR <= slot;
          REP_D    <= 1'b1;
          REP_WE   <= 1'b1;
          REP_CE   <= 1'b1;
          if (slot == 3'd0)
            timer_clear <= 1'b1;
          slot <= slot + 3'd1;
          if (slot == 3'd7)
            state <= TRIAL_FLUSH;
        end

        // WE low is captured before the clock may stop, so WBL is low
        // through the hold
        TRIAL_FLUSH: begin
          REP_CE <= 1'b1;
          state  <= TRIAL_WAIT;
        end

        TRIAL_WAIT: begin
          if (elapsed || expiring) begin
            REP_ADDR   <= 3'd0;
            REP_RE     <= 1'b1;
            REP_CE     <= 1'b1;
            sampling   <= 1'b1;
            reads_ok   <= 1'b1;
            expect_one <= 1'b1;
            slot       <= 3'd1;
            state      <= TRIAL_READ;
          end
        end

        TRIAL_READ: begin
          REP_ADDR <= slot;
          REP_RE   <= 1'b1;
          REP_CE   <= 1'b1;
          sampling <= 1'b1;
          slot     <= slot + 3'd1;
          if (slot == 3'd7) begin
            last_kind <= 1'b0;
            state     <= SAMPLE_LAST;
          end
        end

        // ---------------------------------------------------------------
        // Decisions on the last read
        // ---------------------------------------------------------------
        SAMPLE_LAST: begin
          state <= DECIDE;
        end

        DECIDE: begin
          slot <= 3'd0;
          if (last_kind) begin
            // poll: a failing tracked cell drops the code at once
            if (!trial_pass) begin
              REFRESH_CODE   <= 10'd0;
              CODE_TOP       <= 1'b0;
              state          <= CHECK_WRITE;
            end else if (poll_count[1:0] == 2'd0) begin
              state <= POLL_WRITE;
            end else begin
              state <= POLL_WAIT;
            end
          end else if (!expect_one) begin
            // check: a replica that reads a one where a zero was written
            // is faulty, and the search starts again
            if (trial_pass) begin
              mantissa_phase <= 1'b0;
              exponent       <= 5'd0;
              mantissa       <= 5'd0;
              best_mantissa  <= 5'd0;
              bit_index      <= 3'd4;
              state          <= TRIAL_WRITE;
            end else begin
              state <= CHECK_WRITE;
            end
          end else if (!mantissa_phase) begin
            // doubling from 32 cycles until a trial fails
            if (trial_pass && exponent != TOP_EXPONENT[4:0]) begin
              exponent <= exponent + 5'd1;
              state    <= TRIAL_WRITE;
            end else if (!trial_pass && exponent == 5'd0) begin
              // below the range: a faulty replica, searched again
              state <= CHECK_WRITE;
            end else begin
              mantissa_phase <= 1'b1;
              if (!trial_pass)
                exponent <= exponent - 5'd1;
              best_mantissa <= 5'd0;
              mantissa      <= 5'd16;
              bit_index     <= 3'd4;
              state         <= TRIAL_WRITE;
            end
          end else begin
            // mantissa, one bit a trial from the top
            best_mantissa <= final_mantissa;
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
              mantissa  <= final_mantissa | (5'd1 << (bit_index - 3'd1));
              state     <= TRIAL_WRITE;
            end else if (!CAL_DONE || result <= applied) begin
              // the first result, or one no longer than the code that failed
              applied        <= result;
              REFRESH_CODE   <= refresh_of(result);
              CODE_TOP       <= at_top;
              CAL_DONE       <= 1'b1;
              have_candidate <= 1'b0;
              poll_count     <= 5'd0;
              tracked        <= 8'd0;
              state          <= POLL_READ;
            end else if (have_candidate && candidate == result) begin
              // a longer result that two searches in a row agree on
              applied        <= result;
              REFRESH_CODE   <= refresh_of(result);
              CODE_TOP       <= at_top;
              have_candidate <= 1'b0;
              poll_count     <= 5'd0;
              tracked        <= 8'd0;
              state          <= POLL_READ;
            end else begin
              candidate      <= result;
              have_candidate <= 1'b1;
              state          <= CHECK_WRITE;
            end
          end
        end

        // ---------------------------------------------------------------
        // Tracking
        // ---------------------------------------------------------------
        // Polls come every 1/32 of the code, and every fourth poll writes
        // one cell again, so each cell is rewritten once a code. A poll
        // reads the cell that is rewritten next, which has waited 28/32 to
        // 31/32 of the code. Reading it no later keeps its few reads' loss
        // from failing a cell that the search passed. A cell not yet
        // written by the tracking is read but not judged.
        POLL_READ: begin
          REP_ADDR    <= poll_count[4:2] + 3'd1;
          REP_RE      <= 1'b1;
          REP_CE      <= 1'b1;
          sampling    <= 1'b1;
          judged      <= tracked[poll_count[4:2] + 3'd1];
          timer_clear <= 1'b1;
          reads_ok    <= 1'b1;
          expect_one  <= 1'b1;
          last_kind   <= 1'b1;
          state       <= SAMPLE_LAST;
        end

        POLL_WRITE: begin
          REP_ADDR                <= poll_count[4:2];
          REP_D                   <= 1'b1;
          REP_WE                  <= 1'b1;
          REP_CE                  <= 1'b1;
          tracked[poll_count[4:2]] <= 1'b1;
          state                   <= POLL_FLUSH;
        end

        POLL_FLUSH: begin
          REP_CE <= 1'b1;
          state  <= POLL_WAIT;
        end

        POLL_WAIT: begin
          if (elapsed || expiring) begin
            poll_count <= poll_count + 5'd1;
            state      <= POLL_READ;
          end
        end

        default: state <= CHECK_WRITE;
      endcase
    end
  end

endmodule
