// -----------------------------------------------------------------------------
// word_aligner.sv    Frame marker search and 16-position word shift
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module word_aligner (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic        load,
  output logic        found,
  output logic [5:0]  offset,
  output logic        marker,
  output logic [15:0] aligned
);

  import mamori_pkg::*;

  localparam int HISTORY   = 64;
  localparam int POSITIONS = HISTORY - 15;

  // Bit 0 of the history is the oldest received bit
  logic [HISTORY-1:0] history;
  logic [15:0]        selected;
  logic [5:0]         position;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) history <= '0;
    else        history <= {word, history[HISTORY-1:16]};
  end

  // ---------------------------------------------------------------------------
  // Marker search
  // ---------------------------------------------------------------------------

  always_comb begin
    found    = 1'b0;
    position = 6'd0;
    for (int index = POSITIONS - 1; index >= 0; index--) begin
      if (history[index +: 16] == FRAME_MARKER) begin
        found    = 1'b1;
        position = 6'(index);
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Shift
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)    offset <= 6'd0;
    else if (load) offset <= position;
  end

  assign selected = history[offset +: 16];
  assign marker   = selected == FRAME_MARKER;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) aligned <= 16'd0;
    else        aligned <= selected;
  end

endmodule
