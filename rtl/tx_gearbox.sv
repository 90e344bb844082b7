// -----------------------------------------------------------------------------
// tx_gearbox.sv    16:8 transmit gearbox on the falling clk250 edge
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tx_gearbox #(
  parameter int BITS = 16
) (
  input  logic                  clk250,
  input  logic                  rst_n,
  input  logic                  word_toggle,
  input  logic [BITS-1:0][15:0] words,
  output logic [BITS-1:0][7:0]  d
);

  logic                 toggle_seen;
  logic                 first_half;
  logic [BITS-1:0][7:0] half;

  // The word register and its toggle change on the rising clk125 edge, which
  // is half a clk250 period before the falling edge that samples them here.
  assign first_half = word_toggle != toggle_seen;

  for (genvar lane = 0; lane < BITS; lane++) begin : g_lane
    assign half[lane] = first_half ? words[lane][7:0] : words[lane][15:8];
  end

  always_ff @(negedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      d           <= '0;
    end else begin
      toggle_seen <= word_toggle;
      d           <= half;
    end
  end

endmodule
