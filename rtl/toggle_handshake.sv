// -----------------------------------------------------------------------------
// toggle_handshake.sv    Toggle handshake for a held multi-bit value
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module toggle_handshake #(
  parameter int WIDTH = 8
) (
  // Source
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic             send,
  input  logic [WIDTH-1:0] send_data,
  output logic             busy,

  // Destination
  input  logic             destination_clk,
  input  logic             destination_rst_n,
  output logic             received,
  output logic [WIDTH-1:0] received_data
);

  logic             request;
  logic             acknowledge;
  logic             acknowledge_synced;
  logic             request_synced;
  logic [WIDTH-1:0] held;

  // ---------------------------------------------------------------------------
  // Source side
  // ---------------------------------------------------------------------------

  // The value is held until the acknowledge returns, so the destination may
  // read it at any time after it sees the request.
  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      request <= 1'b0;
      held    <= '0;
    end else if (send && !busy) begin
      request <= ~request;
      held    <= send_data;
    end
  end

  sync_level sync_acknowledge (
    .clk    (source_clk),
    .rst_n  (source_rst_n),
    .level  (acknowledge),
    .synced (acknowledge_synced)
  );

  assign busy = request != acknowledge_synced;

  // ---------------------------------------------------------------------------
  // Destination side
  // ---------------------------------------------------------------------------

  sync_level sync_request (
    .clk    (destination_clk),
    .rst_n  (destination_rst_n),
    .level  (request),
    .synced (request_synced)
  );

  always_ff @(posedge destination_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) acknowledge <= 1'b0;
    else                    acknowledge <= request_synced;
  end

  assign received      = request_synced != acknowledge;
  assign received_data = held;

endmodule
