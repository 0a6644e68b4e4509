// ============================================================================
// sessionbuffer_model.sv : real-number model of the sessionbuffer macro
// ============================================================================

`timescale 1ns/1ps

module sessionbuffer_model #(
  parameter real access_delay_ns = 2.0
) (
  input  logic        CLK,
  input  logic [3:0]  ADDR,
  input  logic        WE,
  input  logic        RE,
  input  logic [15:0] DIN,
  output logic [15:0] DOUT,
  input  logic [2:0]  REP_ADDR,
  input  logic        REP_WE,
  input  logic        REP_RE,
  input  logic        REP_D,
  output logic        REP_Q
);

  // --------------------------------------------------------------------------
  // Sizes
  // --------------------------------------------------------------------------

  localparam int columns       = 16;
  localparam int replica_first = 256;
  localparam int cells         = 264;
  localparam int max_points    = 256;

  // Points of the extended table: the file's points, one below them down to
  // 0 V and one a volt above them
  localparam int max_extended  = max_points + 2;

  localparam real seconds_per_unit   = 1.0e-9;
  localparam int  newton_steps       = 60;
  localparam real newton_tolerance_v = 1.0e-13;

  // --------------------------------------------------------------------------
  // Parameters of the loaded file
  // --------------------------------------------------------------------------

  string corner;
  real   temperature_c;
  real   supply_v;
  real   written_one_v;
  real   written_zero_v;
  real   fail_level_v;
  real   read_loss_v;
  int    points;
  bit    loaded = 1'b0;

  // --------------------------------------------------------------------------
  // Leakage table
  // --------------------------------------------------------------------------

  // tau(V) is the time a cell takes to fall from the table top to V at unit
  // leakage, so a hold of dt at scale s moves tau by s * m * dt
  int  extended;
  real table_v      [0:max_extended-1];
  real table_log_i  [0:max_extended-1];
  real table_c      [0:max_extended-1];
  real table_tau    [0:max_extended-1];
  real slope_log_i  [0:max_extended-1];
  real slope_c      [0:max_extended-1];
  real inverse_i    [0:max_extended-1];
  real floor_tau;

  // Points and cell lines of the file being read
  real file_v       [0:max_points-1];
  real file_i       [0:max_points-1];
  real file_c       [0:max_points-1];
  real file_leak    [0:cells-1];
  real file_fail    [0:cells-1];
  real file_written [0:cells-1];
  bit  file_cell    [0:cells-1];

  // --------------------------------------------------------------------------
  // Cell state
  // --------------------------------------------------------------------------

  // Every variable starts by its declaration, before any initial block, so
  // that a bench may load parameters or set the scale at time 0. A cell never
  // written holds 0 V and reads unknown, which Verilator shows as zero.
  real storage_v    [0:cells-1];
  real updated_s    [0:cells-1];
  real leak_factor  [0:cells-1];
  real cell_fail_v  [0:cells-1];
  real cell_one_v   [0:cells-1];
  bit  cell_known   [0:cells-1];
  int  read_count   [0:cells-1];
  real leakage_scale = 1.0;

  initial begin
    string path;
    if ($value$plusargs("model_parameters=%s", path))
      load_parameters(path);
  end

  // ==========================================================================
  // Decay
  // ==========================================================================

  function automatic real now_s();
    return $realtime * seconds_per_unit;
  endfunction

  // (1 - e) / y and (1 - e * (1 + y)) / y^2 with e = exp(-y), by series
  // near zero where the direct forms cancel
  function automatic real exponential_mean(input real y, input real e);
    if (y > -1.0e-3 && y < 1.0e-3)
      return 1.0 - y / 2.0 + y * y / 6.0 - y * y * y / 24.0;
    return (1.0 - e) / y;
  endfunction

  function automatic real exponential_moment(input real y, input real e);
    if (y > -1.0e-3 && y < 1.0e-3)
      return 0.5 - y / 3.0 + y * y / 8.0 - y * y * y / 30.0;
    return (1.0 - e * (1.0 + y)) / (y * y);
  endfunction

  // On a segment ln I and C are linear in V, so the integral of C/I from
  // its start to x is closed, and no sub-steps are needed. Only the low
  // bits of a segment index address the table.
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic real segment_integral(input int segment, input real x, input real e);
    real y;
    y = slope_log_i[segment] * x;
    return x * inverse_i[segment]
             * (table_c[segment] * exponential_mean(y, e) + slope_c[segment] * x * exponential_moment(y, e));
  endfunction

  function automatic real segment_decay(input int segment, input real x);
    return $exp(-slope_log_i[segment] * x);
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  // Last point at or below v, the top segment above the table
  function automatic int segment_of(input real v);
    int low, high, middle;
    if (v <= table_v[0]) return 0;
    if (v >= table_v[extended-2]) return extended - 2;
    low  = 0;
    high = extended - 2;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (table_v[middle] <= v) low = middle;
      else high = middle;
    end
    return low;
  endfunction

  function automatic real tau_of(input real v);
    int  segment;
    real x;
    segment = segment_of(v);
    x       = v - table_v[segment];
    return table_tau[segment] - segment_integral(segment, x, segment_decay(segment, x));
  endfunction

  // Inverse of tau_of by Newton steps kept inside the segment's bracket,
  // starting from the old level when it lies in the same segment
  function automatic real voltage_of(input real tau, input real start_v);
    int  low, high, middle, segment;
    real target, x, step, left, right, e, error;
    if (tau >= floor_tau) return 0.0;
    if (tau <= table_tau[extended-1]) return table_v[extended-1];
    low  = 0;
    high = extended - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (table_tau[middle] >= tau) low = middle;
      else high = middle;
    end
    segment = low;
    target  = table_tau[segment] - tau;
    left    = 0.0;
    right   = table_v[segment+1] - table_v[segment];
    if (start_v > table_v[segment] && start_v < table_v[segment+1])
      x = start_v - table_v[segment];
    else
      x = right * target / (table_tau[segment] - table_tau[segment+1]);
    for (int iteration = 0; iteration < newton_steps; iteration++) begin
      e     = segment_decay(segment, x);
      error = segment_integral(segment, x, e) - target;
      if (error > 0.0) right = x;
      else left = x;
      step = x - error / ((table_c[segment] + slope_c[segment] * x) * e * inverse_i[segment]);
      if (step <= left || step >= right) step = 0.5 * (left + right);
      if (step - x < newton_tolerance_v && x - step < newton_tolerance_v) begin
        x = step;
        break;
      end
      x = step;
    end
    return table_v[segment] + x;
  endfunction

  // Storage voltage of a cell at the present instant, state untouched
  function automatic real storage_voltage(input int index);
    real elapsed;
    if (index < 0 || index >= cells)
      $fatal(1, "sessionbuffer_model: cell %0d is outside 0 to %0d", index, cells - 1);
    elapsed = now_s() - updated_s[index];
    if (storage_v[index] <= 0.0 || elapsed <= 0.0) return storage_v[index];
    return voltage_of(tau_of(storage_v[index]) + leakage_scale * leak_factor[index] * elapsed,
                      storage_v[index]);
  endfunction

  // Retention of a freshly written one at the present scale, in seconds
  function automatic real retention_s(input int index);
    if (index < 0 || index >= cells)
      $fatal(1, "sessionbuffer_model: cell %0d is outside 0 to %0d", index, cells - 1);
    if (!loaded)
      $fatal(1, "sessionbuffer_model: retention asked with no parameters loaded");
    return (tau_of(cell_fail_v[index]) - tau_of(cell_one_v[index]))
         / (leakage_scale * leak_factor[index]);
  endfunction

  // Time left before a stored one falls to its fail level, at the present
  // scale, and 0 for a cell that already reads zero or unknown
  function automatic real remaining_s(input int index);
    real level;
    level = storage_voltage(index);
    if (!loaded || !cell_known[index] || level <= cell_fail_v[index])
      return 0.0;
    return (tau_of(cell_fail_v[index]) - tau_of(level)) / (leakage_scale * leak_factor[index]);
  endfunction

  task automatic bring_up(input int index);
    storage_v[index] = storage_voltage(index);
    updated_s[index] = now_s();
  endtask

  task automatic bring_all_up();
    for (int index = 0; index < cells; index++)
      bring_up(index);
  endtask

  // --------------------------------------------------------------------------
  // Leakage changes
  // --------------------------------------------------------------------------

  // Every cell is first decayed to now at the old scale, so that a step
  // never reaches back into the time before it
  task automatic set_leakage_scale(input real scale);
    if (scale < 0.0)
      $fatal(1, "sessionbuffer_model: negative leakage scale %g", scale);
    if (loaded) bring_all_up();
    leakage_scale = scale;
  endtask

  // ==========================================================================
  // Parameter file
  // ==========================================================================

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Codes rather than escapes, because Icarus 13 reads "\r" as "r"
  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  // Fields are split here, because $sscanf counts a short line differently
  // in Icarus and Verilator
  function automatic int field_count(input string line);
    int count;
    bit in_field;
    count    = 0;
    in_field = 1'b0;
    for (int position = 0; position < line.len(); position++) begin
      if (is_space(line[position])) in_field = 1'b0;
      else if (!in_field) begin
        in_field = 1'b1;
        count++;
      end
    end
    return count;
  endfunction

  function automatic string field(input string line, input int which);
    int count, start;
    bit in_field;
    count    = -1;
    start    = 0;
    in_field = 1'b0;
    for (int position = 0; position < line.len(); position++) begin
      if (is_space(line[position])) begin
        if (in_field && count == which) return line.substr(start, position - 1);
        in_field = 1'b0;
      end
      else if (!in_field) begin
        in_field = 1'b1;
        count++;
        start = position;
      end
    end
    if (in_field && count == which) return line.substr(start, line.len() - 1);
    return "";
  endfunction

  function automatic bit is_integer(input string token);
    if (token.len() == 0) return 1'b0;
    for (int position = 0; position < token.len(); position++)
      if (!is_digit(token[position])) return 1'b0;
    return 1'b1;
  endfunction

  // Sign, digits with at most one point, optional exponent, nothing after
  function automatic bit is_number(input string token);
    int position, digits;
    position = 0;
    digits   = 0;
    if (token.len() == 0) return 1'b0;
    if (token[0] == "+" || token[0] == "-") position++;
    while (position < token.len() && is_digit(token[position])) begin
      position++;
      digits++;
    end
    if (position < token.len() && token[position] == ".") begin
      position++;
      while (position < token.len() && is_digit(token[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (position < token.len() && (token[position] == "e" || token[position] == "E")) begin
      position++;
      if (position < token.len() && (token[position] == "+" || token[position] == "-"))
        position++;
      digits = 0;
      while (position < token.len() && is_digit(token[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == token.len();
  endfunction

  task automatic parse_number(input string path, input int line_number,
                              input string key, input string token, output real value);
    if (!is_number(token))
      $fatal(1, "sessionbuffer_model: %s line %0d: %s has a garbled number '%s'",
             path, line_number, key, token);
    value = token.atoreal();
  endtask

  task automatic parse_integer(input string path, input int line_number,
                               input string key, input string token, output int value);
    if (!is_integer(token) || token.len() > 6)
      $fatal(1, "sessionbuffer_model: %s line %0d: %s has a garbled integer '%s'",
             path, line_number, key, token);
    value = token.atoi();
  endtask

  task automatic expect_fields(input string path, input int line_number,
                               input string key, input int found, input int wanted);
    if (found != wanted)
      $fatal(1, "sessionbuffer_model: %s line %0d: %s needs %0d values, found %0d",
             path, line_number, key, wanted - 1, found - 1);
  endtask

  task automatic first_time(input string path, input int line_number,
                            input string key, inout bit seen);
    if (seen)
      $fatal(1, "sessionbuffer_model: %s line %0d: %s given twice", path, line_number, key);
    seen = 1'b1;
  endtask

  // Cells are first brought up to now with the old table and scale. A
  // failure anywhere stops the simulation, and nothing takes a default.
  task automatic load_parameters(input string path);
    int    file, line_number, found, index, count, seen_points;
    string line, key, first, second, third, fourth;
    real   voltage, current, capacitance, leak, level, one;
    bit    seen_corner, seen_temperature, seen_supply, seen_one, seen_zero;
    bit    seen_fail, seen_loss, seen_count;

    if (loaded) bring_all_up();

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "sessionbuffer_model: cannot open parameter file '%s'", path);

    seen_corner      = 1'b0;
    seen_temperature = 1'b0;
    seen_supply      = 1'b0;
    seen_one         = 1'b0;
    seen_zero        = 1'b0;
    seen_fail        = 1'b0;
    seen_loss        = 1'b0;
    seen_count       = 1'b0;
    seen_points      = 0;
    line_number      = 0;
    for (index = 0; index < cells; index++) file_cell[index] = 1'b0;

    // Lines
    while ($fgets(line, file) > 0) begin
      line_number++;
      found = field_count(line);
      if (found == 0) continue;
      key = field(line, 0);
      if (key[0] == "#") continue;
      first  = field(line, 1);
      second = field(line, 2);
      third  = field(line, 3);
      fourth = field(line, 4);

      if (key == "corner") begin
        expect_fields(path, line_number, key, found, 2);
        first_time(path, line_number, key, seen_corner);
        corner      = first;
      end
      else if (key == "temperature_c") begin
        expect_fields(path, line_number, key, found, 2);
        first_time(path, line_number, key, seen_temperature);
        parse_number(path, line_number, key, first, temperature_c);
      end
      else if (key == "supply_v") begin
        expect_fields(path, line_number, key, found, 2);
        first_time(path, line_number, key, seen_supply);
        parse_number(path, line_number, key, first, supply_v);
      end
      else if (key == "written_one_v") begin
        expect_fields(path, line_number, key, found, 2);
        first_time(path, line_number, key, seen_one);
        parse_number(path, line_number, key, first, written_one_v);
      end
      else if (key == "written_zero_v") begin
        expect_fields(path, line_number, key, found, 2);
        first_time(path, line_number, key, seen_zero);
        parse_number(path, line_number, key, first, written_zero_v);
      end
      else if (key == "fail_level_v") begin
        expect_fields(path, line_number, key, found, 2);
        first_time(path, line_number, key, seen_fail);
        parse_number(path, line_number, key, first, fail_level_v);
      end
      else if (key == "read_loss_v") begin
        expect_fields(path, line_number, key, found, 2);
        first_time(path, line_number, key, seen_loss);
        parse_number(path, line_number, key, first, read_loss_v);
      end
      else if (key == "points") begin
        expect_fields(path, line_number, key, found, 2);
        first_time(path, line_number, key, seen_count);
        parse_integer(path, line_number, key, first, count);
        if (count < 2 || count > max_points)
          $fatal(1, "sessionbuffer_model: %s line %0d: points %0d is outside 2 to %0d",
                 path, line_number, count, max_points);
        points     = count;
      end
      else if (key == "point") begin
        expect_fields(path, line_number, key, found, 4);
        if (seen_points >= max_points)
          $fatal(1, "sessionbuffer_model: %s line %0d: more than %0d points", path, line_number, max_points);
        parse_number(path, line_number, key, first, voltage);
        parse_number(path, line_number, key, second, current);
        parse_number(path, line_number, key, third, capacitance);
        if (current <= 0.0)
          $fatal(1, "sessionbuffer_model: %s line %0d: current %s is not positive", path, line_number, second);
        if (capacitance <= 0.0)
          $fatal(1, "sessionbuffer_model: %s line %0d: capacitance %s is not positive", path, line_number, third);
        if (seen_points > 0 && voltage <= file_v[seen_points-1])
          $fatal(1, "sessionbuffer_model: %s line %0d: voltage %s does not ascend", path, line_number, first);
        file_v[seen_points] = voltage;
        file_i[seen_points] = current;
        file_c[seen_points] = capacitance;
        seen_points++;
      end
      // A cell line may give the cell's own written level after its fail
      // level
      else if (key == "cell") begin
        if (found != 5) expect_fields(path, line_number, key, found, 4);
        parse_integer(path, line_number, key, first, index);
        if (index >= cells)
          $fatal(1, "sessionbuffer_model: %s line %0d: cell %0d is outside 0 to %0d", path, line_number, index, cells - 1);
        if (file_cell[index])
          $fatal(1, "sessionbuffer_model: %s line %0d: cell %0d given twice", path, line_number, index);
        parse_number(path, line_number, key, second, leak);
        parse_number(path, line_number, key, third, level);
        if (leak <= 0.0)
          $fatal(1, "sessionbuffer_model: %s line %0d: leak factor %s of cell %0d is not positive",
                 path, line_number, second, index);
        file_cell[index]    = 1'b1;
        file_leak[index]    = leak;
        file_fail[index]    = level;
        file_written[index] = -1.0;
        if (found == 5) begin
          parse_number(path, line_number, key, fourth, one);
          file_written[index] = one;
        end
      end
      else
        $fatal(1, "sessionbuffer_model: %s line %0d: unknown key '%s'", path, line_number, key);
    end
    $fclose(file);

    // Completeness
    if (!seen_corner)      $fatal(1, "sessionbuffer_model: %s has no corner", path);
    if (!seen_temperature) $fatal(1, "sessionbuffer_model: %s has no temperature_c", path);
    if (!seen_supply)      $fatal(1, "sessionbuffer_model: %s has no supply_v", path);
    if (!seen_one)         $fatal(1, "sessionbuffer_model: %s has no written_one_v", path);
    if (!seen_zero)        $fatal(1, "sessionbuffer_model: %s has no written_zero_v", path);
    if (!seen_fail)        $fatal(1, "sessionbuffer_model: %s has no fail_level_v", path);
    if (!seen_loss)        $fatal(1, "sessionbuffer_model: %s has no read_loss_v", path);
    if (!seen_count)       $fatal(1, "sessionbuffer_model: %s has no points", path);
    if (seen_points != points)
      $fatal(1, "sessionbuffer_model: %s declares %0d points and lists %0d", path, points, seen_points);

    // Consistency
    if (read_loss_v < 0.0)
      $fatal(1, "sessionbuffer_model: %s: read_loss_v %g is negative", path, read_loss_v);
    if (written_one_v <= fail_level_v)
      $fatal(1, "sessionbuffer_model: %s: written_one_v %g is not above fail_level_v %g",
             path, written_one_v, fail_level_v);
    if (written_one_v > file_v[points-1])
      $fatal(1, "sessionbuffer_model: %s: written_one_v %g is above the table top %g",
             path, written_one_v, file_v[points-1]);
    for (index = 0; index < cells; index++) begin
      if (!file_cell[index] || file_written[index] < 0.0) file_written[index] = written_one_v;
      level = file_cell[index] ? file_fail[index] : fail_level_v;
      if (level < file_v[0] || level >= file_written[index])
        $fatal(1, "sessionbuffer_model: %s: fail level %g of cell %0d is outside the table bottom %g to its written one %g",
               path, level, index, file_v[0], file_written[index]);
      if (file_written[index] > file_v[points-1])
        $fatal(1, "sessionbuffer_model: %s: written one %g of cell %0d is above the table top %g",
               path, file_written[index], index, file_v[points-1]);
    end

    // Commit
    for (index = 0; index < cells; index++) begin
      leak_factor[index] = file_cell[index] ? file_leak[index] : 1.0;
      cell_fail_v[index] = file_cell[index] ? file_fail[index] : fail_level_v;
      cell_one_v[index]  = file_written[index];
    end
    build_table();
    loaded = 1'b1;
    $display("sessionbuffer_model: %s loaded at %.3f ns (corner %s, %0g C, %0g V, %0d points)",
             path, $realtime, corner, temperature_c, supply_v, points);
  endtask

  // Below the file's points ln I keeps its first slope down to 0 V and above
  // them its last slope, both with C held, so that a level carried over from
  // another file's table still decays
  task automatic build_table();
    int  offset;
    real bottom_slope, top_slope, width;
    bottom_slope = ($ln(file_i[1]) - $ln(file_i[0])) / (file_v[1] - file_v[0]);
    top_slope    = ($ln(file_i[points-1]) - $ln(file_i[points-2])) / (file_v[points-1] - file_v[points-2]);
    offset       = (file_v[0] > 0.0) ? 1 : 0;
    if (offset == 1) begin
      table_v[0]     = 0.0;
      table_log_i[0] = $ln(file_i[0]) - bottom_slope * file_v[0];
      table_c[0]     = file_c[0];
    end
    for (int point = 0; point < points; point++) begin
      table_v[point+offset]     = file_v[point];
      table_log_i[point+offset] = $ln(file_i[point]);
      table_c[point+offset]     = file_c[point];
    end
    extended              = points + offset + 1;
    table_v[extended-1]     = file_v[points-1] + 1.0;
    table_log_i[extended-1] = $ln(file_i[points-1]) + top_slope;
    table_c[extended-1]     = file_c[points-1];

    for (int point = 0; point < extended - 1; point++) begin
      slope_log_i[point] = (table_log_i[point+1] - table_log_i[point]) / (table_v[point+1] - table_v[point]);
      slope_c[point]     = (table_c[point+1] - table_c[point]) / (table_v[point+1] - table_v[point]);
      inverse_i[point]   = $exp(-table_log_i[point]);
    end

    table_tau[extended-1] = 0.0;
    for (int point = extended - 2; point >= 0; point--) begin
      width            = table_v[point+1] - table_v[point];
      table_tau[point] = table_tau[point+1] + segment_integral(point, width, segment_decay(point, width));
    end
    floor_tau = (table_v[0] >= 0.0) ? table_tau[0] : tau_of(0.0);
  endtask

  // ==========================================================================
  // Accesses
  // ==========================================================================

  task automatic require_parameters();
    if (!loaded)
      $fatal(1, "sessionbuffer_model: accessed at %.3f ns with no parameters (give +model_parameters=PATH or call load_parameters)",
             $realtime);
  endtask

  // One task for writes and reads keeps Verilator to a single inlined copy
  // of the decay per port. A stored one loses read_loss_v to a read.
  task automatic access_cell(input int index, input bit write, input logic data, output logic read);
    bring_up(index);
    read = 1'bx;
    if (write) begin
      storage_v[index]  = (data === 1'b1) ? cell_one_v[index] : written_zero_v;
      cell_known[index] = !$isunknown(data);
    end
    else begin
      read_count[index]++;
      if (cell_known[index] && storage_v[index] > cell_fail_v[index]) begin
        read = 1'b1;
        storage_v[index] = storage_v[index] - read_loss_v;
      end
      else if (cell_known[index]) read = 1'b0;
    end
  endtask

  // --------------------------------------------------------------------------
  // Array port
  // --------------------------------------------------------------------------

  // An unknown enable or address leaves the cells as they are and makes the
  // port's output unknown, which only a four-state simulator shows. Icarus 13
  // reports a concatenation as unknown, so each test is on a plain vector.
  always @(posedge CLK) begin
    logic [15:0] word;
    logic [1:0]  enables;
    enables = {WE, RE};
    if ($isunknown(enables) || (enables != 2'b00 && $isunknown(ADDR))) begin
      $warning("sessionbuffer_model: unknown WE, RE or ADDR at %.3f ns, cycle ignored", $realtime);
      DOUT <= #(access_delay_ns) 'x;
    end
    else if (WE != RE) begin
      require_parameters();
      for (int column = 0; column < columns; column++)
        access_cell(int'(ADDR) * columns + column, WE, DIN[column], word[column]);
      if (RE) DOUT <= #(access_delay_ns) word;
    end
  end

  // --------------------------------------------------------------------------
  // Replica port
  // --------------------------------------------------------------------------

  always @(posedge CLK) begin
    logic       bit_read;
    logic [1:0] enables;
    enables = {REP_WE, REP_RE};
    if ($isunknown(enables) || (enables != 2'b00 && $isunknown(REP_ADDR))) begin
      $warning("sessionbuffer_model: unknown REP_WE, REP_RE or REP_ADDR at %.3f ns, cycle ignored", $realtime);
      REP_Q <= #(access_delay_ns) 1'bx;
    end
    else if (REP_WE != REP_RE) begin
      require_parameters();
      access_cell(replica_first + int'(REP_ADDR), REP_WE, REP_D, bit_read);
      if (REP_RE) REP_Q <= #(access_delay_ns) bit_read;
    end
  end

endmodule
