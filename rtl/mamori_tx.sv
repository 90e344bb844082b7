// -----------------------------------------------------------------------------
// mamori_tx.sv    Transmit half of the slice logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module mamori_tx #(
  parameter int BITS = 16
) (
  input  logic                  clk250,
  input  logic                  clk125,
  input  logic                  rst_n,
  input  logic [1:0]            sb_request,
  output logic [1:0]            sb_ack,
  input  logic [BITS-1:0][15:0] tx_data,
  input  logic                  cfg_write,
  input  logic [2:0]            cfg_addr,
  input  logic [7:0]            cfg_wdata,
  output logic [7:0]            cfg_rdata,
  output logic [BITS-1:0][7:0]  d,
  output logic [2:0]            pre,
  output logic [4:0]            post
);

  import mamori_pkg::*;

  logic                  rst_n_word;
  logic [1:0]            pattern;
  logic                  calibrate;
  logic                  prbs;
  logic                  framing;
  logic [2:0]            frame_word;
  logic                  word_toggle;
  logic [BITS-1:0][15:0] words;

  // ---------------------------------------------------------------------------
  // Reset and sideband
  // ---------------------------------------------------------------------------

  reset_sync sync_reset_word (
    .clk          (clk125),
    .rst_n        (rst_n),
    .rst_n_synced (rst_n_word)
  );

  sideband_responder responder (
    .clk         (clk125),
    .rst_n       (rst_n_word),
    .request     (sb_request),
    .pattern     (pattern),
    .acknowledge (sb_ack)
  );

  // Icarus 13 reads a wildcard-imported constant inside a port expression as
  // X, so the pattern decodes are made here.
  assign calibrate = pattern == PATTERN_CALIBRATE;
  assign prbs      = pattern == PATTERN_PRBS;
  assign framing   = pattern == PATTERN_FRAMING;

  tx_presets presets (
    .clk        (clk125),
    .rst_n      (rst_n_word),
    .write      (cfg_write),
    .address    (cfg_addr),
    .write_data (cfg_wdata),
    .read_data  (cfg_rdata),
    .calibrate  (calibrate),
    .pre        (pre),
    .post       (post)
  );

  // ---------------------------------------------------------------------------
  // Word pattern
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk125 or negedge rst_n_word) begin
    if (!rst_n_word) begin
      frame_word  <= 3'd0;
      word_toggle <= 1'b0;
    end else begin
      frame_word  <= framing ? frame_word + 3'd1 : 3'd0;
      word_toggle <= ~word_toggle;
    end
  end

  for (genvar lane = 0; lane < BITS; lane++) begin : g_lane
    logic [15:0] prbs_word;
    logic [15:0] word;
    logic        restart;

    assign restart = framing && frame_word == 3'd0;

    prbs7_generator #(.SEED(prbs7_seed(lane))) generator (
      .clk     (clk125),
      .rst_n   (rst_n_word),
      .restart (restart),
      .advance (prbs || framing),
      .word    (prbs_word)
    );

    always_ff @(posedge clk125 or negedge rst_n_word) begin
      if (!rst_n_word) word <= 16'd0;
      else begin
        case (pattern)
          PATTERN_PRBS:      word <= prbs_word;
          PATTERN_CALIBRATE: word <= 16'hFFFF;
          PATTERN_FRAMING:   word <= frame_word == 3'd0 ? FRAME_MARKER : prbs_word;
          default:           word <= tx_data[lane];
        endcase
      end
    end

    assign words[lane] = word;
  end

  // ---------------------------------------------------------------------------
  // Gearbox
  // ---------------------------------------------------------------------------

  tx_gearbox #(.BITS(BITS)) gearbox (
    .clk250      (clk250),
    .rst_n       (rst_n_word),
    .word_toggle (word_toggle),
    .words       (words),
    .d           (d)
  );

endmodule
