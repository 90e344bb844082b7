// -----------------------------------------------------------------------------
// reset_sync.sv    Reset with asynchronous assert, synchronous release
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_synced
);

  logic stage_meta;
  logic stage_out;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage_meta <= 1'b0;
      stage_out  <= 1'b0;
    end else begin
      stage_meta <= 1'b1;
      stage_out  <= stage_meta;
    end
  end

  assign rst_n_synced = stage_out;

endmodule
