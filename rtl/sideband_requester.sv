// -----------------------------------------------------------------------------
// sideband_requester.sv    Pattern request to the transmit die
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sideband_requester (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] pattern,
  output logic [1:0] request,
  input  logic [1:0] acknowledge,
  output logic       acknowledged
);

  logic [1:0] acknowledge_synced;
  logic [1:0] acknowledge_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      request          <= 2'd0;
      acknowledge_last <= 2'd0;
    end else begin
      request          <= pattern;
      acknowledge_last <= acknowledge_synced;
    end
  end

  sync_level #(.WIDTH(2)) sync_sideband_ack (
    .clk    (clk),
    .rst_n  (rst_n),
    .level  (acknowledge),
    .synced (acknowledge_synced)
  );

  // Two equal samples, because the two bits may resolve on different cycles
  assign acknowledged = request == pattern && acknowledge_synced == request
                        && acknowledge_last == request;

endmodule
