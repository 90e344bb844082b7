// =============================================================================
// slicer_monitor.sv    PRBS7 checker on one bit's slicer streams
// =============================================================================

`timescale 1ps/1ps

module slicer_monitor (
  input  logic       bit_clk,
  input  logic [7:0] bit_q,
  input  logic       clear,
  input  logic       seed,
  input  logic       count,
  output int         errors_even,
  output int         errors_odd,
  output int         ones_even,
  output int         ones_odd,
  output int         words
);

  // Each slicer sees every second bit of the PRBS7 stream, which obeys the
  // same recurrence, so each stream is checked on its own. The state is
  // loaded from the received bits while seeding and then runs free, so a
  // wrong bit counts once and against its own slicer. An all-zero state,
  // which PRBS7 never reaches, is taken as a stuck slicer and every bit
  // counts as an error.
  logic [6:0] even_state;
  logic [6:0] odd_state;

  initial begin
    even_state  = '0;
    odd_state   = '0;
    errors_even = 0;
    errors_odd  = 0;
    ones_even   = 0;
    ones_odd    = 0;
    words       = 0;
  end

  always @(posedge bit_clk or posedge clear) begin
    if (clear) begin
      errors_even <= 0;
      errors_odd  <= 0;
      ones_even   <= 0;
      ones_odd    <= 0;
      words       <= 0;
    end else if (seed || count) begin
      logic [6:0] even_next;
      logic [6:0] odd_next;
      int         even_errors;
      int         odd_errors;
      int         even_ones;
      int         odd_ones;
      even_next   = even_state;
      odd_next    = odd_state;
      even_errors = 0;
      odd_errors  = 0;
      even_ones   = 0;
      odd_ones    = 0;

      for (int pair = 0; pair < 4; pair++) begin
        logic even_bit;
        logic odd_bit;
        logic even_expected;
        logic odd_expected;
        even_bit      = bit_q[2 * pair];
        odd_bit       = bit_q[2 * pair + 1];
        even_expected = even_next == '0 ? ~even_bit : even_next[5] ^ even_next[6];
        odd_expected  = odd_next == '0 ? ~odd_bit : odd_next[5] ^ odd_next[6];
        if (seed) begin
          even_next = {even_next[5:0], even_bit};
          odd_next  = {odd_next[5:0], odd_bit};
        end else begin
          even_errors += int'(even_bit != even_expected);
          odd_errors  += int'(odd_bit != odd_expected);
          even_ones   += int'(even_bit);
          odd_ones    += int'(odd_bit);
          even_next   = {even_next[5:0], even_expected};
          odd_next    = {odd_next[5:0], odd_expected};
        end
      end

      even_state <= even_next;
      odd_state  <= odd_next;
      if (count) begin
        errors_even <= errors_even + even_errors;
        errors_odd  <= errors_odd + odd_errors;
        ones_even   <= ones_even + even_ones;
        ones_odd    <= ones_odd + odd_ones;
        words       <= words + 1;
      end
    end
  end

endmodule
