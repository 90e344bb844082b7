// -----------------------------------------------------------------------------
// sync_level.sv    Two-flop level synchroniser
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sync_level #(
  parameter int               WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] level,
  output logic [WIDTH-1:0] synced
);

  logic [WIDTH-1:0] stage_meta;
  logic [WIDTH-1:0] stage_out;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage_meta <= RESET;
      stage_out  <= RESET;
    end else begin
      stage_meta <= level;
      stage_out  <= stage_meta;
    end
  end

  assign synced = stage_out;

endmodule
