// -----------------------------------------------------------------------------
// mamori_pkg.sv    Shared constants and PRBS7 functions
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

package mamori_pkg;

  // Each half uses its own share of these constants, so a lint of one top
  // alone finds the others unused.
  /* verilator lint_off UNUSEDPARAM */

  // ---------------------------------------------------------------------------
  // Sideband patterns
  // ---------------------------------------------------------------------------

  localparam logic [1:0] PATTERN_HOLD      = 2'd0;
  localparam logic [1:0] PATTERN_PRBS      = 2'd1;
  localparam logic [1:0] PATTERN_CALIBRATE = 2'd2;
  localparam logic [1:0] PATTERN_FRAMING   = 2'd3;

  localparam logic [15:0] FRAME_MARKER = 16'h00FF;
  localparam int          FRAME_WORDS  = 8;

  // ---------------------------------------------------------------------------
  // Receive modes, steps and causes
  // ---------------------------------------------------------------------------

  localparam logic [1:0] MODE_MISSION = 2'd0;
  localparam logic [1:0] MODE_TEST    = 2'd1;
  localparam logic [1:0] MODE_HOLD    = 2'd2;

  localparam logic [3:0] STEP_CLOCK   = 4'd1;
  localparam logic [3:0] STEP_TRIM    = 4'd2;
  localparam logic [3:0] STEP_DESKEW  = 4'd3;
  localparam logic [3:0] STEP_VREF    = 4'd4;
  localparam logic [3:0] STEP_CHECK   = 4'd5;
  localparam logic [3:0] STEP_ALIGN   = 4'd6;
  localparam logic [3:0] STEP_READY   = 4'd7;
  localparam logic [3:0] STEP_RESTART = 4'd8;
  localparam logic [3:0] STEP_FAILED  = 4'd9;

  localparam logic [3:0] CAUSE_NONE             = 4'd0;
  localparam logic [3:0] CAUSE_NO_CLOCK         = 4'd1;
  localparam logic [3:0] CAUSE_NO_ACKNOWLEDGE   = 4'd2;
  localparam logic [3:0] CAUSE_CLOCK_LOST       = 4'd3;
  localparam logic [3:0] CAUSE_NO_VREF_WINDOW   = 4'd4;
  localparam logic [3:0] CAUSE_NO_DESKEW_WINDOW = 4'd5;
  localparam logic [3:0] CAUSE_TIMEOUT          = 4'd6;

  // Commands to the forwarded domain
  localparam logic [1:0] COMMAND_MEASURE = 2'd1;
  localparam logic [1:0] COMMAND_ALIGN   = 2'd2;

  /* verilator lint_on UNUSEDPARAM */

  // ---------------------------------------------------------------------------
  // PRBS7, x^7 + x^6 + 1
  // ---------------------------------------------------------------------------

  // State bit 0 holds the latest bit and bit 6 the one seven bits back
  function automatic logic [15:0] prbs7_word(input logic [6:0] state);
    logic [6:0]  shift;
    logic [15:0] word;
    shift = state;
    for (int position = 0; position < 16; position++) begin
      word[position] = shift[6] ^ shift[5];
      shift          = {shift[5:0], word[position]};
    end
    return word;
  endfunction

  // Eight bits of one slicer's half of the stream. Every second bit of an
  // m-sequence is the same m-sequence, so each half follows x^7 + x^6 + 1 too.
  function automatic logic [7:0] prbs7_byte(input logic [6:0] state);
    logic [6:0] shift;
    logic [7:0] bits;
    shift = state;
    for (int position = 0; position < 8; position++) begin
      bits[position] = shift[6] ^ shift[5];
      shift          = {shift[5:0], bits[position]};
    end
    return bits;
  endfunction

  // State after a word, from its last seven bits (word[15:9])
  function automatic logic [6:0] prbs7_state(input logic [6:0] tail);
    return {tail[0], tail[1], tail[2], tail[3], tail[4], tail[5], tail[6]};
  endfunction

  // Reference states 8*lane bits apart, so no two lanes share a seed
  function automatic logic [6:0] prbs7_seed(input int lane);
    case (lane % 16)
      0:       return 7'h7F;
      1:       return 7'h02;
      2:       return 7'h0C;
      3:       return 7'h28;
      4:       return 7'h72;
      5:       return 7'h2C;
      6:       return 7'h6A;
      7:       return 7'h7D;
      8:       return 7'h0E;
      9:       return 7'h24;
      10:      return 7'h5A;
      11:      return 7'h5E;
      12:      return 7'h46;
      13:      return 7'h17;
      14:      return 7'h73;
      default: return 7'h2A;
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Counting
  // ---------------------------------------------------------------------------

  function automatic logic [3:0] count_ones8(input logic [7:0] bits);
    logic [3:0] total;
    total = '0;
    for (int position = 0; position < 8; position++) total = total + {3'd0, bits[position]};
    return total;
  endfunction

endpackage
