// =============================================================================
// slice_tb.sv    Both halves of the slice closed around the model
// =============================================================================

`timescale 1ps/1ps

/* verilator lint_off ZERODLY */

// Each task is inlined at every call in Verilator, so every heavy step below is
// called from one place and a check formats its message only on failure.
`define CHECK(condition, what, values) \
  begin \
    checks++; \
    if (!(condition)) report_failure(what, values); \
  end

module slice_tb;

  // ===========================================================================
  // Constants
  // ===========================================================================

  localparam int  BITS       = 16;
  localparam int  CODES      = 128;
  localparam int  TAPS       = 64;
  localparam time LOCAL_HALF = 4000;
  localparam real WORD_PS    = 8000.0;
  localparam real UI_PS      = 500.0;

  // Receive register map
  localparam logic [7:0] REG_MODE     = 8'h01;
  localparam logic [7:0] REG_STATUS   = 8'h02;
  localparam logic [7:0] REG_TRAINING = 8'h03;
  localparam logic [7:0] REG_TESTED   = 8'h04;
  localparam logic [7:0] REG_CAUSES   = 8'h05;
  localparam logic [3:0] PAGE_CODES   = 4'h1;
  localparam logic [3:0] PAGE_ALIGN   = 4'h4;
  localparam logic [3:0] PAGE_TEST    = 4'h5;

  localparam int MODE_MISSION = 0;
  localparam int MODE_TEST    = 1;
  localparam int MODE_HOLD    = 2;

  localparam int STEP_DESKEW  = 3;
  localparam int STEP_READY   = 7;
  localparam int STEP_RESTART = 8;
  localparam int STEP_FAILED  = 9;

  localparam int CAUSE_NONE           = 0;
  localparam int CAUSE_NO_CLOCK       = 1;
  localparam int CAUSE_NO_ACKNOWLEDGE = 2;
  localparam int CAUSE_CLOCK_LOST     = 3;
  localparam int CAUSE_NO_VREF_WINDOW = 4;

  localparam logic [1:0] PATTERN_HOLD    = 2'd0;
  localparam logic [1:0] PATTERN_PRBS    = 2'd1;
  localparam logic [1:0] PATTERN_FRAMING = 2'd3;

  // Die-to-die sideband wires, unequal on purpose
  localparam time REQUEST_DELAY_0 = 1100;
  localparam time REQUEST_DELAY_1 = 2300;
  localparam time ACK_DELAY_0     = 1700;
  localparam time ACK_DELAY_1     = 900;

  localparam int PRINT_LIMIT = 40;

  // ===========================================================================
  // Signals
  // ===========================================================================

  logic                  local_clk = 1'b0;
  logic                  tx_rst_n = 1'b0;
  logic                  local_rst_n = 1'b0;

  // Model
  logic                  tx_clk250, tx_clk125;
  logic                  model_fwd_clk250, model_fwd_clk125;
  logic [BITS-1:0]       model_bit_clk;
  logic [BITS-1:0][7:0]  bit_q;
  logic [BITS-1:0][6:0]  model_deskew;
  logic [BITS-1:0][5:0]  model_vref_even;
  logic [BITS-1:0][5:0]  model_vref_odd;

  // Transmit half
  logic [BITS-1:0][7:0]  tx_d;
  logic [2:0]            tx_pre;
  logic [4:0]            tx_post;
  logic [1:0]            tx_sb_request;
  logic [1:0]            tx_sb_ack;
  logic [BITS-1:0][15:0] tx_data = '0;
  logic                  cfg_write = 1'b0;
  logic [2:0]            cfg_addr = 3'd0;
  logic [7:0]            cfg_wdata = 8'd0;
  logic [7:0]            cfg_rdata;

  // Receive half
  logic                  fwd_clk250, fwd_clk125;
  logic [BITS-1:0]       bit_clk;
  logic [BITS-1:0][6:0]  rx_deskew;
  logic [BITS-1:0][5:0]  rx_vref_even;
  logic [BITS-1:0][5:0]  rx_vref_odd;
  logic [1:0]            rx_sb_request;
  logic [1:0]            rx_sb_ack;
  logic                  reg_write = 1'b0;
  logic [7:0]            reg_addr = 8'd0;
  logic [31:0]           reg_wdata = 32'd0;
  logic [31:0]           reg_rdata;
  logic [BITS-1:0][15:0] rx_data;
  logic                  rx_valid;
  logic                  ready;
  logic                  failed;

  // Testbench overrides
  logic                  code_override = 1'b0;
  logic [BITS-1:0][6:0]  forced_deskew = '0;
  logic [BITS-1:0][5:0]  forced_vref_even = '0;
  logic [BITS-1:0][5:0]  forced_vref_odd = '0;
  logic                  sideband_override = 1'b0;
  logic [1:0]            forced_request = PATTERN_HOLD;
  logic                  clock_enable = 1'b1;

  // ===========================================================================
  // Clocks, sideband and overrides
  // ===========================================================================

  always #(LOCAL_HALF) local_clk = ~local_clk;

  logic [1:0] request_wire;
  logic [1:0] ack_wire;

  assign #(REQUEST_DELAY_0) request_wire[0] = rx_sb_request[0];
  assign #(REQUEST_DELAY_1) request_wire[1] = rx_sb_request[1];
  assign #(ACK_DELAY_0)     ack_wire[0]     = tx_sb_ack[0];
  assign #(ACK_DELAY_1)     ack_wire[1]     = tx_sb_ack[1];

  assign tx_sb_request = sideband_override ? forced_request : request_wire;
  assign rx_sb_ack     = ack_wire;

  assign model_deskew    = code_override ? forced_deskew : rx_deskew;
  assign model_vref_even = code_override ? forced_vref_even : rx_vref_even;
  assign model_vref_odd  = code_override ? forced_vref_odd : rx_vref_odd;

  // Clocks into the receive half stop and start on a low level, so a lost
  // forwarded clock leaves no runt pulse behind.
  logic gate_250 = 1'b1;
  logic gate_125 = 1'b1;

  always @(negedge model_fwd_clk250) gate_250 <= clock_enable;
  always @(negedge model_fwd_clk125) gate_125 <= clock_enable;

  assign fwd_clk250 = model_fwd_clk250 & gate_250;
  assign fwd_clk125 = model_fwd_clk125 & gate_125;

  for (genvar lane = 0; lane < BITS; lane++) begin : g_gate
    logic gate = 1'b1;
    always @(negedge model_bit_clk[lane]) gate <= clock_enable;
    assign bit_clk[lane] = model_bit_clk[lane] & gate;
  end

  // ===========================================================================
  // Design and model
  // ===========================================================================

  slice_model #(.BITS(BITS)) model (
    .tx_clk250   (tx_clk250),
    .tx_clk125   (tx_clk125),
    .tx_d        (tx_d),
    .tx_pre      (tx_pre),
    .tx_post     (tx_post),
    .fwd_clk250  (model_fwd_clk250),
    .fwd_clk125  (model_fwd_clk125),
    .bit_clk     (model_bit_clk),
    .bit_q       (bit_q),
    .deskew_code (model_deskew),
    .vref_even   (model_vref_even),
    .vref_odd    (model_vref_odd)
  );

  mamori_tx #(.BITS(BITS)) tx (
    .clk250     (tx_clk250),
    .clk125     (tx_clk125),
    .rst_n      (tx_rst_n),
    .sb_request (tx_sb_request),
    .sb_ack     (tx_sb_ack),
    .tx_data    (tx_data),
    .cfg_write  (cfg_write),
    .cfg_addr   (cfg_addr),
    .cfg_wdata  (cfg_wdata),
    .cfg_rdata  (cfg_rdata),
    .d          (tx_d),
    .pre        (tx_pre),
    .post       (tx_post)
  );

  mamori_rx #(.BITS(BITS)) rx (
    .local_clk   (local_clk),
    .local_rst_n (local_rst_n),
    .fwd_clk250  (fwd_clk250),
    .fwd_clk125  (fwd_clk125),
    .bit_clk     (bit_clk),
    .bit_q       (bit_q),
    .deskew_code (rx_deskew),
    .vref_even   (rx_vref_even),
    .vref_odd    (rx_vref_odd),
    .sb_request  (rx_sb_request),
    .sb_ack      (rx_sb_ack),
    .reg_write   (reg_write),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .rx_data     (rx_data),
    .rx_valid    (rx_valid),
    .ready       (ready),
    .failed      (failed)
  );

  // ===========================================================================
  // Slicer monitors
  // ===========================================================================

  logic monitor_clear = 1'b0;
  logic monitor_seed = 1'b0;
  logic monitor_count = 1'b0;
  int   monitor_errors_even [BITS];
  int   monitor_errors_odd  [BITS];
  int   monitor_ones_even   [BITS];
  int   monitor_ones_odd    [BITS];
  int   monitor_words       [BITS];

  for (genvar lane = 0; lane < BITS; lane++) begin : g_monitor
    slicer_monitor monitor (
      .bit_clk     (bit_clk[lane]),
      .bit_q       (bit_q[lane]),
      .clear       (monitor_clear),
      .seed        (monitor_seed),
      .count       (monitor_count),
      .errors_even (monitor_errors_even[lane]),
      .errors_odd  (monitor_errors_odd[lane]),
      .ones_even   (monitor_ones_even[lane]),
      .ones_odd    (monitor_ones_odd[lane]),
      .words       (monitor_words[lane])
    );
  end

  // ===========================================================================
  // Run settings and bookkeeping
  // ===========================================================================

  string case_name;
  string results_path;
  string expect_path;
  int    bit_under_test = 7;
  real   tx_reset_ns = 200.0;
  real   rx_reset_ns = 200.0;
  int    scan_settle_words = 4;
  int    scan_count_words = 16;
  int    prbs_words = 100;
  int    mission_target = 64;
  real   ready_limit_us = 100.0;
  real   wait_limit_us = 130.0;
  real   clock_gap_ns = 3000.0;
  int    lost_at_code = 40;
  int    tap_pre = -1;
  int    tap_post = -1;
  bit    configured = 1'b0;

  // What the case does
  bit    expect_ready = 1'b1;
  bit    scan = 1'b0;
  bit    late_transmitter = 1'b0;
  bit    lose_clock = 1'b0;
  bit    inject_even = 1'b0;
  bit    hold_write = 1'b0;
  bit    no_clock = 1'b0;
  bit    no_window = 1'b0;

  int    checks = 0;
  int    failures = 0;
  string figure_names[$];
  real   figure_values[$];

  // Expectations from the parameter file and the case knobs
  real   tap_mv [TAPS];
  real   delay_even_ps [CODES];
  real   mid_mv [BITS];
  real   offset_even_mv [BITS];
  real   offset_odd_mv [BITS];
  int    ideal_even [BITS];
  int    ideal_odd [BITS];
  real   resolution_mv;

  // Outcome
  realtime rx_start_ps;
  realtime tx_start_ps;
  realtime ready_ps = -1.0;
  realtime restored_ps = -1.0;
  bit      reached_ready = 1'b0;
  int      ready_rises = 0;
  int      failed_rises = 0;
  int      trained_deskew [BITS];
  int      trained_even [BITS];
  int      trained_odd [BITS];
  int      final_status = 0;
  int      final_restarts = 0;

  function automatic void report_failure(string what, string values);
    failures++;
    if (failures <= PRINT_LIMIT)
      $display("FAIL %s: %s: %s", case_name, what, values);
  endfunction

  function automatic void figure(string name, real value);
    figure_names.push_back(name);
    figure_values.push_back(value);
    $display("figure %s %s = %g", case_name, name, value);
  endfunction

  task automatic wait_words(int count);
    repeat (count) @(posedge local_clk);
  endtask

  function automatic real absolute(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real since_us(realtime from_ps);
    return ($realtime - from_ps) / 1.0e6;
  endfunction

  // ===========================================================================
  // Plusargs and the expectation file
  // ===========================================================================

  function automatic void configure();
    int  value;
    real number;
    if (!$value$plusargs("case_name=%s", case_name))
      $fatal(1, "slice_tb: +case_name=NAME is required");
    if (!$value$plusargs("results=%s", results_path))
      $fatal(1, "slice_tb: +results=FILE is required");
    if (!$value$plusargs("expect=%s", expect_path))
      $fatal(1, "slice_tb: +expect=FILE is required");
    if ($value$plusargs("bit_under_test=%d", value))    bit_under_test = value;
    if ($value$plusargs("tx_reset_ns=%f", number))      tx_reset_ns = number;
    if ($value$plusargs("rx_reset_ns=%f", number))      rx_reset_ns = number;
    if ($value$plusargs("scan_settle_words=%d", value)) scan_settle_words = value;
    if ($value$plusargs("scan_count_words=%d", value))  scan_count_words = value;
    if ($value$plusargs("prbs_words=%d", value))        prbs_words = value;
    if ($value$plusargs("mission_words=%d", value))     mission_target = value;
    if ($value$plusargs("wait_limit_us=%f", number))    wait_limit_us = number;
    if ($value$plusargs("clock_gap_ns=%f", number))     clock_gap_ns = number;
    if ($value$plusargs("lost_at_code=%d", value))      lost_at_code = value;
    if ($value$plusargs("tap_pre=%d", value))           tap_pre = value;
    if ($value$plusargs("tap_post=%d", value))          tap_post = value;
    if (bit_under_test < 0 || bit_under_test >= BITS)
      $fatal(1, "slice_tb: bit_under_test %0d is not a bit", bit_under_test);

    case (case_name)
      "nominal", "framing_reset_apart", "offsets_40mv", "opposite_offsets_mid_levels",
      "opposite_die_corners", "ppm_100": ;
      "skew_across_ui":       scan = 1'b1;
      "window_edge":          {scan, inject_even} = 2'b11;
      "tx_late_5us",
      "tx_late_50us":         late_transmitter = 1'b1;
      "clock_lost_mid_sweep": lose_clock = 1'b1;
      "deskew_write_in_hold": hold_write = 1'b1;
      "no_forwarded_clock":   {expect_ready, no_clock} = 2'b01;
      "no_vref_window":       {expect_ready, no_window} = 2'b01;
      default: $fatal(1, "slice_tb: unknown case '%s'", case_name);
    endcase
    if ((tap_pre < 0) != (tap_post < 0) || tap_pre > 4 || tap_post > 9)
      $fatal(1, "slice_tb: give +tap_pre=0..4 and +tap_post=0..9 together");
    configured = 1'b1;
  endfunction

  function automatic void read_expect();
    int    handle;
    int    line_number;
    string line;
    string keyword;
    int    index;
    real   first, second, third;
    int    code_even, code_odd;
    int    fields;
    int    taps_seen, delays_seen, bits_seen;
    bit    ended, resolution_seen;

    handle = $fopen(expect_path, "r");
    if (handle == 0)
      $fatal(1, "slice_tb: cannot open %s", expect_path);
    line_number = 0;
    {taps_seen, delays_seen, bits_seen} = '0;
    {ended, resolution_seen} = 2'b00;

    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0)
        break;
      line_number++;
      keyword = "";
      if ($sscanf(line, "%s", keyword) != 1 || keyword.len() == 0 || keyword[0] == "#")
        continue;
      if (ended)
        $fatal(1, "%s:%0d: text after 'end'", expect_path, line_number);
      index = -1;
      case (keyword)
        "resolution_mv": begin
          fields = $sscanf(line, "%s %f", keyword, first);
          if (fields != 2) $fatal(1, "%s:%0d: 'resolution_mv R' expected", expect_path, line_number);
          resolution_mv = first;
          resolution_seen = 1'b1;
        end
        "tap": begin
          fields = $sscanf(line, "%s %d %f", keyword, index, first);
          if (fields != 3 || index != taps_seen)
            $fatal(1, "%s:%0d: 'tap %0d MV' expected", expect_path, line_number, taps_seen);
          tap_mv[index] = first;
          taps_seen++;
        end
        "delay": begin
          fields = $sscanf(line, "%s %d %f %f", keyword, index, first, second);
          if (fields != 4 || index != delays_seen)
            $fatal(1, "%s:%0d: 'delay %0d E O' expected", expect_path, line_number, delays_seen);
          delay_even_ps[index] = first;
          delays_seen++;
        end
        "bit": begin
          fields = $sscanf(line, "%s %d %f %f %f %d %d", keyword, index, first, second, third,
                           code_even, code_odd);
          if (fields != 7 || index != bits_seen)
            $fatal(1, "%s:%0d: 'bit %0d MID EVEN ODD IDEAL_EVEN IDEAL_ODD' expected",
                   expect_path, line_number, bits_seen);
          mid_mv[index] = first;
          offset_even_mv[index] = second;
          offset_odd_mv[index] = third;
          ideal_even[index] = code_even;
          ideal_odd[index] = code_odd;
          bits_seen++;
        end
        "end": ended = 1'b1;
        default: $fatal(1, "%s:%0d: unknown keyword '%s'", expect_path, line_number, keyword);
      endcase
    end
    $fclose(handle);

    if (!ended || !resolution_seen || taps_seen != TAPS || delays_seen != CODES || bits_seen != BITS)
      $fatal(1, "%s: incomplete (%0d taps, %0d delays, %0d bits, end %0d)", expect_path,
             taps_seen, delays_seen, bits_seen, ended);
  endfunction

  // ===========================================================================
  // Register port
  // ===========================================================================

  // One agent drives the port; callers queue on the semaphore.
  semaphore    port = new(1);
  bit          access_pending = 1'b0;
  bit          access_write;
  logic [7:0]  access_address;
  logic [31:0] access_data;
  logic [31:0] access_response;

  initial forever begin
    wait (access_pending);
    @(negedge local_clk);
    reg_addr = access_address;
    if (access_write) begin
      reg_write = 1'b1;
      reg_wdata = access_data;
    end
    // sampled one cycle after the address, which suits a combinational read
    // and a registered one alike
    @(negedge local_clk);
    reg_write = 1'b0;
    access_response = reg_rdata;
    access_pending = 1'b0;
  end

  task automatic register_access(bit write, logic [7:0] address, logic [31:0] data,
                                 output logic [31:0] response);
    port.get(1);
    access_write = write;
    access_address = address;
    access_data = data;
    access_pending = 1'b1;
    wait (!access_pending);
    response = access_response;
    port.put(1);
  endtask

  function automatic logic [7:0] lane_address(logic [3:0] page, int lane);
    return {page, 4'(lane)};
  endfunction

  typedef struct {
    int step;
    int cause;
    int timeout_step;
    bit ready;
    bit failed;
    int restarts;
  } status_t;

  function automatic status_t decode_status(logic [31:0] word);
    status_t status;
    status.step         = int'(word[3:0]);
    status.cause        = int'(word[7:4]);
    status.timeout_step = int'(word[11:8]);
    status.ready        = word[12];
    status.failed       = word[13];
    status.restarts     = int'(word[31:16]);
    return status;
  endfunction

  task automatic read_status(output status_t status);
    logic [31:0] word;
    register_access(1'b0, REG_STATUS, 32'd0, word);
    status = decode_status(word);
    final_status = int'(word);
    final_restarts = status.restarts;
  endtask

  task automatic set_mode(int mode);
    logic [31:0] unused;
    register_access(1'b1, REG_MODE, 32'(mode), unused);
  endtask

  // ===========================================================================
  // Watchers
  // ===========================================================================

  always @(posedge ready) begin
    ready_rises++;
    if (!reached_ready) begin
      reached_ready = 1'b1;
      ready_ps = $realtime;
      for (int lane = 0; lane < BITS; lane++) begin
        trained_deskew[lane] = int'(model_deskew[lane]);
        trained_even[lane]   = int'(model_vref_even[lane]);
        trained_odd[lane]    = int'(model_vref_odd[lane]);
      end
    end
  end

  always @(posedge failed) failed_rises++;

  // Largest move of each deskew code into the model within one local word
  int         deskew_largest_step [BITS];
  logic [6:0] deskew_last [BITS];

  initial foreach (deskew_largest_step[lane]) deskew_largest_step[lane] = 0;

  always @(posedge local_clk) begin
    for (int lane = 0; lane < BITS; lane++) begin
      int moved;
      moved = int'(model_deskew[lane]) - int'(deskew_last[lane]);
      if (moved < 0) moved = -moved;
      if ($realtime > 0 && moved > deskew_largest_step[lane])
        deskew_largest_step[lane] = moved;
      deskew_last[lane] = model_deskew[lane];
    end
  end

  int framing_requests = 0;
  always @(rx_sb_request)
    if (rx_sb_request == PATTERN_FRAMING) framing_requests++;

  // Status poll: causes, time-out steps and restarts seen while training
  bit poll_enable = 1'b0;
  int causes_seen = 0;
  int timeout_steps_seen = 0;

  initial forever begin
    status_t status;
    wait (poll_enable);
    read_status(status);
    causes_seen |= 1 << status.cause;
    if (status.step == STEP_RESTART || status.step == STEP_FAILED)
      timeout_steps_seen |= 1 << status.timeout_step;
    wait_words(20);
  end

  // Taps of the transmit half, written into preset 0 once its reset is over
  initial begin
    logic [7:0] preset;
    wait (configured && tx_rst_n);
    if (tap_pre >= 0) begin
      preset = {3'(tap_pre), 5'(tap_post)};
      repeat (4) @(negedge tx_clk125);
      cfg_addr = 3'd0;
      cfg_wdata = preset;
      cfg_write = 1'b1;
      @(negedge tx_clk125);
      cfg_write = 1'b0;
      @(negedge tx_clk125);
      `CHECK(cfg_rdata == preset, "tap preset reads back", $sformatf("%h, %h written", cfg_rdata,
             preset))
      figure("tap_pre", tap_pre);
      figure("tap_post", tap_post);
    end
  end

  // Forwarded clock lost in the middle of the deskew sweep
  initial begin
    wait (lose_clock && local_rst_n && rx_sb_request == PATTERN_PRBS
          && int'(rx_deskew[0]) >= lost_at_code);
    figure("lost_at_us", since_us(rx_start_ps));
    clock_enable = 1'b0;
    #(clock_gap_ns * 1000.0);
    clock_enable = 1'b1;
    restored_ps = $realtime;
  end

  // ===========================================================================
  // Training trace
  // ===========================================================================

  // +trace=FILE records the bring-up of the bit under test from the receive
  // logic's own strobes, codes and counts. It changes nothing in the run.
  string trace_path;
  int    trace_handle = 0;
  int    trace_state = -1;
  int    trace_wait = -1;
  int    trace_step;
  int    trace_index;

  initial begin
    if ($value$plusargs("trace=%s", trace_path)) begin
      wait (configured);
      trace_handle = $fopen(trace_path, "w");
      if (trace_handle == 0)
        $fatal(1, "slice_tb: cannot write %s", trace_path);
      $fwrite(trace_handle, "format mamori-slice-trace 1\n");
      $fwrite(trace_handle, "case %s\n", case_name);
      $fwrite(trace_handle, "bit %0d\n", bit_under_test);
      wait (local_rst_n);
      $fwrite(trace_handle, "start %0.0f\n", $realtime);
    end
  end

  // The codes of a slot are written two words after its apply strobe, once
  // the deskew code has made its step towards the new target.
  always @(negedge local_clk) begin
    if (trace_handle != 0 && local_rst_n) begin
      logic [27:0] counts;

      if (int'(rx.state_code) != trace_state) begin
        trace_state = int'(rx.state_code);
        $fwrite(trace_handle, "step %0.0f %0d %0d %0d %0d\n", $realtime, trace_state,
                rx_deskew[bit_under_test], rx_vref_even[bit_under_test],
                rx_vref_odd[bit_under_test]);
      end

      if (trace_wait > 0) trace_wait--;
      if (trace_wait == 0) begin
        $fwrite(trace_handle, "apply %0.0f %0d %0d %0d %0d %0d\n", $realtime, trace_step,
                trace_index, rx_deskew[bit_under_test], rx_vref_even[bit_under_test],
                rx_vref_odd[bit_under_test]);
        trace_wait = -1;
      end
      if (rx.apply) begin
        trace_step = int'(rx.step);
        trace_index = int'(rx.apply_index);
        trace_wait = 2;
      end

      if (rx.result) begin
        counts = rx.measure_local[bit_under_test];
        $fwrite(trace_handle, "result %0.0f %0d %0d %0d %0d %0d %0d\n", $realtime, rx.step,
                rx.result_index, counts[6:0], counts[13:7], counts[20:14], counts[27:21]);
      end
    end
  end

  always @(posedge ready)
    if (trace_handle != 0) $fwrite(trace_handle, "ready %0.0f\n", $realtime);

  final
    if (trace_handle != 0) begin
      $fwrite(trace_handle, "end\n");
      $fclose(trace_handle);
    end

  // ===========================================================================
  // Mission data
  // ===========================================================================

  function automatic logic [15:0] mission_word(int lane, logic [15:0] number);
    return number ^ (16'(lane) * 16'h1357);
  endfunction

  logic [15:0] tx_word_number = 16'd0;

  always @(posedge tx_clk125) begin
    for (int lane = 0; lane < BITS; lane++)
      tx_data[lane] <= mission_word(lane, tx_word_number + 16'd1);
    tx_word_number <= tx_word_number + 16'd1;
  end

  bit          mission_enable = 1'b0;
  bit          mission_locked = 1'b0;
  logic [15:0] mission_next;
  int          mission_words = 0;
  int          mission_errors = 0;
  int          mission_slips = 0;

  // A word that does not follow the last one on bit 0 counts as a slip, and
  // the checker locks again on it.
  always @(posedge fwd_clk125) begin
    if (mission_enable && rx_valid) begin
      logic [15:0] number;
      if (!mission_locked) begin
        number = rx_data[0];
        mission_locked = 1'b1;
      end else begin
        number = mission_next;
        if (rx_data[0] != mission_word(0, number)) begin
          mission_slips++;
          number = rx_data[0];
        end
      end
      for (int lane = 0; lane < BITS; lane++) begin
        `CHECK(rx_data[lane] == mission_word(lane, number),
               $sformatf("mission word %0d bit %0d", mission_words, lane),
               $sformatf("received %h, sent %h", rx_data[lane], mission_word(lane, number)))
        if (rx_data[lane] != mission_word(lane, number)) mission_errors++;
      end
      mission_next = number + 16'd1;
      mission_words++;
    end
  end

  task automatic check_mission(int words, string label);
    int start_words, start_errors, start_slips, waited;
    mission_locked = 1'b0;
    start_words = mission_words;
    start_errors = mission_errors;
    start_slips = mission_slips;
    mission_enable = 1'b1;
    waited = 0;
    while (mission_words - start_words < words && waited < words + 400) begin
      wait_words(1);
      waited++;
    end
    mission_enable = 1'b0;
    `CHECK(mission_words - start_words >= words, {label, ": mission words received"},
           $sformatf("%0d of %0d", mission_words - start_words, words))
    `CHECK(mission_slips == start_slips, {label, ": no word slip"},
           $sformatf("%0d slips", mission_slips - start_slips))
    figure({label, "_words"}, mission_words - start_words);
    figure({label, "_errors"}, mission_errors - start_errors);
    figure({label, "_slips"}, mission_slips - start_slips);
  endtask

  // ===========================================================================
  // Monitors and the eye scan
  // ===========================================================================

  task automatic run_monitors(int settle, int words);
    @(posedge local_clk);
    monitor_clear = 1'b1;
    #1;
    monitor_clear = 1'b0;
    monitor_seed = 1'b1;
    wait_words(settle);
    monitor_seed = 1'b0;
    monitor_count = 1'b1;
    wait_words(words);
    monitor_count = 1'b0;
    wait_words(2);
  endtask

  // The scan drives the model's codes itself, at the Vref code nearest the
  // line's mid level, and steps the deskew code one code a word with the
  // monitors' counts. It never looks at the receive logic.
  bit  scan_pass [BITS][CODES];
  real centre_candidates [BITS][$];
  real centre_best [BITS];
  int  eye_codes [BITS];
  int  eye_first [BITS];
  int  eye_last [BITS];

  task automatic scan_eyes();
    for (int lane = 0; lane < BITS; lane++) begin
      forced_deskew[lane]    = rx_deskew[lane];
      forced_vref_even[lane] = 6'(ideal_even[lane]);
      forced_vref_odd[lane]  = 6'(ideal_odd[lane]);
    end
    code_override = 1'b1;
    forced_request = PATTERN_PRBS;
    sideband_override = 1'b1;
    wait (tx_sb_ack == PATTERN_PRBS);

    for (int code = -1; code <= CODES; code++) begin
      int target;
      bit moving;
      target = code < 0 || code == CODES ? int'(rx_deskew[0]) : code;
      do begin
        @(posedge local_clk);
        moving = 1'b0;
        for (int lane = 0; lane < BITS; lane++) begin
          if (int'(forced_deskew[lane]) != target) begin
            forced_deskew[lane] = int'(forced_deskew[lane]) < target ? forced_deskew[lane] + 7'd1
                                                                      : forced_deskew[lane] - 7'd1;
            moving = 1'b1;
          end
        end
      end while (moving);
      if (code >= 0 && code < CODES) begin
        run_monitors(scan_settle_words, scan_count_words);
        for (int lane = 0; lane < BITS; lane++)
          scan_pass[lane][code] = monitor_errors_even[lane] == 0 && monitor_errors_odd[lane] == 0
                                  && monitor_words[lane] >= 2 * scan_count_words - 4;
      end
    end

    for (int lane = 0; lane < BITS; lane++) begin
      forced_vref_even[lane] = rx_vref_even[lane];
      forced_vref_odd[lane]  = rx_vref_odd[lane];
    end
    @(posedge local_clk);
    code_override = 1'b0;
    sideband_override = 1'b0;

    for (int lane = 0; lane < BITS; lane++)
      find_centres(lane);
  endtask

  // Centres of the error-free runs that touch neither end of the range and
  // come within two codes of the longest one. The scan and the logic's sweep
  // read the codes at different Vref codes and word counts, so an eye edge
  // can move by a code between them; an eye that starts at code 1 or ends at
  // code 126 may therefore touch the end in the logic's sweep, and is not
  // counted when the longest run is taken.
  function automatic void find_centres(int lane);
    int starts[$];
    int ends[$];
    int longest;
    int inner;
    int start;
    start = -1;
    for (int code = 0; code <= CODES; code++) begin
      bit pass;
      pass = code < CODES && scan_pass[lane][code];
      if (pass && start < 0) start = code;
      if (!pass && start >= 0) begin
        if (start > 0 && code < CODES) begin
          starts.push_back(start);
          ends.push_back(code - 1);
        end
        start = -1;
      end
    end
    inner = 0;
    foreach (starts[run])
      if (starts[run] > 1 && ends[run] < CODES - 2) inner++;
    longest = 0;
    foreach (starts[run])
      if ((inner == 0 || (starts[run] > 1 && ends[run] < CODES - 2))
          && ends[run] - starts[run] + 1 > longest)
        longest = ends[run] - starts[run] + 1;
    eye_codes[lane] = longest;
    centre_candidates[lane].delete();
    centre_best[lane] = -1.0;
    foreach (starts[run]) begin
      int length;
      length = ends[run] - starts[run] + 1;
      if (length >= longest - 2)
        centre_candidates[lane].push_back(0.5 * (starts[run] + ends[run]));
      if (length == longest && centre_best[lane] < 0.0
          && (inner == 0 || (starts[run] > 1 && ends[run] < CODES - 2))) begin
        centre_best[lane] = 0.5 * (starts[run] + ends[run]);
        eye_first[lane] = starts[run];
        eye_last[lane] = ends[run];
      end
    end
  endfunction

  // ===========================================================================
  // Checks after training
  // ===========================================================================

  task automatic check_trained();
    status_t     status;
    logic [31:0] word;
    real         training_us;
    real         worst_mv, worst_ratio, worst_centre;

    read_status(status);
    `CHECK(status.ready && status.step == STEP_READY && !failed, "status reads ready",
           $sformatf("step %0d cause %0d failed %0d", status.step, status.cause, failed))
    training_us = (ready_ps - rx_start_ps) / 1.0e6;
    figure("training_us", training_us);
    figure("restarts", status.restarts);
    register_access(1'b0, REG_TRAINING, 32'd0, word);
    `CHECK(absolute(real'(word) - training_us * 1.0e6 / WORD_PS) <= 4.0, "training time register",
           $sformatf("%0d words against %0.1f", word, training_us * 1.0e6 / WORD_PS))

    worst_mv = 0.0;
    worst_ratio = 0.0;
    worst_centre = 0.0;
    for (int lane = 0; lane < BITS; lane++) begin
      register_access(1'b0, lane_address(PAGE_CODES, lane), 32'd0, word);
      `CHECK(int'(word[6:0]) == int'(model_deskew[lane]) && word[13:8] == model_vref_even[lane]
             && word[21:16] == model_vref_odd[lane],
             $sformatf("bit %0d code registers match the codes driven", lane),
             $sformatf("read %h, driven %0d %0d %0d", word, model_deskew[lane],
                       model_vref_even[lane], model_vref_odd[lane]))
      `CHECK(trained_deskew[lane] > 0 && trained_deskew[lane] < CODES - 1,
             $sformatf("bit %0d deskew code inside the range", lane),
             $sformatf("%0d", trained_deskew[lane]))

      // residual threshold error of both slicers
      // The model's decisions are noiseless, so a sweep sees all ones or all
      // zeros at every code and can only tell the two taps around the
      // crossing. The trained threshold must lie within one Vref step of the
      // line.
      for (int slicer = 0; slicer < 2; slicer++) begin
        int    code;
        real   residual, limit, below, above;
        string name;
        name = slicer == 1 ? string'("odd") : string'("even");
        code = slicer == 1 ? trained_odd[lane] : trained_even[lane];
        residual = tap_mv[code] - mid_mv[lane]
                   + (slicer == 1 ? offset_odd_mv[lane] : offset_even_mv[lane]);
        below = code > 0 ? tap_mv[code] - tap_mv[code - 1] : 0.0;
        above = code < TAPS - 1 ? tap_mv[code + 1] - tap_mv[code] : 0.0;
        limit = (below > above ? below : above) + resolution_mv;
        `CHECK(absolute(residual) <= limit,
               $sformatf("bit %0d %s residual threshold error", lane, name),
               $sformatf("code %0d, %0.2f mV against %0.2f mV (nearest code %0d)", code, residual,
                         limit, slicer == 1 ? ideal_odd[lane] : ideal_even[lane]))
        if (absolute(residual) > worst_mv) worst_mv = absolute(residual);
        if (absolute(residual) / limit > worst_ratio) worst_ratio = absolute(residual) / limit;
      end

      // deskew code against the model's own eye
      if (scan) begin
        real distance, nearest;
        distance = 1.0e9;
        nearest = -1.0;
        foreach (centre_candidates[lane][index])
          if (absolute(trained_deskew[lane] - centre_candidates[lane][index]) < distance) begin
            distance = absolute(trained_deskew[lane] - centre_candidates[lane][index]);
            nearest = centre_candidates[lane][index];
          end
        `CHECK(eye_codes[lane] >= 3, $sformatf("bit %0d scan found an eye", lane),
               $sformatf("longest error-free run %0d codes", eye_codes[lane]))
        `CHECK(distance <= 1.0, $sformatf("bit %0d deskew code at the eye centre", lane),
               $sformatf("trained %0d, centre %0.1f", trained_deskew[lane], nearest))
        if (distance > worst_centre) worst_centre = distance;
      end
    end

    if (tap_pre >= 0)
      `CHECK(int'(tx_pre) == tap_pre && int'(tx_post) == tap_post, "taps in use after training",
             $sformatf("pre %0d post %0d", tx_pre, tx_post))

    figure("residual_worst_mv", worst_mv);
    figure("residual_worst_ratio", worst_ratio);
    figure("deskew", trained_deskew[bit_under_test]);
    figure("vref_even", trained_even[bit_under_test]);
    figure("vref_odd", trained_odd[bit_under_test]);
    figure("vref_even_nearest", ideal_even[bit_under_test]);
    figure("vref_odd_nearest", ideal_odd[bit_under_test]);
    if (scan) begin
      figure("centre_error_worst", worst_centre);
      figure("eye_codes", eye_codes[bit_under_test]);
      figure("eye_first", eye_first[bit_under_test]);
      figure("eye_last", eye_last[bit_under_test]);
      figure("centre", centre_best[bit_under_test]);
    end
  endtask

  // PRBS test mode at the trained codes, checked by the monitors and by the
  // receive logic's own counts
  task automatic check_prbs(int words);
    int          errors_even, errors_odd, even, odd, waited;
    logic [31:0] word;

    set_mode(MODE_TEST);
    wait_words(4);
    waited = 0;
    while (!ready && waited < 200) begin
      wait_words(1);
      waited++;
    end
    `CHECK(ready, "ready in PRBS test mode", "")
    run_monitors(6, words);
    wait_words(32);

    errors_even = 0;
    errors_odd = 0;
    for (int lane = 0; lane < BITS; lane++) begin
      int checked;
      checked = 4 * monitor_words[lane];
      `CHECK(checked >= 8 * words - 16, $sformatf("bit %0d PRBS bits checked", lane),
             $sformatf("%0d bits a slicer in %0d words", checked, words))
      `CHECK(monitor_errors_even[lane] == 0 && monitor_errors_odd[lane] == 0,
             $sformatf("bit %0d PRBS errors", lane),
             $sformatf("even %0d odd %0d in %0d bits each", monitor_errors_even[lane],
                       monitor_errors_odd[lane], checked))
      `CHECK(monitor_ones_even[lane] > 0.4 * checked && monitor_ones_even[lane] < 0.6 * checked
             && monitor_ones_odd[lane] > 0.4 * checked && monitor_ones_odd[lane] < 0.6 * checked,
             $sformatf("bit %0d ones near half", lane),
             $sformatf("even %0d odd %0d of %0d", monitor_ones_even[lane], monitor_ones_odd[lane],
                       checked))
      register_access(1'b0, lane_address(PAGE_TEST, lane), 32'd0, word);
      even = int'(word[15:0]);
      odd = int'(word[31:16]);
      `CHECK(even == 0 && odd == 0, $sformatf("bit %0d test error registers", lane),
             $sformatf("even %0d odd %0d", even, odd))
      errors_even += monitor_errors_even[lane];
      errors_odd += monitor_errors_odd[lane];
    end
    register_access(1'b0, REG_TESTED, 32'd0, word);
    `CHECK(word > 0, "the receive logic counted test words", $sformatf("%0d", word))

    figure("prbs_bits", 8 * monitor_words[bit_under_test]);
    figure("prbs_errors_even", errors_even);
    figure("prbs_errors_odd", errors_odd);
    figure("prbs_ones_even", monitor_ones_even[bit_under_test]);
    figure("prbs_ones_odd", monitor_ones_odd[bit_under_test]);
  endtask

  // An even-only error is made by moving one even Vref code to the top of
  // the ladder in calibration hold, where that slicer returns only zeros.
  task automatic inject_even_error();
    logic [31:0] word, unused;
    int          victim, even, odd;

    victim = bit_under_test;
    set_mode(MODE_HOLD);
    wait_words(4);
    register_access(1'b0, lane_address(PAGE_CODES, victim), 32'd0, word);
    word[13:8] = 6'(TAPS - 1);
    register_access(1'b1, lane_address(PAGE_CODES, victim), word, unused);
    set_mode(MODE_TEST);
    wait_words(200);
    `CHECK(ready, "ready in PRBS test mode with one even slicer off", "")
    run_monitors(6, 64);

    for (int lane = 0; lane < BITS; lane++) begin
      register_access(1'b0, lane_address(PAGE_TEST, lane), 32'd0, word);
      even = int'(word[15:0]);
      odd = int'(word[31:16]);
      if (lane == victim) begin
        `CHECK(even > 0 && odd == 0, "errors charged to the even slicer alone",
               $sformatf("bit %0d even %0d odd %0d", lane, even, odd))
        `CHECK(monitor_errors_even[lane] > 0 && monitor_errors_odd[lane] == 0,
               "monitor sees errors on the even slicer alone",
               $sformatf("even %0d odd %0d", monitor_errors_even[lane], monitor_errors_odd[lane]))
        figure("injected_errors_even", even);
        figure("injected_errors_odd", odd);
      end else begin
        `CHECK(even == 0 && odd == 0, $sformatf("bit %0d untouched by the injection", lane),
               $sformatf("even %0d odd %0d", even, odd))
      end
    end
  endtask

  // Codes moved by about one UI shift the bit by a whole bit, which only a
  // new word alignment takes up; the third move stays inside the eye.
  task automatic move_in_hold();
    int          lanes [3];
    int          targets [3];
    logic [5:0]  alignment [3];
    int          total_moves, framing_before, waited;
    logic [31:0] word, unused;
    bit          arrived;

    lanes = '{2, 9, 13};
    total_moves = 0;
    for (int index = 0; index < 3; index++) begin
      int  from;
      real goal, error;
      from = trained_deskew[lanes[index]];
      targets[index] = from + (from < 64 ? 5 : -5);
      if (index < 2) begin
        goal = delay_even_ps[from] + ((index == 0) == (from < 64) ? UI_PS : -UI_PS);

        // A bit trained near one end has no code a whole UI beyond it on
        // that side, so its move goes the other way.
        if (goal < delay_even_ps[1] || goal > delay_even_ps[CODES - 2])
          goal = 2.0 * delay_even_ps[from] - goal;
        error = 1.0e9;
        for (int code = 1; code < CODES - 1; code++)
          if (absolute(delay_even_ps[code] - goal) < error) begin
            error = absolute(delay_even_ps[code] - goal);
            targets[index] = code;
          end
      end
      total_moves += targets[index] > from ? targets[index] - from : from - targets[index];
    end

    set_mode(MODE_HOLD);
    wait_words(4);
    framing_before = framing_requests;
    for (int index = 0; index < 3; index++) begin
      register_access(1'b0, lane_address(PAGE_ALIGN, lanes[index]), 32'd0, word);
      alignment[index] = word[5:0];
      register_access(1'b0, lane_address(PAGE_CODES, lanes[index]), 32'd0, word);
      word[6:0] = 7'(targets[index]);
      register_access(1'b1, lane_address(PAGE_CODES, lanes[index]), word, unused);
    end

    waited = 0;
    do begin
      wait_words(1);
      waited++;
      arrived = 1'b1;
      for (int index = 0; index < 3; index++)
        if (int'(model_deskew[lanes[index]]) != targets[index]) arrived = 1'b0;
    end while (!arrived && waited < 400);
    `CHECK(arrived, "codes written in hold reach their targets",
           $sformatf("after %0d words", waited))
    for (int index = 0; index < 3; index++) begin
      register_access(1'b0, lane_address(PAGE_CODES, lanes[index]), 32'd0, word);
      `CHECK(int'(word[6:0]) == targets[index],
             $sformatf("bit %0d deskew code reads back", lanes[index]),
             $sformatf("read %0d, written %0d", word[6:0], targets[index]))
    end
    figure("moved_codes", total_moves);
    figure("move_words", waited);

    set_mode(MODE_MISSION);
    waited = 0;
    wait_words(8);
    while (!ready && waited < 4000) begin
      wait_words(1);
      waited++;
    end
    `CHECK(ready, "ready again after calibration hold", "")
    `CHECK(framing_requests > framing_before, "word alignment runs again after the write",
           $sformatf("%0d framing requests", framing_requests - framing_before))
    for (int index = 0; index < 3; index++) begin
      register_access(1'b0, lane_address(PAGE_ALIGN, lanes[index]), 32'd0, word);
      `CHECK((word[5:0] != alignment[index]) == (index < 2),
             $sformatf("bit %0d alignment %s", lanes[index],
                       index < 2 ? string'("moves with a one-UI code change")
                                 : string'("stays after a small code change")),
             $sformatf("alignment %0d before, %0d after", alignment[index], word[5:0]))
    end
    figure("realign_words", waited + 8);
  endtask

  // ===========================================================================
  // Results
  // ===========================================================================

  task automatic write_results();
    int      handle;
    int      assertions;
    status_t status;

    read_status(status);
    assertions = model.assertion_failures;
    `CHECK(assertions == 0, "model assertions", $sformatf("%0d failed", assertions))
    if (assertions > 1) failures += assertions - 1;

    handle = $fopen(results_path, "w");
    if (handle == 0)
      $fatal(1, "slice_tb: cannot write %s", results_path);
    $fwrite(handle, "case %s\n", case_name);
    $fwrite(handle, "ready %0d\n", reached_ready);
    $fwrite(handle, "failed %0d\n", failed_rises > 0);
    $fwrite(handle, "training_us %0.4f\n", reached_ready ? (ready_ps - rx_start_ps) / 1.0e6 : -1.0);
    $fwrite(handle, "restarts %0d\n", final_restarts);
    $fwrite(handle, "status %0d\n", final_status);
    for (int lane = 0; lane < BITS; lane++)
      $fwrite(handle, "bit %0d deskew %0d vref_even %0d vref_odd %0d\n", lane,
              reached_ready ? trained_deskew[lane] : int'(model_deskew[lane]),
              reached_ready ? trained_even[lane] : int'(model_vref_even[lane]),
              reached_ready ? trained_odd[lane] : int'(model_vref_odd[lane]));
    foreach (figure_names[index])
      $fwrite(handle, "figure %s %0.6g\n", figure_names[index], figure_values[index]);
    $fwrite(handle, "checks %0d\n", checks);
    $fwrite(handle, "failures %0d\n", failures);
    $fwrite(handle, "end\n");
    $fclose(handle);
    $display("slice_tb: %s: %0d checks, %0d failures", case_name, checks, failures);
  endtask

  // ===========================================================================
  // Run
  // ===========================================================================

  initial begin
    status_t status;
    realtime limit_ps;

    configure();
    read_expect();

    // resets, with the eye scan in between where the case has one
    tx_start_ps = tx_reset_ns * 1000.0;
    fork
      begin
        #(tx_start_ps);
        tx_rst_n = 1'b1;
      end
    join_none
    if (scan) begin
      wait (tx_rst_n);
      wait_words(8);
      scan_eyes();
      #(rx_reset_ns * 1000.0);
    end else begin
      #(rx_reset_ns * 1000.0);
    end
    local_rst_n = 1'b1;
    rx_start_ps = $realtime;

    // bring-up
    limit_ps = late_transmitter ? tx_start_ps + wait_limit_us * 1.0e6
                                : rx_start_ps + wait_limit_us * 1.0e6;
    poll_enable = 1'b1;
    while ($realtime < limit_ps && !(expect_ready && reached_ready) && !(failed && !no_clock))
      wait_words(1);
    poll_enable = 1'b0;
    read_status(status);
    begin
      logic [31:0] word;
      register_access(1'b0, REG_CAUSES, 32'd0, word);
      `CHECK(((causes_seen & ~1) & ~int'(word)) == 0, "cause register holds every cause seen",
             $sformatf("register %b, seen %b", word, causes_seen))
      causes_seen |= int'(word);
    end

    if (expect_ready) begin
      `CHECK(reached_ready, "ready reached",
             $sformatf("not within %0.1f us, step %0d cause %0d", wait_limit_us, status.step,
                       status.cause))
      if (reached_ready) begin
        real limit_from_ps;
        limit_from_ps = late_transmitter ? tx_start_ps : lose_clock ? restored_ps : rx_start_ps;
        `CHECK((ready_ps - limit_from_ps) / 1.0e6 <= ready_limit_us, "training time",
               $sformatf("%0.2f us", (ready_ps - limit_from_ps) / 1.0e6))
        `CHECK(tx_reset_ns > rx_reset_ns || lose_clock || status.restarts == 0, "no restart",
               $sformatf("%0d restarts", status.restarts))
        if (late_transmitter) begin
          figure("ready_after_tx_us", (ready_ps - tx_start_ps) / 1.0e6);
          `CHECK(status.restarts == 0 || (causes_seen & (1 << CAUSE_NO_ACKNOWLEDGE)) != 0,
                 "restart cause recorded as no acknowledge", $sformatf("causes %b", causes_seen))
        end
        if (lose_clock) begin
          figure("ready_after_restore_us", (ready_ps - restored_ps) / 1.0e6);
          `CHECK(restored_ps > 0.0 && restored_ps < ready_ps, "clock lost before ready", "")
          `CHECK((causes_seen & (1 << CAUSE_CLOCK_LOST)) != 0, "cause recorded as clock lost",
                 $sformatf("causes %b", causes_seen))
          `CHECK((timeout_steps_seen & (1 << STEP_DESKEW)) != 0,
                 "step recorded as the deskew sweep", $sformatf("steps %b", timeout_steps_seen))
          `CHECK(status.restarts >= 1, "restart counted", $sformatf("%0d", status.restarts))
        end

        check_trained();
        if (prbs_words > 0)
          check_prbs(prbs_words);
        if (prbs_words > 0 || hold_write) begin
          set_mode(MODE_MISSION);
          wait_words(200);
        end
        if (hold_write)
          check_mission(mission_target, "mission_before");
        if (hold_write)
          move_in_hold();
        if (mission_target > 0)
          check_mission(mission_target, "mission");
        if (inject_even)
          inject_even_error();
      end
    end

    if (no_clock) begin
      `CHECK(ready_rises == 0 && failed_rises == 0, "neither ready nor failed without a clock",
             $sformatf("ready %0d failed %0d", ready_rises, failed_rises))
      `CHECK((causes_seen & ~((1 << CAUSE_NO_CLOCK) | (1 << CAUSE_NONE))) == 0
             && status.cause == CAUSE_NO_CLOCK, "cause recorded as no forwarded clock",
             $sformatf("cause %0d, causes seen %b", status.cause, causes_seen))
      `CHECK(status.restarts >= 3, "sequencer keeps restarting", $sformatf("%0d", status.restarts))
      figure("restarts", status.restarts);
      figure("cause", status.cause);
    end

    if (no_window) begin
      bit flagged;
      `CHECK(!reached_ready, "never ready without a Vref window", "")
      `CHECK(failed && status.failed && status.step == STEP_FAILED, "failed state reached",
             $sformatf("step %0d", status.step))
      `CHECK(status.cause == CAUSE_NO_VREF_WINDOW, "cause is no Vref window",
             $sformatf("cause %0d", status.cause))
      `CHECK(status.restarts == 0, "failure before any time-out",
             $sformatf("%0d restarts", status.restarts))
      flagged = failed && status.step == STEP_FAILED && status.cause == CAUSE_NO_VREF_WINDOW
                && status.restarts == 0;
      figure("failed_after_us", since_us(rx_start_ps));
      wait_words(500);
      read_status(status);
      `CHECK(failed && status.step == STEP_FAILED, "failure is final",
             $sformatf("step %0d", status.step))
      figure("flagged", flagged && failed);
      figure("restarts", status.restarts);
    end

    for (int lane = 0; lane < BITS; lane++)
      `CHECK(deskew_largest_step[lane] <= 1, $sformatf("bit %0d deskew moves one step a word", lane),
             $sformatf("largest move %0d codes", deskew_largest_step[lane]))
    write_results();
    $finish;
  end

endmodule
