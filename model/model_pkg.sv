// =============================================================================
// model_pkg.sv    Parameter files, channel sum and slicer of the model
// =============================================================================

`timescale 1ps/1fs

// Class members read only by some tops would warn in every other one
/* verilator lint_off UNUSEDSIGNAL */
/* verilator lint_off DECLFILENAME */

package model_pkg;

  // ===========================================================================
  // Link constants
  // ===========================================================================

  localparam int  SLICES      = 32;
  localparam int  DELAY_CODES = 128;
  localparam int  VREF_TAPS   = 64;
  localparam int  WORD_BITS   = 8;
  localparam real SETTLING    = 0.005;      // settling band, fraction of the victim's step
  localparam int  SETTLED_UI  = 2;          // settled record required at the end
  localparam real GRID_PS     = 1.0;        // resampling step of the settling search
  localparam real NEVER       = 1.0e300;
  localparam int  STEP_MAX    = 65536;      // rows of a step record
  localparam int  HISTORY_MAX = 512;        // levels kept of each line
  localparam int  LINES_MAX   = 64;

  localparam int  VICTIM      = 0;
  localparam int  AGGRESSOR_A = 1;
  localparam int  AGGRESSOR_B = 2;

  typedef string token_list[$];

  // ===========================================================================
  // Text
  // ===========================================================================

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Tokens of a line, with everything after '#' dropped
  function automatic token_list split(string line);
    token_list tokens;
    string     token;
    byte       character;
    token = "";
    for (int index = 0; index < line.len(); index++) begin
      character = line[index];
      if (character == "#")
        break;
      if (is_space(character)) begin
        if (token.len() > 0)
          tokens.push_back(token);
        token = "";
      end else begin
        token = {token, string'(character)};
      end
    end
    if (token.len() > 0)
      tokens.push_back(token);
    return tokens;
  endfunction

  // Decimal number such as 12, -0.5, 3e-12 or .25, never nan or inf
  function automatic bit is_number(string text);
    int index = 0;
    int digits = 0;
    if (text.len() == 0)
      return 0;
    if (text[0] == "+" || text[0] == "-")
      index++;
    while (index < text.len() && is_digit(text[index])) begin
      index++;
      digits++;
    end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-"))
        index++;
      digits = 0;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return index == text.len();
  endfunction

  function automatic bit is_whole(string text);
    int index = 0;
    if (text.len() == 0)
      return 0;
    if (text[0] == "+" || text[0] == "-")
      index++;
    if (index == text.len())
      return 0;
    for (; index < text.len(); index++)
      if (!is_digit(text[index]))
        return 0;
    return text.len() <= 10;
  endfunction

  // ===========================================================================
  // Seeded coin
  // ===========================================================================

  // splitmix64 finaliser. Each draw hashes its own key, so the result does not
  // depend on the order in which a simulator runs the processes.
  function automatic longint unsigned mix(longint unsigned value);
    longint unsigned z;
    z = value + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic bit coin(int seed, int stream, longint unsigned count);
    longint unsigned key;
    key = mix(longint'(seed));
    key = mix(key ^ longint'(stream));
    key = mix(key ^ count);
    return key[63];
  endfunction

  // ===========================================================================
  // Levels
  // ===========================================================================

  // Driver level of one bit as a fraction of the all-main step. Pre slices
  // drive the next bit inverted and post slices the previous bit inverted.
  function automatic real tap_level(int pre, int post, bit previous, bit current, bit next);
    int main = SLICES - pre - post;
    return (real'(main) * current + real'(pre) * (1 - next) + real'(post) * (1 - previous))
           / real'(SLICES);
  endfunction

  function automatic bit legal_taps(int pre, int post);
    return (pre >= 0 && pre <= 4 && post >= 0 && post <= 9) || (pre == 0 && post == 16);
  endfunction

  function automatic real sampling_instant(real launch_ps, real clock_far_ps, real delay_ps,
                                           real aperture_ps, real skew_ps);
    return launch_ps + clock_far_ps + delay_ps + aperture_ps + skew_ps;
  endfunction

  // Slicer decision, with 'drawn' set when the coin decided
  function automatic bit decide(real input_v, real threshold_v, real resolution_v,
                                int seed, int stream, longint unsigned count, output bit drawn);
    drawn = (input_v - threshold_v < resolution_v) && (threshold_v - input_v < resolution_v);
    if (drawn)
      return coin(seed, stream, count);
    return input_v > threshold_v;
  endfunction

  // ===========================================================================
  // Line reader
  // ===========================================================================

  class text_reader;
    string path;
    int    handle;
    int    line_number;

    function new(string file_name, string what);
      path = file_name;
      line_number = 0;
      if (path.len() == 0)
        $fatal(1, "model: no %s given", what);
      handle = $fopen(path, "r");
      if (handle == 0)
        $fatal(1, "%s:0: cannot open the %s", path, what);
    endfunction

    function void fail(string message);
      $fatal(1, "%s:%0d: %s", path, line_number, message);
    endfunction

    // Tokens of the next line that has any, none at the end of the file
    function token_list next();
      token_list tokens;
      string     line;
      while (!$feof(handle)) begin
        line = "";
        if ($fgets(line, handle) == 0)
          break;
        line_number++;
        tokens = split(line);
        if (tokens.size() > 0)
          return tokens;
      end
      tokens.delete();
      return tokens;
    endfunction

    function void close();
      $fclose(handle);
    endfunction

    function real number(string token);
      real result;
      if (!is_number(token))
        fail($sformatf("'%s' is not a finite number", token));
      result = token.atoreal();
      if (result > 1e300 || result < -1e300)
        fail($sformatf("'%s' is not a finite number", token));
      return result;
    endfunction

    function int whole(string token);
      if (!is_whole(token))
        fail($sformatf("'%s' is not a whole number", token));
      return token.atoi();
    endfunction
  endclass

  // ===========================================================================
  // Parameter file
  // ===========================================================================

  class model_params;
    string path;
    string corner;
    real   vdd_v, temp_c, ui_ps;
    real   r_source_ohm, r_term_ohm, r_line_ohm;
    real   step_dt_ps;
    int    step_count;
    real   step_v[];          // column-major: column * step_count + row
    real   clock_far_ps;
    real   delay_even_ps[DELAY_CODES];
    real   delay_odd_ps[DELAY_CODES];
    real   aperture_ps;
    real   resolution_mv;
    real   tap_v[VREF_TAPS];
    real   offset_even_mv, offset_odd_mv;
    bit    clock_path;        // 0 for a data-path file: driver and channel alone

    // line of each keyword, for the range checks
    int    line_of[string];
    int    step_first_line, step_last_line;
    int    delay_lines[DELAY_CODES];
    int    tap_lines[VREF_TAPS];

    protected text_reader reader;

    function token_list take(string keyword, int values);
      token_list tokens = reader.next();
      if (tokens.size() == 0)
        $fatal(1, "%s:%0d: file ends where '%s' is expected", path, reader.line_number + 1,
               keyword);
      if (tokens[0] != keyword)
        reader.fail($sformatf("expected '%s', found '%s'", keyword, tokens[0]));
      if (tokens.size() != values + 1)
        reader.fail($sformatf("'%s' takes %0d value%s, found %0d", keyword, values,
                              values == 1 ? "" : "s", tokens.size() - 1));
      line_of[keyword] = reader.line_number;
      return tokens;
    endfunction

    function real value(string keyword);
      token_list tokens = take(keyword, 1);
      return reader.number(tokens[1]);
    endfunction

    function int count(string keyword, int low, int high);
      token_list tokens = take(keyword, 1);
      int result = reader.whole(tokens[1]);
      if (result < low || result > high)
        reader.fail($sformatf("'%s' must be %0d to %0d, found %0d", keyword, low, high, result));
      return result;
    endfunction

    function new(string file_name);
      token_list tokens;
      real       time_ps;

      path = file_name;
      reader = new(path, "parameter file");

      // header and scalars
      tokens = take("format", 2);
      if ((tokens[1] != "mamori-model-params" && tokens[1] != "mamori-model-data") ||
          tokens[2] != "1")
        reader.fail($sformatf({"format must be 'mamori-model-params 1' or ",
                               "'mamori-model-data 1', found '%s %s'"}, tokens[1], tokens[2]));
      clock_path = tokens[1] == "mamori-model-params";
      tokens = take("corner", 1);
      corner = tokens[1];
      vdd_v        = value("vdd_v");
      temp_c       = value("temp_c");
      ui_ps        = value("ui_ps");
      r_source_ohm = value("r_source_ohm");
      r_term_ohm   = value("r_term_ohm");
      r_line_ohm   = value("r_line_ohm");
      step_dt_ps   = value("step_dt_ps");
      if (step_dt_ps <= 0.0)
        reader.fail("step_dt_ps must be positive");

      // step responses
      step_count = count("step_count", 2, STEP_MAX);
      step_v = new[3 * step_count];
      for (int row = 0; row < step_count; row++) begin
        tokens = take("step", 4);
        if (row == 0)
          step_first_line = reader.line_number;
        step_last_line = reader.line_number;
        time_ps = reader.number(tokens[1]);
        if (time_ps - row * step_dt_ps > 1e-3 * step_dt_ps ||
            row * step_dt_ps - time_ps > 1e-3 * step_dt_ps)
          reader.fail($sformatf("step row %0d is at %s ps, %g ps expected", row, tokens[1],
                                row * step_dt_ps));
        for (int column = 0; column < 3; column++)
          step_v[column * step_count + row] = reader.number(tokens[column + 2]);
      end

      // A data-path file ends here
      if (!clock_path) begin
        finish();
        return;
      end

      // clock path
      clock_far_ps = value("clock_far_ps");
      void'(count("delay_count", DELAY_CODES, DELAY_CODES));
      for (int code = 0; code < DELAY_CODES; code++) begin
        tokens = take("delay", 3);
        delay_lines[code] = reader.line_number;
        if (reader.whole(tokens[1]) != code)
          reader.fail($sformatf("delay row for code %0d expected, found code %s", code, tokens[1]));
        delay_even_ps[code] = reader.number(tokens[2]);
        delay_odd_ps[code]  = reader.number(tokens[3]);
      end
      aperture_ps   = value("aperture_ps");
      resolution_mv = value("resolution_mv");

      // Vref ladder and slicer offsets
      void'(count("tap_count", VREF_TAPS, VREF_TAPS));
      for (int tap = 0; tap < VREF_TAPS; tap++) begin
        tokens = take("tap", 2);
        tap_lines[tap] = reader.line_number;
        if (reader.whole(tokens[1]) != tap)
          reader.fail($sformatf("tap row %0d expected, found tap %s", tap, tokens[1]));
        tap_v[tap] = reader.number(tokens[2]);
      end
      tokens = take("offset_mv", 2);
      offset_even_mv = reader.number(tokens[1]);
      offset_odd_mv  = reader.number(tokens[2]);
      finish();
    endfunction

    protected function void finish();
      token_list tokens;
      void'(take("end", 0));
      tokens = reader.next();
      if (tokens.size() > 0)
        reader.fail($sformatf("unexpected '%s' after 'end'", tokens[0]));
      reader.close();
    endfunction

    // -------------------------------------------------------------------------
    // Range checks, returned as messages for the model to count
    // -------------------------------------------------------------------------

    protected function void check_range(ref token_list problems, input string keyword,
                                        input real number, input real low, input real high);
      if (number < low || number > high)
        problems.push_back($sformatf("%s:%0d: %s %g is outside %g to %g", path,
                                     line_of[keyword], keyword, number, low, high));
    endfunction

    function token_list check();
      token_list problems;
      check_range(problems, "vdd_v",         vdd_v,         1.0,    2.5);
      check_range(problems, "temp_c",        temp_c,        -60.0,  160.0);
      check_range(problems, "ui_ps",         ui_ps,         100.0,  5000.0);
      check_range(problems, "r_source_ohm",  r_source_ohm,  10.0,   10000.0);
      check_range(problems, "r_term_ohm",    r_term_ohm,    10.0,   10000.0);
      check_range(problems, "r_line_ohm",    r_line_ohm,    0.0,    1000.0);
      check_range(problems, "step_dt_ps",    step_dt_ps,    0.01,   ui_ps / 4);
      if (!clock_path)
        return problems;
      check_range(problems, "clock_far_ps",  clock_far_ps,  0.0,    20000.0);
      check_range(problems, "aperture_ps",   aperture_ps,   -ui_ps, ui_ps);
      check_range(problems, "resolution_mv", resolution_mv, 0.0,    50.0);
      check_range(problems, "offset_mv",     offset_even_mv, -200.0, 200.0);
      check_range(problems, "offset_mv",     offset_odd_mv,  -200.0, 200.0);

      for (int code = 0; code < DELAY_CODES; code++) begin
        if (delay_even_ps[code] < 0.0 || delay_odd_ps[code] < 0.0)
          problems.push_back($sformatf("%s:%0d: negative delay at code %0d", path,
                                       delay_lines[code], code));
        if (code > 0 && (delay_even_ps[code] <= delay_even_ps[code - 1] ||
                         delay_odd_ps[code] <= delay_odd_ps[code - 1]))
          problems.push_back($sformatf("%s:%0d: delay does not grow from code %0d to %0d",
                                       path, delay_lines[code], code - 1, code));
      end

      for (int tap = 0; tap < VREF_TAPS; tap++) begin
        if (tap_v[tap] < 0.0 || tap_v[tap] > vdd_v)
          problems.push_back($sformatf("%s:%0d: tap %0d at %g V is outside the supply", path,
                                       tap_lines[tap], tap, tap_v[tap]));
        if (tap > 0 && tap_v[tap] <= tap_v[tap - 1])
          problems.push_back($sformatf("%s:%0d: tap %0d does not rise above tap %0d", path,
                                       tap_lines[tap], tap, tap - 1));
      end
      return problems;
    endfunction

    // Far-end share of the driver's swing on this die's own line
    function real divider(real r_term);
      return r_term / (r_source_ohm + r_line_ohm + r_term);
    endfunction
  endclass

  // ===========================================================================
  // Channel
  // ===========================================================================

  // Step responses and the driver history of every line. Fixed arrays keep
  // the sum fast in Verilator, whose dynamic arrays are double-ended queues.
  class model_channel;
    real   ui_ps;
    real   dt_ps;
    real   per_dt;
    int    count;
    real   response[3 * STEP_MAX];    // column * count + row
    real   settled[3];
    real   settle_ps;
    int    span;
    real   window_ps;
    string problem;

    // History, newest at 'newest'. Before its first entry every line has
    // held its idle level since long ago.
    int    lines;
    int    depth;
    real   launch_ps[HISTORY_MAX];
    real   level[LINES_MAX][HISTORY_MAX];
    int    newest;
    int    filled;

    function new(model_params params, int line_count, int lag_ui);
      ui_ps = params.ui_ps;
      dt_ps = params.step_dt_ps;
      per_dt = 1.0 / dt_ps;
      count = params.step_count;
      problem = "";

      // Each response is taken from its value at launch, as the budget does
      for (int column = 0; column < 3; column++) begin
        for (int index = 0; index < count; index++)
          response[column * count + index] = params.step_v[column * count + index]
                                             - params.step_v[column * count];
        settled[column] = response[column * count + count - 1];
      end
      find_span(params);

      // The history covers the span and the lag between an instant and the
      // time its decision is made
      lines = line_count;
      depth = span + lag_ui + 4;
      if (lines > LINES_MAX || depth > HISTORY_MAX)
        $fatal(1, "%s: %0d lines of %0d levels exceed the model's %0d of %0d", params.path,
               lines, depth, LINES_MAX, HISTORY_MAX);
      newest = 0;
      filled = 1;
      launch_ps[0] = -NEVER;
      for (int line = 0; line < lines; line++)
        level[line][0] = 0.0;
    endfunction

    // Settling and span on a 1 ps grid, as in the budget script
    protected function void find_span(model_params params);
      real   tolerance;
      real   last_ps;
      int    grid_count;
      int    last_unsettled;

      if (settled[VICTIM] <= 0.0) begin
        problem = $sformatf("%s:%0d: victim step settles at %g V, a positive step is needed",
                            params.path, params.step_last_line, settled[VICTIM]);
        settle_ps = (count - 1) * dt_ps;
        span = $rtoi($ceil(settle_ps / ui_ps)) + 2;
        window_ps = span * ui_ps;
        return;
      end

      tolerance = SETTLING * settled[VICTIM];
      last_ps = (count - 1) * dt_ps;
      grid_count = $rtoi($floor(last_ps / GRID_PS + 1e-9)) + 1;
      last_unsettled = 0;
      for (int column = 0; column < 3; column++) begin
        real final_v = step_at(column, (grid_count - 1) * GRID_PS);
        for (int index = grid_count - 1; index > last_unsettled; index--) begin
          real difference = step_at(column, index * GRID_PS) - final_v;
          if (difference > tolerance || -difference > tolerance) begin
            last_unsettled = index;
            break;
          end
        end
      end
      settle_ps = last_unsettled * GRID_PS;
      if ((grid_count - 1) * GRID_PS - settle_ps < SETTLED_UI * ui_ps)
        problem = $sformatf("%s:%0d: step record ends at %g ps but settles within %g%% only at %g ps",
                            params.path, params.step_last_line, last_ps,
                            100 * SETTLING, settle_ps);
      for (int column = 0; column < 3; column++) begin
        real start_v = params.step_v[column * count];
        if (start_v > tolerance || -start_v > tolerance)
          problem = $sformatf("%s:%0d: step column %0d starts at %g V, not at 0", params.path,
                              params.step_first_line, column + 1, start_v);
      end

      span = $rtoi($ceil(settle_ps / ui_ps)) + 2;
      window_ps = span * ui_ps;
    endfunction

    // -------------------------------------------------------------------------
    // Driver history
    // -------------------------------------------------------------------------

    // New entry at a launch, where every line holds its level until driven
    function void launch(real time_ps);
      int previous = newest;
      newest = (newest + 1) % depth;
      launch_ps[newest] = time_ps;
      for (int line = 0; line < lines; line++)
        level[line][newest] = level[line][previous];
      if (filled < depth)
        filled++;
    endfunction

    function void drive(int line, real value);
      level[line][newest] = value;
    endfunction

    // -------------------------------------------------------------------------
    // Voltage
    // -------------------------------------------------------------------------

    // Step response: 0 before launch, held at its last value after the record
    function real step_at(int column, real time_ps);
      real position;
      int  index;
      if (time_ps <= 0.0)
        return 0.0;
      position = time_ps * per_dt;
      if (position >= count - 1)
        return settled[column];
      index = $rtoi(position);
      position -= index;
      index += column * count;
      return response[index] + position * (response[index + 1] - response[index]);
    endfunction

    // Sum over the history of level times pulse, where the pulse of a level
    // lasts from its launch to the next launch:
    //   sum of L(k) * (s(t - t(k)) - s(t - t(k+1)))
    // Levels that ended more than the span before the instant lie inside the
    // settling band and are left out. The sum is taken in its equal form
    //   L(f) * s(t - t(f)) + sum of (L(k) - L(k-1)) * s(t - t(k)) for k > f
    // over the levels f..n still driven within the span, which needs one step
    // value for each change of level instead of two for every level.
    function real line_sum(int column, int line, real time_ps, output bit truncated);
      real sum = 0.0;
      real earliest_ps = time_ps - window_ps;
      int  entry = newest;
      int  older;
      truncated = 0;
      for (int taken = 0; taken < filled; taken++) begin
        real from_ps = launch_ps[entry];
        older = entry == 0 ? depth - 1 : entry - 1;
        if (from_ps <= earliest_ps || taken == filled - 1) begin
          if (from_ps <= time_ps)
            sum += level[line][entry] * step_at(column, time_ps - from_ps);
          truncated = from_ps > earliest_ps && filled == depth;
          return sum;
        end
        if (from_ps <= time_ps && level[line][entry] != level[line][older])
          sum += (level[line][entry] - level[line][older]) * step_at(column, time_ps - from_ps);
        entry = older;
      end
      return sum;
    endfunction

    // Victim's slicer input in volts, before level scale and mid shift. A
    // missing neighbour is given as -1.
    function real slicer_input(int victim, int neighbour_a, int neighbour_b, real time_ps,
                               output bit truncated);
      bit  truncated_victim, truncated_a, truncated_b;
      real sum;
      sum = line_sum(VICTIM, victim, time_ps, truncated_victim);
      truncated_a = 0;
      truncated_b = 0;
      if (neighbour_a >= 0)
        sum += line_sum(AGGRESSOR_A, neighbour_a, time_ps, truncated_a);
      if (neighbour_b >= 0)
        sum += line_sum(AGGRESSOR_B, neighbour_b, time_ps, truncated_b);
      truncated = truncated_victim || truncated_a || truncated_b;
      return sum;
    endfunction
  endclass

  // ===========================================================================
  // Case file
  // ===========================================================================

  class model_case;
    string path;
    int    bits;
    int    seed;
    real   skew_ps[];
    real   offset_even_mv[];
    real   offset_odd_mv[];
    real   level_scale;
    real   mid_shift_mv;
    bit    clock_never;
    real   clock_start_ns;
    real   clock_stop_ns;
    real   tx_ppm;

    function new(int bit_count, real even_mv, real odd_mv);
      bits = bit_count;
      path = "";
      seed = 1;
      skew_ps = new[bits];
      offset_even_mv = new[bits];
      offset_odd_mv = new[bits];
      foreach (skew_ps[bit_index]) begin
        skew_ps[bit_index] = 0.0;
        offset_even_mv[bit_index] = even_mv;
        offset_odd_mv[bit_index] = odd_mv;
      end
      level_scale = 1.0;
      mid_shift_mv = 0.0;
      clock_never = 0;
      clock_start_ns = 0.0;
      clock_stop_ns = NEVER;
      tx_ppm = 0.0;
    endfunction

    function void read(string file_name);
      text_reader reader;
      token_list  tokens;
      string      knob;
      int         bit_index;
      int         stop_line = 0;

      path = file_name;
      reader = new(path, "case file");
      forever begin
        tokens = reader.next();
        if (tokens.size() == 0)
          break;
        knob = tokens[0];
        case (knob)
          "seed":           values(reader, tokens, 1);
          "skew_ps":        values(reader, tokens, 2);
          "offset_mv":      values(reader, tokens, 3);
          "level_scale":    values(reader, tokens, 1);
          "mid_shift_mv":   values(reader, tokens, 1);
          "clock_start_ns": values(reader, tokens, 1);
          "clock_stop_ns":  values(reader, tokens, 1);
          "tx_ppm":         values(reader, tokens, 1);
          default:          reader.fail($sformatf("unknown knob '%s'", knob));
        endcase

        case (knob)
          "seed": begin
            seed = reader.whole(tokens[1]);
            if (seed < 0)
              reader.fail("seed must not be negative");
          end
          "skew_ps": begin
            bit_index = bit_of(reader, tokens[1]);
            skew_ps[bit_index] = reader.number(tokens[2]);
            if (skew_ps[bit_index] < -5000.0 || skew_ps[bit_index] > 5000.0)
              reader.fail("skew_ps must be within 5000 ps");
          end
          "offset_mv": begin
            bit_index = bit_of(reader, tokens[1]);
            offset_even_mv[bit_index] = reader.number(tokens[2]);
            offset_odd_mv[bit_index] = reader.number(tokens[3]);
          end
          "level_scale": begin
            level_scale = reader.number(tokens[1]);
            if (level_scale <= 0.0)
              reader.fail("level_scale must be positive");
          end
          "mid_shift_mv":
            mid_shift_mv = reader.number(tokens[1]);
          "clock_start_ns": begin
            if (tokens[1] == "never") begin
              clock_never = 1;
            end else begin
              clock_never = 0;
              clock_start_ns = reader.number(tokens[1]);
              if (clock_start_ns < 0.0)
                reader.fail("clock_start_ns must not be negative");
            end
          end
          "clock_stop_ns": begin
            stop_line = reader.line_number;
            clock_stop_ns = reader.number(tokens[1]);
            if (clock_stop_ns < 0.0)
              reader.fail("clock_stop_ns must not be negative");
          end
          "tx_ppm": begin
            tx_ppm = reader.number(tokens[1]);
            if (tx_ppm < -10000.0 || tx_ppm > 10000.0)
              reader.fail("tx_ppm must be within 10000");
          end
          default: ;
        endcase
      end
      reader.close();

      if (!clock_never && clock_stop_ns < NEVER && clock_stop_ns <= clock_start_ns)
        $fatal(1, "%s:%0d: clock_stop_ns %g is not after clock_start_ns %g", path, stop_line,
               clock_stop_ns, clock_start_ns);
    endfunction

    protected function void values(text_reader reader, token_list tokens, int wanted);
      if (tokens.size() != wanted + 1)
        reader.fail($sformatf("'%s' takes %0d value%s, found %0d", tokens[0], wanted,
                              wanted == 1 ? "" : "s", tokens.size() - 1));
    endfunction

    protected function int bit_of(text_reader reader, string token);
      int result = reader.whole(token);
      if (result < 0 || result >= bits)
        reader.fail($sformatf("bit %0d is outside 0 to %0d", result, bits - 1));
      return result;
    endfunction
  endclass

  // ===========================================================================
  // Cross-die levels
  // ===========================================================================

  // Line levels of a transmitter on one die into the termination of another,
  // relative to the transmitter corner's own step responses
  function automatic real cross_die_ratio(model_params params_tx, model_params params_rx);
    return params_tx.divider(params_rx.r_term_ohm) / params_tx.divider(params_tx.r_term_ohm);
  endfunction

endpackage
