// -----------------------------------------------------------------------------
// prbs7_generator.sv    PRBS7 words of one transmit lane
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module prbs7_generator #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        advance,
  output logic [15:0] word
);

  import mamori_pkg::*;

  logic [6:0] state;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)       state <= SEED;
    else if (restart) state <= SEED;
    else if (advance) state <= prbs7_state(word[15:9]);
  end

  assign word = prbs7_word(state);

endmodule
