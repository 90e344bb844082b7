// -----------------------------------------------------------------------------
// mamori_rx.sv    Receive half of the slice logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module mamori_rx #(
  parameter int BITS = 16
) (
  input  logic                  local_clk,
  input  logic                  local_rst_n,
  input  logic                  fwd_clk250,
  input  logic                  fwd_clk125,
  input  logic [BITS-1:0]       bit_clk,
  input  logic [BITS-1:0][7:0]  bit_q,
  output logic [BITS-1:0][6:0]  deskew_code,
  output logic [BITS-1:0][5:0]  vref_even,
  output logic [BITS-1:0][5:0]  vref_odd,
  output logic [1:0]            sb_request,
  input  logic [1:0]            sb_ack,
  input  logic                  reg_write,
  input  logic [7:0]            reg_addr,
  input  logic [31:0]           reg_wdata,
  output logic [31:0]           reg_rdata,
  output logic [BITS-1:0][15:0] rx_data,
  output logic                  rx_valid,
  output logic                  ready,
  output logic                  failed
);

  // Resets
  logic rst_n_local;
  logic rst_n_forward;
  logic rst_n_heartbeat;

  // Crossings
  logic                  heartbeat;
  logic                  fifo_running;
  logic                  release_pointers;
  logic                  data_valid;
  logic                  command_send;
  logic [1:0]            command;
  logic                  command_busy;
  logic                  command_received;
  logic [1:0]            command_forward;
  logic                  measure_send;
  logic [BITS-1:0][27:0] measure_data;
  logic                  measure_busy;
  logic                  measure_received;
  logic [BITS-1:0][27:0] measure_local;
  logic                  align_send;
  logic [BITS-1:0][5:0]  align_data;
  logic                  align_busy;
  logic                  align_received;
  logic [BITS-1:0][5:0]  align_local;

  // Sequencer and registers
  logic [3:0]  step;
  logic        begin_step;
  logic        apply;
  logic [6:0]  apply_index;
  logic        result;
  logic [6:0]  result_index;
  logic        finish;
  logic [1:0]  mode;
  logic        restart_request;
  logic        deskew_written;
  logic [3:0]  state_code;
  logic [3:0]  cause;
  logic [7:0]  causes_seen;
  logic [3:0]  timeout_step;
  logic [15:0] restart_count;
  logic [23:0] training_words;
  logic [31:0] test_words;

  // Lanes
  logic [BITS-1:0]       code_write;
  logic [BITS-1:0]       ramping;
  logic [BITS-1:0]       deskew_ok;
  logic [BITS-1:0]       vref_ok;
  logic [BITS-1:0][5:0]  trim_even;
  logic [BITS-1:0][5:0]  trim_odd;
  logic [BITS-1:0][4:0]  map_even;
  logic [BITS-1:0][4:0]  map_odd;
  logic [BITS-1:0]       crossing_even;
  logic [BITS-1:0]       crossing_odd;
  logic [BITS-1:0][15:0] test_errors_even;
  logic [BITS-1:0][15:0] test_errors_odd;

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------

  reset_sync sync_reset_local (
    .clk          (local_clk),
    .rst_n        (local_rst_n),
    .rst_n_synced (rst_n_local)
  );

  reset_sync sync_reset_forward (
    .clk          (fwd_clk125),
    .rst_n        (local_rst_n),
    .rst_n_synced (rst_n_forward)
  );

  reset_sync sync_reset_heartbeat (
    .clk          (fwd_clk250),
    .rst_n        (local_rst_n),
    .rst_n_synced (rst_n_heartbeat)
  );

  // ---------------------------------------------------------------------------
  // Local domain
  // ---------------------------------------------------------------------------

  rx_sequencer sequencer (
    .clk              (local_clk),
    .rst_n            (rst_n_local),
    .heartbeat        (heartbeat),
    .fifo_running     (fifo_running),
    .release_pointers (release_pointers),
    .data_valid       (data_valid),
    .sb_request       (sb_request),
    .sb_ack           (sb_ack),
    .command_send     (command_send),
    .command          (command),
    .command_busy     (command_busy),
    .measure_received (measure_received),
    .align_received   (align_received),
    .step             (step),
    .begin_step       (begin_step),
    .apply            (apply),
    .apply_index      (apply_index),
    .result           (result),
    .result_index     (result_index),
    .finish           (finish),
    .ramping          (|ramping),
    .deskew_ok        (&deskew_ok),
    .vref_ok          (&vref_ok),
    .mode             (mode),
    .restart_request  (restart_request),
    .deskew_written   (deskew_written),
    .state_code       (state_code),
    .cause            (cause),
    .causes_seen      (causes_seen),
    .timeout_step     (timeout_step),
    .restart_count    (restart_count),
    .training_words   (training_words),
    .test_words       (test_words),
    .ready            (ready),
    .failed           (failed)
  );

  for (genvar lane = 0; lane < BITS; lane++) begin : g_lane
    rx_lane_trainer trainer (
      .clk              (local_clk),
      .rst_n            (rst_n_local),
      .step             (step),
      .begin_step       (begin_step),
      .apply            (apply),
      .apply_index      (apply_index),
      .result           (result),
      .result_index     (result_index),
      .finish           (finish),
      .errors_even      (measure_local[lane][6:0]),
      .errors_odd       (measure_local[lane][13:7]),
      .ones_even        (measure_local[lane][20:14]),
      .ones_odd         (measure_local[lane][27:21]),
      .write            (code_write[lane]),
      .write_deskew     (reg_wdata[6:0]),
      .write_vref_even  (reg_wdata[13:8]),
      .write_vref_odd   (reg_wdata[21:16]),
      .deskew_code      (deskew_code[lane]),
      .vref_even        (vref_even[lane]),
      .vref_odd         (vref_odd[lane]),
      .ramping          (ramping[lane]),
      .deskew_ok        (deskew_ok[lane]),
      .vref_ok          (vref_ok[lane]),
      .trim_even        (trim_even[lane]),
      .trim_odd         (trim_odd[lane]),
      .map_even         (map_even[lane]),
      .map_odd          (map_odd[lane]),
      .crossing_even    (crossing_even[lane]),
      .crossing_odd     (crossing_odd[lane]),
      .test_errors_even (test_errors_even[lane]),
      .test_errors_odd  (test_errors_odd[lane])
    );
  end

  rx_registers #(.BITS(BITS)) registers (
    .clk              (local_clk),
    .rst_n            (rst_n_local),
    .reg_write        (reg_write),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_rdata        (reg_rdata),
    .mode             (mode),
    .restart_request  (restart_request),
    .code_write       (code_write),
    .deskew_written   (deskew_written),
    .state_code       (state_code),
    .cause            (cause),
    .causes_seen      (causes_seen),
    .timeout_step     (timeout_step),
    .restart_count    (restart_count),
    .training_words   (training_words),
    .test_words       (test_words),
    .ready            (ready),
    .failed           (failed),
    .measure_received (measure_received),
    .measure_data     (measure_local),
    .align_received   (align_received),
    .align_data       (align_local),
    .deskew_code      (deskew_code),
    .vref_even        (vref_even),
    .vref_odd         (vref_odd),
    .trim_even        (trim_even),
    .trim_odd         (trim_odd),
    .map_even         (map_even),
    .map_odd          (map_odd),
    .crossing_even    (crossing_even),
    .crossing_odd     (crossing_odd),
    .test_errors_even (test_errors_even),
    .test_errors_odd  (test_errors_odd)
  );

  // ---------------------------------------------------------------------------
  // Crossings between the local and forwarded domains
  // ---------------------------------------------------------------------------

  toggle_handshake #(.WIDTH(2)) handshake_command (
    .source_clk        (local_clk),
    .source_rst_n      (rst_n_local),
    .send              (command_send),
    .send_data         (command),
    .busy              (command_busy),
    .destination_clk   (fwd_clk125),
    .destination_rst_n (rst_n_forward),
    .received          (command_received),
    .received_data     (command_forward)
  );

  toggle_handshake #(.WIDTH(BITS*28)) handshake_measure (
    .source_clk        (fwd_clk125),
    .source_rst_n      (rst_n_forward),
    .send              (measure_send),
    .send_data         (measure_data),
    .busy              (measure_busy),
    .destination_clk   (local_clk),
    .destination_rst_n (rst_n_local),
    .received          (measure_received),
    .received_data     (measure_local)
  );

  toggle_handshake #(.WIDTH(BITS*6)) handshake_align (
    .source_clk        (fwd_clk125),
    .source_rst_n      (rst_n_forward),
    .send              (align_send),
    .send_data         (align_data),
    .busy              (align_busy),
    .destination_clk   (local_clk),
    .destination_rst_n (rst_n_local),
    .received          (align_received),
    .received_data     (align_local)
  );

  // ---------------------------------------------------------------------------
  // Forwarded and bit domains
  // ---------------------------------------------------------------------------

  rx_forward #(.BITS(BITS)) forward (
    .fwd_clk250       (fwd_clk250),
    .fwd_clk125       (fwd_clk125),
    .rst_n            (local_rst_n),
    .heartbeat_rst_n  (rst_n_heartbeat),
    .forward_rst_n    (rst_n_forward),
    .bit_clk          (bit_clk),
    .bit_q            (bit_q),
    .release_pointers (release_pointers),
    .data_valid       (data_valid),
    .heartbeat        (heartbeat),
    .fifo_running     (fifo_running),
    .command_received (command_received),
    .command          (command_forward),
    .measure_send     (measure_send),
    .measure_data     (measure_data),
    .measure_busy     (measure_busy),
    .align_send       (align_send),
    .align_data       (align_data),
    .align_busy       (align_busy),
    .rx_data          (rx_data),
    .rx_valid         (rx_valid)
  );

endmodule
