// =============================================================================
// slice_model.sv    Real-number model between the 250 MHz gearboxes
// =============================================================================

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module slice_model
  import model_pkg::*;
#(
  parameter int BITS = 16
) (
  output logic                  tx_clk250,
  output logic                  tx_clk125,
  input  logic [BITS-1:0][7:0]  tx_d,
  input  logic [2:0]            tx_pre,
  input  logic [4:0]            tx_post,
  output logic                  fwd_clk250,
  output logic                  fwd_clk125,
  output logic [BITS-1:0]       bit_clk,
  output logic [BITS-1:0][7:0]  bit_q,
  input  logic [BITS-1:0][6:0]  deskew_code,
  input  logic [BITS-1:0][5:0]  vref_even,
  input  logic [BITS-1:0][5:0]  vref_odd
);

  // ===========================================================================
  // Parameters and knobs
  // ===========================================================================

  model_params  params_tx;
  model_params  params_rx;
  model_case    knobs;
  model_channel channel;

  real line_gain;
  real mid_shift_v;
  real resolution_v;
  real half_period_ps;
  real clock_start_ps;
  real clock_stop_ps;

  // Read by the testbench: every failed check adds one
  int  assertion_failures = 0;

  int  trace_handle = 0;

  function automatic void fail(string message);
    assertion_failures++;
    $error("slice_model: %s", message);
  endfunction

  // ===========================================================================
  // Transmitter state
  // ===========================================================================

  logic [BITS-1:0][7:0] word_sending;
  logic [BITS-1:0][7:0] word_captured;
  int                   pre_sending, post_sending;
  int                   pre_captured, post_captured;
  int                   position;
  bit                   previous_bit[BITS];
  bit                   clock_running = 0;
  bit                   tx_clk500 = 0;

  // ===========================================================================
  // Receiver state
  // ===========================================================================

  // A sample is one slicer decision waiting for its word
  typedef struct {
    real             instant_ps;
    real             threshold_v;
    real             edge_ps;
    longint unsigned count;
  } sample_t;

  bit              stage_one[BITS];
  bit              stage_two[BITS];
  bit              fwd_stage_one = 0;
  bit              fwd_stage_two = 0;
  bit              fwd_stage_three = 0;
  sample_t         gathered[BITS][WORD_BITS];
  int              gathered_count[BITS];
  sample_t         finished[BITS][WORD_BITS];
  bit              finished_whole[BITS];
  longint unsigned sample_count[BITS][2];
  real             last_sclk_ps[BITS][2];
  real             code_changed_ps[BITS];
  logic [6:0]      code_seen[BITS];

  initial begin
    tx_clk250 = 0;
    tx_clk125 = 0;
    fwd_clk250 = 0;
    fwd_clk125 = 0;
    // Word clocks start low whatever their divider's phase, so the first
    // edge the receive logic sees is a real one
    bit_clk = '0;
    bit_q = '0;
  end

  // ===========================================================================
  // Set-up at time zero
  // ===========================================================================

  function automatic string plusarg(string name);
    string value;
    if ($value$plusargs({name, "=%s"}, value))
      return value;
    return "";
  endfunction

  function automatic void read_files();
    string     path_tx, path_rx, path_case, path_trace;
    token_list problems;

    path_tx = plusarg("params_tx");
    path_rx = plusarg("params_rx");
    if (path_tx.len() == 0)
      path_tx = plusarg("params");
    if (path_rx.len() == 0)
      path_rx = plusarg("params");
    if (path_tx.len() == 0 || path_rx.len() == 0)
      $fatal(1, "slice_model: give +params=FILE, or +params_tx=FILE and +params_rx=FILE");

    params_tx = new(path_tx);
    if (path_rx == path_tx)
      params_rx = params_tx;
    else
      params_rx = new(path_rx);
    if (!params_tx.clock_path || !params_rx.clock_path)
      $fatal(1, "slice_model: %s holds the driver and channel alone, without the clock path and slicers",
             params_tx.clock_path ? path_rx : path_tx);
    knobs = new(BITS, params_rx.offset_even_mv, params_rx.offset_odd_mv);
    path_case = plusarg("case");
    if (path_case.len() > 0)
      knobs.read(path_case);

    // checks of the files
    problems = params_tx.check();
    if (params_rx != params_tx) begin
      token_list more = params_rx.check();
      foreach (more[index])
        problems.push_back(more[index]);
    end
    if (params_tx.ui_ps != params_rx.ui_ps)
      problems.push_back($sformatf("%s: ui_ps %g differs from %g in %s", path_rx, params_rx.ui_ps,
                                   params_tx.ui_ps, path_tx));
    // A word is decided at the falling edge of its word clock, 6 ns after
    // its first instant, so the history must reach 12 UI further back.
    channel = new(params_tx, BITS, 3 * WORD_BITS);
    if (channel.problem.len() > 0)
      problems.push_back(channel.problem);
    foreach (problems[index])
      fail(problems[index]);

    // derived values
    line_gain = knobs.level_scale * cross_die_ratio(params_tx, params_rx);
    mid_shift_v = 1e-3 * knobs.mid_shift_mv;
    resolution_v = 1e-3 * params_rx.resolution_mv;
    half_period_ps = params_tx.ui_ps / (1.0 + 1e-6 * knobs.tx_ppm);
    clock_start_ps = 1e3 * knobs.clock_start_ns;
    clock_stop_ps = knobs.clock_stop_ns < NEVER ? 1e3 * knobs.clock_stop_ns : NEVER;

    path_trace = plusarg("model_trace");
    if (path_trace.len() > 0) begin
      trace_handle = $fopen(path_trace, "w");
      if (trace_handle == 0)
        $fatal(1, "slice_model: cannot write %s", path_trace);
      $fwrite(trace_handle, "# bit slicer instant_ps input_v threshold_v decision drawn\n");
    end
  endfunction

  // ===========================================================================
  // Transmitter
  // ===========================================================================

  // Tap codes and data are captured together on the rising edge of tx_clk250
  // and sent one word later.
  task automatic capture();
    if (!clock_running || $realtime < clock_start_ps)
      fail($sformatf("tx data captured at %0.1f ps before the clock runs", $realtime));
    if (!legal_taps(int'(tx_pre), int'(tx_post)))
      fail($sformatf("tap code pre %0d post %0d is not legal", tx_pre, tx_post));
    word_sending = word_captured;
    pre_sending = pre_captured;
    post_sending = post_captured;
    word_captured = tx_d;
    pre_captured = int'(tx_pre);
    post_captured = int'(tx_post);
    position = 0;
  endtask

  task automatic launch(real time_ps);
    bit current, next;
    channel.launch(time_ps);
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      current = word_sending[bit_index][position];
      next = position < WORD_BITS - 1 ? word_sending[bit_index][position + 1]
                                      : word_captured[bit_index][0];
      channel.drive(bit_index, tap_level(pre_sending, post_sending, previous_bit[bit_index],
                                         current, next));
      previous_bit[bit_index] = current;
    end
    position++;
  endtask

  // ===========================================================================
  // Receiver
  // ===========================================================================

  function automatic real threshold(int bit_index, bit odd);
    if (odd)
      return params_rx.tap_v[vref_odd[bit_index]] + 1e-3 * knobs.offset_odd_mv[bit_index];
    return params_rx.tap_v[vref_even[bit_index]] + 1e-3 * knobs.offset_even_mv[bit_index];
  endfunction

  // Slicer clock edge of one bit from a pad edge at the current deskew code
  function automatic real slicer_clock(int bit_index, bit odd, real pad_ps);
    int code = int'(deskew_code[bit_index]);
    return pad_ps + (odd ? params_rx.delay_odd_ps[code] : params_rx.delay_even_ps[code])
           + knobs.skew_ps[bit_index];
  endfunction

  task automatic gather(int bit_index, bit odd, real sclk_ps, real edge_ps);
    sample_t sample;
    if (sclk_ps < $realtime)
      fail($sformatf("bit %0d slicer clock at %0.1f ps falls before its transmit edge",
                     bit_index, sclk_ps));
    if (sclk_ps <= last_sclk_ps[bit_index][odd])
      fail($sformatf("bit %0d %s slicer clock goes back from %0.1f to %0.1f ps", bit_index,
                     odd ? "odd" : "even", last_sclk_ps[bit_index][odd], sclk_ps));
    last_sclk_ps[bit_index][odd] = sclk_ps;

    sample.instant_ps = sclk_ps + params_rx.aperture_ps;
    sample.threshold_v = threshold(bit_index, odd);
    sample.edge_ps = edge_ps;
    sample.count = sample_count[bit_index][odd]++;
    if (gathered_count[bit_index] < WORD_BITS)
      gathered[bit_index][gathered_count[bit_index]] = sample;
    gathered_count[bit_index]++;
  endtask

  // The word clock is the deskewed clock through two /2 stages. Its rising
  // edge closes the word, and the even sample of the same edge starts the next.
  task automatic divide(int bit_index, real sclk_ps);
    stage_one[bit_index] = !stage_one[bit_index];
    if (!stage_one[bit_index])
      return;
    stage_two[bit_index] = !stage_two[bit_index];
    if (stage_two[bit_index]) begin
      finished[bit_index] = gathered[bit_index];
      finished_whole[bit_index] = gathered_count[bit_index] == WORD_BITS;
      gathered_count[bit_index] = 0;
      fork
        rise_word_clock(bit_index, sclk_ps);
      join_none
    end else begin
      fork
        deliver_word(bit_index, sclk_ps, finished[bit_index], finished_whole[bit_index]);
      join_none
    end
  endtask

  // A slicer clock before its transmit edge has failed its check already.
  // Its word clock edge then comes at once rather than in the past.
  function automatic real delay_to(real at_ps);
    return at_ps > $realtime ? at_ps - $realtime : 0.0;
  endfunction

  task automatic rise_word_clock(int bit_index, real at_ps);
    #(delay_to(at_ps));
    bit_clk[bit_index] = 1'b1;
  endtask

  // Decisions are made here, once every instant of the word has passed
  task automatic deliver_word(int bit_index, real at_ps, sample_t word[WORD_BITS], bit whole);
    logic [7:0] decisions;
    #(delay_to(at_ps));
    decisions = bit_q[bit_index];
    if (whole)
      for (int slot = 0; slot < WORD_BITS; slot++)
        decisions[slot] = slice(bit_index, slot[0], word[slot]);
    bit_q[bit_index] = decisions;
    bit_clk[bit_index] = 1'b0;
  endtask

  function automatic bit slice(int bit_index, bit odd, sample_t sample);
    int  neighbour_a = bit_index > 0 ? bit_index - 1 : -1;
    int  neighbour_b = bit_index < BITS - 1 ? bit_index + 1 : -1;
    bit  truncated, drawn, decision;
    real input_v;

    if (sample.edge_ps < clock_start_ps || sample.edge_ps >= clock_stop_ps)
      fail($sformatf("bit %0d decision at %0.1f ps without a running clock", bit_index,
                     sample.instant_ps));
    input_v = line_gain * channel.slicer_input(bit_index, neighbour_a, neighbour_b,
                                               sample.instant_ps, truncated) + mid_shift_v;
    if (truncated)
      fail($sformatf("bit %0d history too short for the instant at %0.1f ps", bit_index,
                     sample.instant_ps));
    decision = decide(input_v, sample.threshold_v, resolution_v, knobs.seed,
                      2 * bit_index + odd, sample.count, drawn);
    if (trace_handle != 0)
      $fwrite(trace_handle, "%0d %s %.3f %.6f %.6f %0d %0d\n", bit_index, odd ? "odd" : "even",
              sample.instant_ps, input_v, sample.threshold_v, decision, drawn);
    return decision;
  endfunction

  // ===========================================================================
  // Forwarded clock after the clock receiver
  // ===========================================================================

  // The receive dividers follow the far pad's rising edge by the delay at
  // code 0, which stands for the receiver and spine alone.
  task automatic forward(real at_ps, bit clk250, bit clk125);
    #(at_ps - $realtime);
    fwd_clk250 = clk250;
    fwd_clk125 = clk125;
  endtask

  // ===========================================================================
  // Clock edges
  // ===========================================================================

  // The transmit 1 GHz rising edge launches the even word positions and the
  // pad's rising edge. Its falling edge launches the odd positions.
  task automatic transmit_edge(real time_ps, bit rising);
    real pad_ps = time_ps + params_tx.clock_far_ps;
    bit  next250, next125;

    if (rising) begin
      tx_clk500 = !tx_clk500;
      if (tx_clk500) begin
        next250 = !tx_clk250;
        next125 = next250 ? !tx_clk125 : tx_clk125;
        if (next250)
          capture();
        tx_clk250 = next250;
        tx_clk125 = next125;
      end

      fwd_stage_one = !fwd_stage_one;
      if (fwd_stage_one) begin
        fwd_stage_two = !fwd_stage_two;
        if (fwd_stage_two)
          fwd_stage_three = !fwd_stage_three;
        fork
          forward(pad_ps + params_rx.delay_even_ps[0], fwd_stage_two, fwd_stage_three);
        join_none
      end
    end

    launch(time_ps);

    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      real sclk_ps = slicer_clock(bit_index, !rising, pad_ps);
      if (rising)
        divide(bit_index, sclk_ps);
      gather(bit_index, !rising, sclk_ps, time_ps);
    end
  endtask

  initial begin
    longint edge_number;
    real    edge_ps;

    read_files();

    word_sending = '0;
    word_captured = '0;
    pre_sending = 0;
    post_sending = 0;
    pre_captured = 0;
    post_captured = 0;
    position = 0;
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      previous_bit[bit_index] = 0;
      stage_one[bit_index] = coin(knobs.seed, 1000 + bit_index, 0);
      stage_two[bit_index] = coin(knobs.seed, 1000 + bit_index, 1);
      gathered_count[bit_index] = 0;
      finished_whole[bit_index] = 0;
      sample_count[bit_index][0] = 0;
      sample_count[bit_index][1] = 0;
      last_sclk_ps[bit_index][0] = -NEVER;
      last_sclk_ps[bit_index][1] = -NEVER;
      code_changed_ps[bit_index] = -NEVER;
      code_seen[bit_index] = deskew_code[bit_index];
    end

    if (!knobs.clock_never) begin
      // Edges are placed from the start time, so rounding never accumulates
      edge_number = 0;
      forever begin
        edge_ps = clock_start_ps + edge_number * half_period_ps;
        if (edge_ps >= clock_stop_ps)
          break;
        #(edge_ps - $realtime);
        clock_running = 1;
        transmit_edge(edge_ps, edge_number % 2 == 0);
        edge_number++;
      end
      clock_running = 0;
    end
  end

  // ===========================================================================
  // Deskew code moves
  // ===========================================================================

  always @(deskew_code) begin
    if ($realtime > 0.0 && params_rx != null) begin
      for (int bit_index = 0; bit_index < BITS; bit_index++) begin
        automatic int now_code = int'(deskew_code[bit_index]);
        automatic int was_code = int'(code_seen[bit_index]);
        if (now_code == was_code)
          continue;
        if (now_code - was_code > 1 || was_code - now_code > 1)
          fail($sformatf("bit %0d deskew code jumps from %0d to %0d", bit_index, was_code,
                         now_code));
        if ($realtime - code_changed_ps[bit_index] < 0.99 * WORD_BITS * params_rx.ui_ps)
          fail($sformatf("bit %0d deskew code moves twice within a word (%0.1f ps)", bit_index,
                         $realtime - code_changed_ps[bit_index]));
        code_changed_ps[bit_index] = $realtime;
      end
    end
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      code_seen[bit_index] = deskew_code[bit_index];
  end

  final begin
    if (trace_handle != 0)
      $fclose(trace_handle);
    $display("slice_model: %0d assertion failures", assertion_failures);
  end

endmodule
