// -----------------------------------------------------------------------------
// rx_sequencer.sv    Bring-up sequencer and watchdogs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rx_sequencer (
  input  logic        clk,
  input  logic        rst_n,

  // Forwarded domain levels, unsynchronised
  input  logic        heartbeat,
  input  logic        fifo_running,
  output logic        release_pointers,
  output logic        data_valid,

  // Sideband
  output logic [1:0]  sb_request,
  input  logic [1:0]  sb_ack,

  // Forwarded domain commands and results
  output logic        command_send,
  output logic [1:0]  command,
  input  logic        command_busy,
  input  logic        measure_received,
  input  logic        align_received,

  // Lane trainers
  output logic [3:0]  step,
  output logic        begin_step,
  output logic        apply,
  output logic [6:0]  apply_index,
  output logic        result,
  output logic [6:0]  result_index,
  output logic        finish,
  input  logic        ramping,
  input  logic        deskew_ok,
  input  logic        vref_ok,

  // Registers
  input  logic [1:0]  mode,
  input  logic        restart_request,
  input  logic        deskew_written,
  output logic [3:0]  state_code,
  output logic [3:0]  cause,
  output logic [7:0]  causes_seen,
  output logic [3:0]  timeout_step,
  output logic [15:0] restart_count,
  output logic [23:0] training_words,
  output logic [31:0] test_words,
  output logic        ready,
  output logic        failed
);

  import mamori_pkg::*;

  // ---------------------------------------------------------------------------
  // Word budgets and watchdogs, in local words of 8 ns
  // ---------------------------------------------------------------------------

  localparam int VALID_WORDS       = 25;     // clock receiver valid time, 200 ns
  localparam int RESTART_WORDS     = 125;    // hold before a restart, 1 us
  localparam int TRIM_SETTLE_WORDS = 4;      // extra settling after a search jump
  localparam int SLOT_WORDS        = 14;     // 6 settling and 8 counted words
  localparam int DATA_SETTLE_WORDS = 8;
  localparam int GAP_WORDS         = 12;     // heartbeat edges come every 4 words

  localparam logic [12:0] LIMIT_CLOCK       = 13'd256;
  localparam logic [12:0] LIMIT_ACKNOWLEDGE = 13'd128;
  localparam logic [12:0] LIMIT_TRIM        = 13'd512;
  localparam logic [12:0] LIMIT_DESKEW      = 13'd4096;
  localparam logic [12:0] LIMIT_VREF        = 13'd1024;
  localparam logic [12:0] LIMIT_CHECK       = 13'd256;
  localparam logic [12:0] LIMIT_ALIGN       = 13'd512;

  localparam logic [7:0] SWEEP_DESKEW = 8'd128;
  localparam logic [7:0] SWEEP_VREF   = 8'd32;
  localparam logic [7:0] SWEEP_CHECK  = 8'd5;

  typedef enum logic [4:0] {
    SEQ_CLOCK_WAIT,
    SEQ_CLOCK_VALID,
    SEQ_FIFO_START,
    SEQ_REQUEST,
    SEQ_TRIM_SETTLE,
    SEQ_TRIM_WAIT,
    SEQ_RAMP_START,
    SEQ_SWEEP,
    SEQ_DRAIN,
    SEQ_DECIDE,
    SEQ_JUDGE,
    SEQ_RAMP_KEPT,
    SEQ_RAMP_REALIGN,
    SEQ_ALIGN_SEND,
    SEQ_ALIGN_WAIT,
    SEQ_READY,
    SEQ_RESTART_HOLD,
    SEQ_FAILED
  } state_t;

  state_t      state;
  logic [1:0]  pattern;
  logic        acknowledged;
  logic [12:0] watchdog;
  logic [12:0] limit;
  logic [7:0]  timer;
  logic [3:0]  slot_timer;
  logic [6:0]  issue_index;
  logic [7:0]  sweep_count;
  logic [7:0]  results_seen;
  logic [1:0]  mode_last;
  logic [1:0]  ready_mode;
  logic        hold;
  logic        realign;
  logic        expired;
  logic        lost;
  logic        training;
  logic        trained;
  logic        counting;

  // ---------------------------------------------------------------------------
  // Forwarded clock monitor
  // ---------------------------------------------------------------------------

  logic       heartbeat_synced;
  logic       heartbeat_last;
  logic [4:0] gap;
  logic [1:0] edges;
  logic       clock_running;
  logic       fifo_running_synced;

  sync_level sync_heartbeat (
    .clk    (clk),
    .rst_n  (rst_n),
    .level  (heartbeat),
    .synced (heartbeat_synced)
  );

  sync_level sync_fifo_running (
    .clk    (clk),
    .rst_n  (rst_n),
    .level  (fifo_running),
    .synced (fifo_running_synced)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      heartbeat_last <= 1'b0;
      gap            <= 5'(GAP_WORDS);
      edges          <= 2'd0;
    end else begin
      heartbeat_last <= heartbeat_synced;
      if (heartbeat_synced != heartbeat_last) begin
        gap <= 5'd0;
        if (edges != 2'd3) edges <= edges + 2'd1;
      end else if (gap < 5'(GAP_WORDS)) begin
        gap <= gap + 5'd1;
      end else begin
        edges <= 2'd0;
      end
    end
  end

  assign clock_running = edges == 2'd3 && gap < 5'(GAP_WORDS);

  // ---------------------------------------------------------------------------
  // Sideband
  // ---------------------------------------------------------------------------

  sideband_requester requester (
    .clk          (clk),
    .rst_n        (rst_n),
    .pattern      (pattern),
    .request      (sb_request),
    .acknowledge  (sb_ack),
    .acknowledged (acknowledged)
  );

  // ---------------------------------------------------------------------------
  // Watchdog
  // ---------------------------------------------------------------------------

  always_comb begin
    if (state == SEQ_REQUEST) limit = LIMIT_ACKNOWLEDGE;
    else begin
      case (step)
        STEP_CLOCK:  limit = LIMIT_CLOCK;
        STEP_TRIM:   limit = LIMIT_TRIM;
        STEP_DESKEW: limit = LIMIT_DESKEW;
        STEP_VREF:   limit = LIMIT_VREF;
        STEP_CHECK:  limit = LIMIT_CHECK;
        STEP_ALIGN:  limit = LIMIT_ALIGN;
        default:     limit = 13'h1FFF;
      endcase
    end
  end

  assign hold     = mode == MODE_HOLD;
  assign training = state != SEQ_READY && state != SEQ_FAILED;
  assign counting = training && !trained && !hold;
  assign expired  = training && state != SEQ_RESTART_HOLD && watchdog >= limit;
  assign lost     = !clock_running && step >= STEP_TRIM && step <= STEP_READY
                    && state != SEQ_RESTART_HOLD && state != SEQ_FAILED;

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  assign release_pointers = state != SEQ_CLOCK_WAIT && state != SEQ_CLOCK_VALID
                            && state != SEQ_RESTART_HOLD;
  assign ready            = state == SEQ_READY;
  assign failed           = state == SEQ_FAILED;
  assign data_valid       = state == SEQ_READY && !hold && !realign && ready_mode == MODE_MISSION
                            && timer >= 8'(DATA_SETTLE_WORDS);
  assign finish           = state == SEQ_DECIDE;
  assign state_code       = state == SEQ_FAILED ? STEP_FAILED
                          : state == SEQ_RESTART_HOLD ? STEP_RESTART : step;

  // Result strobes follow the sequencer only where it expects them
  always_comb begin
    result = 1'b0;
    if (measure_received && !hold) begin
      case (state)
        SEQ_TRIM_WAIT, SEQ_SWEEP, SEQ_DRAIN: result = 1'b1;
        SEQ_READY:                           result = ready_mode == MODE_TEST;
        default:                             result = 1'b0;
      endcase
    end
  end

  assign result_index = state == SEQ_TRIM_WAIT ? issue_index : results_seen[6:0];

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= SEQ_CLOCK_WAIT;
      step           <= STEP_CLOCK;
      pattern        <= PATTERN_HOLD;
      watchdog       <= 13'd0;
      timer          <= 8'd0;
      slot_timer     <= 4'd0;
      issue_index    <= 7'd0;
      sweep_count    <= 8'd0;
      results_seen   <= 8'd0;
      mode_last      <= MODE_MISSION;
      ready_mode     <= MODE_MISSION;
      realign        <= 1'b0;
      trained        <= 1'b0;
      begin_step     <= 1'b0;
      apply          <= 1'b0;
      apply_index    <= 7'd0;
      command_send   <= 1'b0;
      command        <= COMMAND_MEASURE;
      cause          <= CAUSE_NONE;
      causes_seen    <= 8'd0;
      timeout_step   <= 4'd0;
      restart_count  <= 16'd0;
      training_words <= 24'd0;
      test_words     <= 32'd0;
    end else begin
      begin_step   <= 1'b0;
      apply        <= 1'b0;
      command_send <= 1'b0;
      mode_last    <= mode;

      if (result) results_seen <= results_seen + 8'd1;

      if (counting && training_words != 24'hFFFFFF) training_words <= training_words + 24'd1;
      if (state == SEQ_READY) trained <= 1'b1;

      if (deskew_written) realign <= 1'b1;
      if (cause != CAUSE_NONE) causes_seen[cause[2:0]] <= 1'b1;

      // Commanded restart
      if (restart_request) begin
        state          <= SEQ_CLOCK_WAIT;
        step           <= STEP_CLOCK;
        pattern        <= PATTERN_HOLD;
        watchdog       <= 13'd0;
        timer          <= 8'd0;
        cause          <= CAUSE_NONE;
        causes_seen    <= 8'd0;
        timeout_step   <= 4'd0;
        restart_count  <= 16'd0;
        training_words <= 24'd0;
        realign        <= 1'b0;
        trained        <= 1'b0;

      // Calibration hold stops the sequencer where it is
      end else if (hold) begin
        ;

      // Leaving hold
      end else if (mode_last == MODE_HOLD) begin
        if (state == SEQ_READY || (state == SEQ_REQUEST && step == STEP_READY)) begin
          if (realign) begin
            realign  <= 1'b0;
            state    <= SEQ_RAMP_REALIGN;
            step     <= STEP_ALIGN;
            watchdog <= 13'd0;
          end
        end else if (state != SEQ_FAILED) begin
          state    <= SEQ_CLOCK_WAIT;
          step     <= STEP_CLOCK;
          pattern  <= PATTERN_HOLD;
          watchdog <= 13'd0;
          timer    <= 8'd0;
          realign  <= 1'b0;
        end

      // Clock lost or a step over its budget
      end else if (lost || expired) begin
        if (lost)                      cause <= CAUSE_CLOCK_LOST;
        else if (state == SEQ_REQUEST) cause <= CAUSE_NO_ACKNOWLEDGE;
        else if (step == STEP_CLOCK)   cause <= CAUSE_NO_CLOCK;
        else                           cause <= CAUSE_TIMEOUT;
        timeout_step <= step;
        state        <= SEQ_RESTART_HOLD;
        pattern      <= PATTERN_HOLD;
        timer        <= 8'd0;
        watchdog     <= 13'd0;

      end else begin
        if (training) watchdog <= watchdog + 13'd1;

        case (state)

          // -------------------------------------------------------------------
          // Step 1, forwarded clock and FIFO pointers
          // -------------------------------------------------------------------

          SEQ_CLOCK_WAIT: begin
            timer <= 8'd0;
            if (clock_running) state <= SEQ_CLOCK_VALID;
          end

          SEQ_CLOCK_VALID: begin
            timer <= timer + 8'd1;
            if (!clock_running)                    state <= SEQ_CLOCK_WAIT;
            else if (timer == 8'(VALID_WORDS - 1)) state <= SEQ_FIFO_START;
          end

          SEQ_FIFO_START: begin
            if (fifo_running_synced) begin
              state      <= SEQ_REQUEST;
              step       <= STEP_TRIM;
              pattern    <= PATTERN_CALIBRATE;
              begin_step <= 1'b1;
              watchdog   <= 13'd0;
            end
          end

          // -------------------------------------------------------------------
          // Pattern request of every step
          // -------------------------------------------------------------------

          SEQ_REQUEST: begin
            timer <= 8'd0;
            if (acknowledged) begin
              watchdog     <= 13'd0;
              slot_timer   <= 4'd0;
              issue_index  <= 7'd0;
              results_seen <= 8'd0;
              case (step)
                STEP_TRIM: begin
                  state       <= SEQ_TRIM_SETTLE;
                  issue_index <= 7'd5;
                end
                STEP_DESKEW: begin
                  state       <= SEQ_RAMP_START;
                  sweep_count <= SWEEP_DESKEW;
                end
                STEP_VREF: begin
                  state       <= SEQ_SWEEP;
                  sweep_count <= SWEEP_VREF;
                end
                STEP_CHECK: begin
                  state       <= SEQ_SWEEP;
                  sweep_count <= SWEEP_CHECK;
                end
                STEP_ALIGN: state <= SEQ_ALIGN_SEND;
                default: begin
                  state      <= SEQ_READY;
                  test_words <= 32'd0;
                end
              endcase
            end
          end

          // -------------------------------------------------------------------
          // Step 2, pre-trim search
          // -------------------------------------------------------------------

          SEQ_TRIM_SETTLE: begin
            timer       <= timer + 8'd1;
            apply_index <= issue_index;
            if (timer == 8'd0) apply <= 1'b1;
            if (timer >= 8'(TRIM_SETTLE_WORDS) && !command_busy) begin
              command_send <= 1'b1;
              command      <= COMMAND_MEASURE;
              state        <= SEQ_TRIM_WAIT;
            end
          end

          SEQ_TRIM_WAIT: begin
            timer <= 8'd0;
            if (result) begin
              if (issue_index == 7'd0) state <= SEQ_DECIDE;
              else begin
                issue_index <= issue_index - 7'd1;
                state       <= SEQ_TRIM_SETTLE;
              end
            end
          end

          // -------------------------------------------------------------------
          // Steps 3 to 5, sweeps of one slot a code
          // -------------------------------------------------------------------

          SEQ_RAMP_START: begin
            if (!ramping) state <= SEQ_SWEEP;
          end

          SEQ_SWEEP: begin
            if (slot_timer == 4'd0) begin
              if (!command_busy) begin
                apply        <= 1'b1;
                apply_index  <= issue_index;
                command_send <= 1'b1;
                command      <= COMMAND_MEASURE;
                slot_timer   <= 4'd1;
              end
            end else if (slot_timer == 4'(SLOT_WORDS - 1)) begin
              slot_timer <= 4'd0;
              if ({1'b0, issue_index} == sweep_count - 8'd1) state <= SEQ_DRAIN;
              else issue_index <= issue_index + 7'd1;
            end else begin
              slot_timer <= slot_timer + 4'd1;
            end
          end

          SEQ_DRAIN: begin
            if (results_seen == sweep_count) state <= SEQ_DECIDE;
          end

          SEQ_DECIDE: state <= SEQ_JUDGE;

          SEQ_JUDGE: begin
            case (step)
              STEP_TRIM: begin
                state      <= SEQ_REQUEST;
                step       <= STEP_DESKEW;
                pattern    <= PATTERN_PRBS;
                begin_step <= 1'b1;
                watchdog   <= 13'd0;
              end
              STEP_DESKEW: begin
                if (deskew_ok) state <= SEQ_RAMP_KEPT;
                else begin
                  cause        <= CAUSE_NO_DESKEW_WINDOW;
                  timeout_step <= step;
                  state        <= SEQ_RESTART_HOLD;
                  pattern      <= PATTERN_HOLD;
                  timer        <= 8'd0;
                end
              end
              STEP_VREF: begin
                state      <= SEQ_REQUEST;
                step       <= STEP_CHECK;
                pattern    <= PATTERN_PRBS;
                begin_step <= 1'b1;
                watchdog   <= 13'd0;
              end
              default: begin
                if (vref_ok) begin
                  state      <= SEQ_REQUEST;
                  step       <= STEP_ALIGN;
                  pattern    <= PATTERN_FRAMING;
                  begin_step <= 1'b1;
                  watchdog   <= 13'd0;
                end else begin
                  cause        <= CAUSE_NO_VREF_WINDOW;
                  timeout_step <= step;
                  state        <= SEQ_FAILED;
                  pattern      <= PATTERN_HOLD;
                end
              end
            endcase
          end

          SEQ_RAMP_KEPT: begin
            if (!ramping) begin
              state      <= SEQ_REQUEST;
              step       <= STEP_VREF;
              pattern    <= PATTERN_CALIBRATE;
              begin_step <= 1'b1;
              watchdog   <= 13'd0;
            end
          end

          // -------------------------------------------------------------------
          // Step 6, word alignment
          // -------------------------------------------------------------------

          SEQ_RAMP_REALIGN: begin
            if (!ramping) begin
              state      <= SEQ_REQUEST;
              pattern    <= PATTERN_FRAMING;
              begin_step <= 1'b1;
              watchdog   <= 13'd0;
            end
          end

          SEQ_ALIGN_SEND: begin
            if (!command_busy) begin
              command_send <= 1'b1;
              command      <= COMMAND_ALIGN;
              state        <= SEQ_ALIGN_WAIT;
            end
          end

          SEQ_ALIGN_WAIT: begin
            if (align_received) begin
              state      <= SEQ_REQUEST;
              step       <= STEP_READY;
              ready_mode <= mode;
              pattern    <= mode == MODE_TEST ? PATTERN_PRBS : PATTERN_HOLD;
              begin_step <= 1'b1;
              watchdog   <= 13'd0;
            end
          end

          // -------------------------------------------------------------------
          // Step 7, ready
          // -------------------------------------------------------------------

          SEQ_READY: begin
            if (timer != 8'hFF) timer <= timer + 8'd1;
            if (mode != ready_mode && mode != MODE_HOLD) begin
              state      <= SEQ_REQUEST;
              ready_mode <= mode;
              pattern    <= mode == MODE_TEST ? PATTERN_PRBS : PATTERN_HOLD;
              begin_step <= 1'b1;
              watchdog   <= 13'd0;
            end else if (ready_mode == MODE_TEST) begin
              if (slot_timer == 4'd0) begin
                if (!command_busy) begin
                  command_send <= 1'b1;
                  command      <= COMMAND_MEASURE;
                  slot_timer   <= 4'd1;
                end
              end else if (slot_timer == 4'(SLOT_WORDS - 1)) slot_timer <= 4'd0;
              else slot_timer <= slot_timer + 4'd1;
              if (result) test_words <= test_words + 32'd8;
            end
          end

          // -------------------------------------------------------------------
          // Restart and failure
          // -------------------------------------------------------------------

          SEQ_RESTART_HOLD: begin
            timer <= timer + 8'd1;
            if (timer == 8'(RESTART_WORDS - 1)) begin
              state    <= SEQ_CLOCK_WAIT;
              step     <= STEP_CLOCK;
              timer    <= 8'd0;
              watchdog <= 13'd0;
              if (restart_count != 16'hFFFF) restart_count <= restart_count + 16'd1;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
