// -----------------------------------------------------------------------------
// sideband_responder.sv    Transmit pattern select from the sideband
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sideband_responder (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] request,
  output logic [1:0] pattern,
  output logic [1:0] acknowledge
);

  logic [1:0] request_synced;
  logic [1:0] request_last;

  sync_level #(.WIDTH(2)) sync_sideband_request (
    .clk    (clk),
    .rst_n  (rst_n),
    .level  (request),
    .synced (request_synced)
  );

  // Both request bits can resolve on different cycles, so a value is taken
  // only after two equal samples.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      request_last <= 2'd0;
      pattern      <= 2'd0;
    end else begin
      request_last <= request_synced;
      if (request_synced == request_last) pattern <= request_synced;
    end
  end

  assign acknowledge = pattern;

endmodule
