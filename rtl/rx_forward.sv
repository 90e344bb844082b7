// -----------------------------------------------------------------------------
// rx_forward.sv    Forwarded-clock half of the receive logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rx_forward #(
  parameter int BITS = 16
) (
  input  logic                  fwd_clk250,
  input  logic                  fwd_clk125,
  input  logic                  rst_n,
  input  logic                  heartbeat_rst_n,
  input  logic                  forward_rst_n,

  // Lanes
  input  logic [BITS-1:0]       bit_clk,
  input  logic [BITS-1:0][7:0]  bit_q,

  // Local domain levels, unsynchronised
  input  logic                  release_pointers,
  input  logic                  data_valid,
  output logic                  heartbeat,
  output logic                  fifo_running,

  // Commands and results
  input  logic                  command_received,
  input  logic [1:0]            command,
  output logic                  measure_send,
  output logic [BITS-1:0][27:0] measure_data,
  input  logic                  measure_busy,
  output logic                  align_send,
  output logic [BITS-1:0][5:0]  align_data,
  input  logic                  align_busy,

  // Mission data
  output logic [BITS-1:0][15:0] rx_data,
  output logic                  rx_valid
);

  import mamori_pkg::*;

  localparam int SETTLE_WORDS       = 4;
  localparam int COUNT_WORDS        = 8;
  localparam int ALIGN_SETTLE_WORDS = 8;
  localparam int ALIGN_CHECKS       = 2;

  logic            read_release;
  logic            valid_synced;
  logic [3:0]      divider;
  logic [BITS-1:0] running;
  logic [BITS-1:0] found;
  logic [BITS-1:0] marker;

  logic checker_clear;
  logic checker_seed;
  logic checker_count;
  logic aligner_load;

  // ---------------------------------------------------------------------------
  // Heartbeat and synchronised levels
  // ---------------------------------------------------------------------------

  // Bit 3 of a clk250 count changes every 32 ns, four local words, which the
  // local clock samples cleanly at any frequency offset.
  always_ff @(posedge fwd_clk250 or negedge heartbeat_rst_n) begin
    if (!heartbeat_rst_n) divider <= 4'd0;
    else                  divider <= divider + 4'd1;
  end

  assign heartbeat = divider[3];

  sync_level sync_release_forward (
    .clk    (fwd_clk125),
    .rst_n  (forward_rst_n),
    .level  (release_pointers),
    .synced (read_release)
  );

  sync_level sync_valid (
    .clk    (fwd_clk125),
    .rst_n  (forward_rst_n),
    .level  (data_valid),
    .synced (valid_synced)
  );

  always_ff @(posedge fwd_clk125 or negedge forward_rst_n) begin
    if (!forward_rst_n) begin
      fifo_running <= 1'b0;
      rx_valid     <= 1'b0;
    end else begin
      fifo_running <= &running;
      rx_valid     <= valid_synced;
    end
  end

  // ---------------------------------------------------------------------------
  // Lanes
  // ---------------------------------------------------------------------------

  for (genvar lane = 0; lane < BITS; lane++) begin : g_lane
    logic [15:0] word;

    rx_fifo fifo (
      .bit_clk          (bit_clk[lane]),
      .rst_n            (rst_n),
      .release_pointers (release_pointers),
      .bit_q            (bit_q[lane]),
      .read_clk         (fwd_clk125),
      .read_rst_n       (forward_rst_n),
      .read_release     (read_release),
      .read_word        (word),
      .running          (running[lane])
    );

    prbs7_checker prbs_checker (
      .clk         (fwd_clk125),
      .rst_n       (forward_rst_n),
      .word        (word),
      .clear       (checker_clear),
      .seed        (checker_seed),
      .count       (checker_count),
      .errors_even (measure_data[lane][6:0]),
      .errors_odd  (measure_data[lane][13:7]),
      .ones_even   (measure_data[lane][20:14]),
      .ones_odd    (measure_data[lane][27:21])
    );

    word_aligner aligner (
      .clk      (fwd_clk125),
      .rst_n    (forward_rst_n),
      .word     (word),
      .load     (aligner_load),
      .found    (found[lane]),
      .offset   (align_data[lane]),
      .marker   (marker[lane]),
      .aligned  (rx_data[lane])
    );
  end

  // ---------------------------------------------------------------------------
  // Measurement
  // ---------------------------------------------------------------------------

  typedef enum logic [1:0] {
    MEASURE_IDLE,
    MEASURE_SETTLE,
    MEASURE_COUNT,
    MEASURE_PUBLISH
  } measure_t;

  measure_t   measure_state;
  logic [3:0] measure_timer;
  logic       measure_start;

  assign measure_start = command_received && command == COMMAND_MEASURE;
  assign checker_clear = measure_start;
  assign checker_seed  = measure_state == MEASURE_SETTLE;
  assign checker_count = measure_state == MEASURE_COUNT;
  assign measure_send  = measure_state == MEASURE_PUBLISH && !measure_busy;

  // The command arrives two to three words after the local code change, so
  // four more settling words start the count at least six words after it.
  always_ff @(posedge fwd_clk125 or negedge forward_rst_n) begin
    if (!forward_rst_n) begin
      measure_state <= MEASURE_IDLE;
      measure_timer <= 4'd0;
    end else if (measure_start) begin
      measure_state <= MEASURE_SETTLE;
      measure_timer <= 4'd0;
    end else begin
      case (measure_state)
        MEASURE_SETTLE: begin
          measure_timer <= measure_timer + 4'd1;
          if (measure_timer == 4'(SETTLE_WORDS - 1)) begin
            measure_state <= MEASURE_COUNT;
            measure_timer <= 4'd0;
          end
        end
        MEASURE_COUNT: begin
          measure_timer <= measure_timer + 4'd1;
          if (measure_timer == 4'(COUNT_WORDS - 1)) measure_state <= MEASURE_PUBLISH;
        end
        MEASURE_PUBLISH: if (!measure_busy) measure_state <= MEASURE_IDLE;
        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Word alignment
  // ---------------------------------------------------------------------------

  typedef enum logic [2:0] {
    ALIGN_IDLE,
    ALIGN_SETTLE,
    ALIGN_SEARCH,
    ALIGN_VERIFY,
    ALIGN_PUBLISH
  } align_t;

  align_t     align_state;
  logic [3:0] align_timer;
  logic [1:0] align_checks;

  assign aligner_load = align_state == ALIGN_SEARCH && &found;
  assign align_send   = align_state == ALIGN_PUBLISH && !align_busy;

  // Every lane holds the marker at the same time, so all lanes take their own
  // position in one cycle and then see the marker together every frame.
  always_ff @(posedge fwd_clk125 or negedge forward_rst_n) begin
    if (!forward_rst_n) begin
      align_state  <= ALIGN_IDLE;
      align_timer  <= 4'd0;
      align_checks <= 2'd0;
    end else if (command_received && command == COMMAND_ALIGN) begin
      align_state <= ALIGN_SETTLE;
      align_timer <= 4'd0;
    end else begin
      case (align_state)
        ALIGN_SETTLE: begin
          align_timer <= align_timer + 4'd1;
          if (align_timer == 4'(ALIGN_SETTLE_WORDS - 1)) align_state <= ALIGN_SEARCH;
        end
        ALIGN_SEARCH: begin
          align_timer  <= 4'd0;
          align_checks <= 2'd0;
          if (&found) align_state <= ALIGN_VERIFY;
        end
        ALIGN_VERIFY: begin
          align_timer <= align_timer + 4'd1;
          if (align_timer == 4'(FRAME_WORDS - 1)) begin
            align_timer <= 4'd0;
            if (!(&marker))                                   align_state <= ALIGN_SEARCH;
            else if (align_checks == 2'(ALIGN_CHECKS - 1))    align_state <= ALIGN_PUBLISH;
            else                                              align_checks <= align_checks + 2'd1;
          end
        end
        ALIGN_PUBLISH: if (!align_busy) align_state <= ALIGN_IDLE;
        default: ;
      endcase
    end
  end

endmodule
