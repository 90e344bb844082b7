// -----------------------------------------------------------------------------
// rx_registers.sv    Receive register block
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rx_registers #(
  parameter int BITS = 16
) (
  input  logic                  clk,
  input  logic                  rst_n,

  // Port
  input  logic                  reg_write,
  input  logic [7:0]            reg_addr,
  // The Vref fields of a code write go straight to the lane trainers
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]           reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]           reg_rdata,

  // Control
  output logic [1:0]            mode,
  output logic                  restart_request,
  output logic [BITS-1:0]       code_write,
  output logic                  deskew_written,

  // Status
  input  logic [3:0]            state_code,
  input  logic [3:0]            cause,
  input  logic [7:0]            causes_seen,
  input  logic [3:0]            timeout_step,
  input  logic [15:0]           restart_count,
  input  logic [23:0]           training_words,
  input  logic [31:0]           test_words,
  input  logic                  ready,
  input  logic                  failed,

  // Results from the forwarded domain
  input  logic                  measure_received,
  input  logic [BITS-1:0][27:0] measure_data,
  input  logic                  align_received,
  input  logic [BITS-1:0][5:0]  align_data,

  // Lanes
  input  logic [BITS-1:0][6:0]  deskew_code,
  input  logic [BITS-1:0][5:0]  vref_even,
  input  logic [BITS-1:0][5:0]  vref_odd,
  input  logic [BITS-1:0][5:0]  trim_even,
  input  logic [BITS-1:0][5:0]  trim_odd,
  input  logic [BITS-1:0][4:0]  map_even,
  input  logic [BITS-1:0][4:0]  map_odd,
  input  logic [BITS-1:0]       crossing_even,
  input  logic [BITS-1:0]       crossing_odd,
  input  logic [BITS-1:0][15:0] test_errors_even,
  input  logic [BITS-1:0][15:0] test_errors_odd
);

  import mamori_pkg::*;

  // ---------------------------------------------------------------------------
  // Address map
  // ---------------------------------------------------------------------------

  localparam logic [7:0] ADDR_CONTROL  = 8'h00;
  localparam logic [7:0] ADDR_MODE     = 8'h01;
  localparam logic [7:0] ADDR_STATUS   = 8'h02;
  localparam logic [7:0] ADDR_TRAINING = 8'h03;
  localparam logic [7:0] ADDR_TESTED   = 8'h04;
  localparam logic [7:0] ADDR_CAUSES   = 8'h05;

  localparam logic [3:0] PAGE_CODES       = 4'h1;
  localparam logic [3:0] PAGE_COUNTS      = 4'h2;
  localparam logic [3:0] PAGE_TRIM        = 4'h3;
  localparam logic [3:0] PAGE_ALIGN       = 4'h4;
  localparam logic [3:0] PAGE_TEST_ERRORS = 4'h5;

  logic [BITS-1:0][27:0] counts;
  logic [BITS-1:0][5:0]  offsets;
  logic [3:0]            page;
  logic [3:0]            lane;
  logic                  lane_valid;
  logic                  hold;
  logic                  write_codes;
  logic [31:0]           codes_word;
  logic [31:0]           counts_word;
  logic [31:0]           trim_word;

  // Selected lane
  logic [6:0]  lane_deskew;
  logic [5:0]  lane_vref_even;
  logic [5:0]  lane_vref_odd;
  logic [27:0] lane_counts;
  logic [5:0]  lane_trim_even;
  logic [5:0]  lane_trim_odd;
  logic [4:0]  lane_map_even;
  logic [4:0]  lane_map_odd;
  logic        lane_crossing_even;
  logic        lane_crossing_odd;
  logic [5:0]  lane_offset;
  logic [15:0] lane_test_even;
  logic [15:0] lane_test_odd;

  assign page       = reg_addr[7:4];
  assign lane       = reg_addr[3:0];
  assign lane_valid = 32'(lane) < BITS;
  assign hold       = mode == MODE_HOLD;

  assign lane_deskew        = deskew_code[lane];
  assign lane_vref_even     = vref_even[lane];
  assign lane_vref_odd      = vref_odd[lane];
  assign lane_counts        = counts[lane];
  assign lane_trim_even     = trim_even[lane];
  assign lane_trim_odd      = trim_odd[lane];
  assign lane_map_even      = map_even[lane];
  assign lane_map_odd       = map_odd[lane];
  assign lane_crossing_even = crossing_even[lane];
  assign lane_crossing_odd  = crossing_odd[lane];
  assign lane_offset        = offsets[lane];
  assign lane_test_even     = test_errors_even[lane];
  assign lane_test_odd      = test_errors_odd[lane];

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) mode <= MODE_MISSION;
    else if (reg_write && reg_addr == ADDR_MODE && reg_wdata[1:0] != 2'd3) mode <= reg_wdata[1:0];
  end

  assign restart_request = reg_write && reg_addr == ADDR_CONTROL && reg_wdata[0];

  // Codes are writable in calibration hold only
  assign write_codes    = reg_write && hold && page == PAGE_CODES && lane_valid;
  assign code_write     = write_codes ? BITS'(1) << lane : '0;
  assign deskew_written = write_codes && reg_wdata[6:0] != lane_deskew;

  // ---------------------------------------------------------------------------
  // Captured results
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counts  <= '0;
      offsets <= '0;
    end else begin
      if (measure_received) counts  <= measure_data;
      if (align_received)   offsets <= align_data;
    end
  end

  // ---------------------------------------------------------------------------
  // Reads, combinational from reg_addr
  // ---------------------------------------------------------------------------

  assign codes_word  = {10'd0, lane_vref_odd, 2'd0, lane_vref_even, 1'b0, lane_deskew};
  assign counts_word = {1'b0, lane_counts[27:21], 1'b0, lane_counts[20:14],
                        1'b0, lane_counts[13:7],  1'b0, lane_counts[6:0]};
  assign trim_word   = {lane_crossing_odd, lane_crossing_even, 1'b0, lane_map_odd,
                        3'd0, lane_map_even, 2'd0, lane_trim_odd, 2'd0, lane_trim_even};

  always_comb begin
    reg_rdata = 32'd0;
    case (reg_addr)
      ADDR_MODE:     reg_rdata = {30'd0, mode};
      ADDR_STATUS:   reg_rdata = {restart_count, 1'b0, hold, failed, ready,
                                  timeout_step, cause, state_code};
      ADDR_TRAINING: reg_rdata = {8'd0, training_words};
      ADDR_TESTED:   reg_rdata = test_words;
      ADDR_CAUSES:   reg_rdata = {24'd0, causes_seen};
      default: begin
        if (lane_valid) begin
          case (page)
            PAGE_CODES:       reg_rdata = codes_word;
            PAGE_COUNTS:      reg_rdata = counts_word;
            PAGE_TRIM:        reg_rdata = trim_word;
            PAGE_ALIGN:       reg_rdata = {26'd0, lane_offset};
            PAGE_TEST_ERRORS: reg_rdata = {lane_test_odd, lane_test_even};
            default:          reg_rdata = 32'd0;
          endcase
        end
      end
    endcase
  end

endmodule
