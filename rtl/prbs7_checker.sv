// -----------------------------------------------------------------------------
// prbs7_checker.sv    PRBS7 checker with per-slicer counts
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module prbs7_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic        clear,
  input  logic        seed,
  input  logic        count,
  output logic [6:0]  errors_even,
  output logic [6:0]  errors_odd,
  output logic [6:0]  ones_even,
  output logic [6:0]  ones_odd
);

  import mamori_pkg::*;

  logic [6:0]  state;
  logic [15:0] expected;
  logic [15:0] wrong;
  logic [7:0]  wrong_even;
  logic [7:0]  wrong_odd;
  logic [7:0]  word_even;
  logic [7:0]  word_odd;

  // Word bits 0, 2, .. 14 are q0, q2, q4, q6 of two demux words, so the even
  // positions of the FIFO word always belong to the even slicer.
  assign expected = prbs7_word(state);
  assign wrong    = expected ^ word;

  for (genvar pair = 0; pair < 8; pair++) begin : g_pair
    assign wrong_even[pair] = wrong[2*pair];
    assign wrong_odd[pair]  = wrong[2*pair+1];
    assign word_even[pair]  = word[2*pair];
    assign word_odd[pair]   = word[2*pair+1];
  end

  // While seeding, the state follows the received bits. While counting it
  // runs free, so a wrong bit is counted once.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= 7'd0;
      errors_even <= 7'd0;
      errors_odd  <= 7'd0;
      ones_even   <= 7'd0;
      ones_odd    <= 7'd0;
    end else begin
      state <= seed ? prbs7_state(word[15:9]) : prbs7_state(expected[15:9]);
      if (clear) begin
        errors_even <= 7'd0;
        errors_odd  <= 7'd0;
        ones_even   <= 7'd0;
        ones_odd    <= 7'd0;
      end else if (count) begin
        errors_even <= errors_even + {3'd0, count_ones8(wrong_even)};
        errors_odd  <= errors_odd  + {3'd0, count_ones8(wrong_odd)};
        ones_even   <= ones_even   + {3'd0, count_ones8(word_even)};
        ones_odd    <= ones_odd    + {3'd0, count_ones8(word_odd)};
      end
    end
  end

endmodule
