// -----------------------------------------------------------------------------
// tx_presets.sv    Transmit tap presets and select
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tx_presets (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       write,
  input  logic [2:0] address,
  input  logic [7:0] write_data,
  output logic [7:0] read_data,
  input  logic       calibrate,
  output logic [2:0] pre,
  output logic [4:0] post
);

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  localparam logic [7:0] PRESET0_RESET = {3'd1, 5'd1};
  localparam logic [7:0] PRESET1_RESET = {3'd1, 5'd2};
  localparam logic [7:0] PRESET2_RESET = {3'd0, 5'd1};
  localparam logic [7:0] PRESET3_RESET = {3'd0, 5'd0};

  localparam logic [2:0] PRE_MAX  = 3'd4;
  localparam logic [4:0] POST_MAX = 5'd9;

  logic [7:0] preset_codes [4];
  logic [1:0] select;
  logic       legal;

  assign legal = write_data[7:5] <= PRE_MAX && write_data[4:0] <= POST_MAX;

  // A preset write with pre above 4 or post above 9 is ignored
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preset_codes[0] <= PRESET0_RESET;
      preset_codes[1] <= PRESET1_RESET;
      preset_codes[2] <= PRESET2_RESET;
      preset_codes[3] <= PRESET3_RESET;
      select     <= 2'd0;
    end else if (write) begin
      if (address == 3'd4)              select                <= write_data[1:0];
      else if (!address[2] && legal)    preset_codes[address[1:0]] <= write_data;
    end
  end

  assign read_data = address == 3'd4 ? {6'd0, select}
                   : !address[2]     ? preset_codes[address[1:0]]
                   :                   8'd0;

  // ---------------------------------------------------------------------------
  // Taps
  // ---------------------------------------------------------------------------

  // Calibration preset, 16 slices on main and 16 on post
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pre  <= PRESET0_RESET[7:5];
      post <= PRESET0_RESET[4:0];
    end else if (calibrate) begin
      pre  <= 3'd0;
      post <= 5'd16;
    end else begin
      pre  <= preset_codes[select][7:5];
      post <= preset_codes[select][4:0];
    end
  end

endmodule
