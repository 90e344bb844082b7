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

  logic [6:0] state_even;
  logic [6:0] state_odd;
  logic [7:0] word_even;
  logic [7:0] word_odd;
  logic [7:0] expected_even;
  logic [7:0] expected_odd;
  logic [7:0] wrong_even;
  logic [7:0] wrong_odd;

  // Word bits 0, 2, .. 14 are q0, q2, q4, q6 of two demux words, so the even
  // positions of the FIFO word always belong to the even slicer. Each slicer
  // is checked on its own half of the stream, so a wrong bit of one slicer
  // never enters the other's seed.
  for (genvar pair = 0; pair < 8; pair++) begin : g_pair
    assign word_even[pair] = word[2*pair];
    assign word_odd[pair]  = word[2*pair+1];
  end

  assign expected_even = prbs7_byte(state_even);
  assign expected_odd  = prbs7_byte(state_odd);

  // All zeros is the lock-up state of PRBS7 and never a seed of the pattern.
  // A slicer stuck at zero seeds it, so every bit is counted wrong there.
  assign wrong_even = state_even == 7'd0 ? 8'hFF : expected_even ^ word_even;
  assign wrong_odd  = state_odd  == 7'd0 ? 8'hFF : expected_odd  ^ word_odd;

  // While seeding, each state follows the received bits. While counting it
  // runs free, so a wrong bit is counted once.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_even  <= 7'd0;
      state_odd   <= 7'd0;
      errors_even <= 7'd0;
      errors_odd  <= 7'd0;
      ones_even   <= 7'd0;
      ones_odd    <= 7'd0;
    end else begin
      state_even <= prbs7_state(seed ? word_even[7:1] : expected_even[7:1]);
      state_odd  <= prbs7_state(seed ? word_odd[7:1]  : expected_odd[7:1]);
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
