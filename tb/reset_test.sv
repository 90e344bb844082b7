// -----------------------------------------------------------------------------
// reset_test.sv    Unknown outputs of both halves after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

  localparam int BITS = 16;

  localparam real LOCAL_HALF   = 4.0;     // 125 MHz
  localparam real TX_HALF      = 0.5;     // 1 GHz on the transmit die
  localparam real FORWARD_HALF = 0.5;     // forwarded 1 GHz
  localparam real RESET_NS     = 200.0;
  localparam real SAMPLE_NS    = 100.0;
  localparam int  SAMPLES      = 40;

  // ---------------------------------------------------------------------------
  // Clocks and inputs
  // ---------------------------------------------------------------------------

  logic                  local_clk = 1'b0;
  logic                  tx_clk = 1'b0;
  logic                  forward_clk = 1'b0;
  logic [2:0]            tx_divider = 3'd0;
  logic [2:0]            forward_divider = 3'd5;
  logic                  rst_n = 1'b0;
  logic [BITS-1:0]       bit_clk;
  logic [BITS-1:0][7:0]  bit_q = '0;
  logic [BITS-1:0][15:0] tx_data = '0;
  logic [2:0]            cfg_addr = 3'd0;
  logic [7:0]            reg_addr = 8'd0;

  always #(LOCAL_HALF)   local_clk   = ~local_clk;
  always #(TX_HALF)      tx_clk      = ~tx_clk;
  always #(FORWARD_HALF) forward_clk = ~forward_clk;

  always @(posedge tx_clk)      tx_divider      <= tx_divider + 3'd1;
  always @(posedge forward_clk) forward_divider <= forward_divider + 3'd1;

  // Each bit clock is the forwarded clock divided by four in its own phase
  for (genvar lane = 0; lane < BITS; lane++) begin : g_bit_clock
    logic [2:0] phase;
    assign phase         = forward_divider + 3'(lane);
    assign bit_clk[lane] = phase[1];
  end

  // ---------------------------------------------------------------------------
  // Both halves, sideband connected, no data
  // ---------------------------------------------------------------------------

  logic [1:0]            sb_request;
  logic [1:0]            sb_ack;
  logic [7:0]            cfg_rdata;
  logic [BITS-1:0][7:0]  d;
  logic [2:0]            pre;
  logic [4:0]            post;
  logic [BITS-1:0][6:0]  deskew_code;
  logic [BITS-1:0][5:0]  vref_even;
  logic [BITS-1:0][5:0]  vref_odd;
  logic [31:0]           reg_rdata;
  logic [BITS-1:0][15:0] rx_data;
  logic                  rx_valid;
  logic                  ready;
  logic                  failed;

  mamori_tx #(.BITS(BITS)) tx (
    .clk250     (tx_divider[1]),
    .clk125     (tx_divider[2]),
    .rst_n      (rst_n),
    .sb_request (sb_request),
    .sb_ack     (sb_ack),
    .tx_data    (tx_data),
    .cfg_write  (1'b0),
    .cfg_addr   (cfg_addr),
    .cfg_wdata  (8'd0),
    .cfg_rdata  (cfg_rdata),
    .d          (d),
    .pre        (pre),
    .post       (post)
  );

  mamori_rx #(.BITS(BITS)) rx (
    .local_clk   (local_clk),
    .local_rst_n (rst_n),
    .fwd_clk250  (forward_divider[1]),
    .fwd_clk125  (forward_divider[2]),
    .bit_clk     (bit_clk),
    .bit_q       (bit_q),
    .deskew_code (deskew_code),
    .vref_even   (vref_even),
    .vref_odd    (vref_odd),
    .sb_request  (sb_request),
    .sb_ack      (sb_ack),
    .reg_write   (1'b0),
    .reg_addr    (reg_addr),
    .reg_wdata   (32'd0),
    .reg_rdata   (reg_rdata),
    .rx_data     (rx_data),
    .rx_valid    (rx_valid),
    .ready       (ready),
    .failed      (failed)
  );

  // ---------------------------------------------------------------------------
  // Unknown bits
  // ---------------------------------------------------------------------------

  localparam int WIDTH_TX = 2 + 8 + BITS*8 + 3 + 5;
  localparam int WIDTH_RX = BITS*7 + BITS*6 + BITS*6 + 2 + 32 + BITS*16 + 3;

  logic [WIDTH_TX-1:0] outputs_tx;
  logic [WIDTH_RX-1:0] outputs_rx;
  logic [WIDTH_TX-1:0] unknown_tx = '0;
  logic [WIDTH_RX-1:0] unknown_rx = '0;

  assign outputs_tx = {sb_ack, cfg_rdata, d, pre, post};
  assign outputs_rx = {deskew_code, vref_even, vref_odd, sb_request, reg_rdata, rx_data,
                       rx_valid, ready, failed};

  task automatic sample();
    for (int index = 0; index < WIDTH_TX; index++)
      if (outputs_tx[index] !== 1'b0 && outputs_tx[index] !== 1'b1) unknown_tx[index] = 1'b1;
    for (int index = 0; index < WIDTH_RX; index++)
      if (outputs_rx[index] !== 1'b0 && outputs_rx[index] !== 1'b1) unknown_rx[index] = 1'b1;
  endtask

  function automatic int count(input logic [WIDTH_RX-1:0] mask, input int width);
    int total = 0;
    for (int index = 0; index < width; index++) total += int'(mask[index]);
    return total;
  endfunction

  // The register addresses and the preset addresses are stepped while the
  // outputs are sampled, so every read path is seen at least once.
  initial begin
    #(RESET_NS);
    rst_n = 1'b1;
    for (int step = 0; step < SAMPLES; step++) begin
      #(SAMPLE_NS / 4);
      for (int address = 0; address < 96; address++) begin
        reg_addr = 8'(address);
        cfg_addr = 3'(address);
        #0.01;
        sample();
      end
      #(SAMPLE_NS * 3 / 4);
      sample();
    end
    $display("tx_unknowns = %0d", count(WIDTH_RX'(unknown_tx), WIDTH_TX));
    $display("rx_unknowns = %0d", count(unknown_rx, WIDTH_RX));
    $display("reset_unknowns = %0d", count(WIDTH_RX'(unknown_tx), WIDTH_TX) + count(unknown_rx, WIDTH_RX));
    $finish;
  end

endmodule
