// -----------------------------------------------------------------------------
// rx_lane_trainer.sv    Deskew and Vref codes of one receive lane
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rx_lane_trainer (
  input  logic        clk,
  input  logic        rst_n,

  // Sequencer
  input  logic [3:0]  step,
  input  logic        begin_step,
  input  logic        apply,
  input  logic [6:0]  apply_index,
  input  logic        result,
  input  logic [6:0]  result_index,
  input  logic        finish,
  input  logic [6:0]  errors_even,
  input  logic [6:0]  errors_odd,
  input  logic [6:0]  ones_even,
  input  logic [6:0]  ones_odd,

  // Register writes in calibration hold
  input  logic        write,
  input  logic [6:0]  write_deskew,
  input  logic [5:0]  write_vref_even,
  input  logic [5:0]  write_vref_odd,

  // Codes
  output logic [6:0]  deskew_code,
  output logic [5:0]  vref_even,
  output logic [5:0]  vref_odd,
  output logic        ramping,
  output logic        deskew_ok,
  output logic        vref_ok,

  // Readback
  output logic [5:0]  trim_even,
  output logic [5:0]  trim_odd,
  output logic [4:0]  map_even,
  output logic [4:0]  map_odd,
  output logic        crossing_even,
  output logic        crossing_odd,
  output logic [15:0] test_errors_even,
  output logic [15:0] test_errors_odd
);

  import mamori_pkg::*;

  localparam logic [6:0] HALF_ONES = 7'd32;

  logic [6:0] deskew_target;

  // Deskew runs
  logic [7:0] run_value;
  logic [6:0] run_start;
  logic [7:0] best_value;
  logic [6:0] best_start;
  logic [6:0] best_length;
  logic       best_valid;
  logic [6:0] edge_length;
  logic       edge_valid;
  logic [7:0] error_sum;
  logic [6:0] run_length;

  // Vref windows and crossings
  logic [5:0] window_even;
  logic [5:0] window_odd;
  logic [5:0] chosen_even;
  logic [5:0] chosen_odd;
  logic [6:0] distance_even;
  logic [6:0] distance_odd;
  logic [6:0] best_distance_even;
  logic [6:0] best_distance_odd;
  logic [4:0] first_even;
  logic [4:0] last_even;
  logic [4:0] first_odd;
  logic [4:0] last_odd;
  logic       high_even;
  logic       low_even;
  logic       high_odd;
  logic       low_odd;
  logic [4:0] cross_even;
  logic [4:0] cross_odd;
  logic       below_even;
  logic       below_odd;

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  function automatic logic [5:0] window_start(input logic [5:0] centre);
    if (centre < 6'd16)      return 6'd0;
    else if (centre > 6'd48) return 6'd32;
    else                     return centre - 6'd16;
  endfunction

  function automatic logic [5:0] clamp_offset(input logic [5:0] code, input logic [6:0] index);
    logic signed [7:0] moved;
    moved = $signed({2'b00, code}) + $signed({1'b0, index}) - 8'sd2;
    if (moved < 0)        return 6'd0;
    else if (moved > 63)  return 6'd63;
    else                  return moved[5:0];
  endfunction

  function automatic logic [6:0] distance(input logic [6:0] ones);
    return ones >= HALF_ONES ? ones - HALF_ONES : HALF_ONES - ones;
  endfunction

  // Partial counts lie at the crossing, and the centre of the codes nearest
  // half ones is taken. Noiseless decisions give 0 or 64 ones at every code,
  // so every code ties, and the first code below half ones is taken.
  function automatic logic [4:0] vref_pick(input logic [6:0] best, input logic [4:0] first,
                                           input logic [4:0] last, input logic [4:0] crossing);
    return best < HALF_ONES ? 5'((6'(first) + 6'(last)) >> 1) : crossing;
  endfunction

  function automatic logic [15:0] add_saturating(input logic [15:0] total, input logic [6:0] errors);
    logic [16:0] sum;
    sum = {1'b0, total} + {10'd0, errors};
    return sum[16] ? 16'hFFFF : sum[15:0];
  endfunction

  assign error_sum     = {1'b0, errors_even} + {1'b0, errors_odd};
  assign run_length    = result_index - run_start;
  assign distance_even = distance(ones_even);
  assign distance_odd  = distance(ones_odd);
  assign ramping       = deskew_code != deskew_target;

  // ---------------------------------------------------------------------------
  // Deskew ramp
  // ---------------------------------------------------------------------------

  // Every deskew change is a single step a word, because a jump of many codes
  // shortens a clock pulse in the chain and can slip the demux dividers.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                           deskew_code <= 7'd0;
    else if (deskew_code < deskew_target) deskew_code <= deskew_code + 7'd1;
    else if (deskew_code > deskew_target) deskew_code <= deskew_code - 7'd1;
  end

  // ---------------------------------------------------------------------------
  // Training steps
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      deskew_target      <= 7'd0;
      vref_even          <= 6'd32;
      vref_odd           <= 6'd32;
      deskew_ok          <= 1'b0;
      vref_ok            <= 1'b0;
      trim_even          <= 6'd0;
      trim_odd           <= 6'd0;
      window_even        <= 6'd16;
      window_odd         <= 6'd16;
      chosen_even        <= 6'd32;
      chosen_odd         <= 6'd32;
      map_even           <= 5'd0;
      map_odd            <= 5'd0;
      crossing_even      <= 1'b0;
      crossing_odd       <= 1'b0;
      test_errors_even   <= 16'd0;
      test_errors_odd    <= 16'd0;
      run_value          <= 8'd0;
      run_start          <= 7'd0;
      best_value         <= 8'd0;
      best_start         <= 7'd0;
      best_length        <= 7'd0;
      best_valid         <= 1'b0;
      edge_length        <= 7'd0;
      edge_valid         <= 1'b0;
      best_distance_even <= 7'd127;
      best_distance_odd  <= 7'd127;
      first_even         <= 5'd0;
      last_even          <= 5'd0;
      first_odd          <= 5'd0;
      last_odd           <= 5'd0;
      high_even          <= 1'b0;
      low_even           <= 1'b0;
      high_odd           <= 1'b0;
      low_odd            <= 1'b0;
      cross_even         <= 5'd0;
      cross_odd          <= 5'd0;
      below_even         <= 1'b0;
      below_odd          <= 1'b0;
    end else if (write) begin
      deskew_target <= write_deskew;
      vref_even     <= write_vref_even;
      vref_odd      <= write_vref_odd;
    end else begin
      case (step)

        // Pre-trim, a binary search from the top bit down
        STEP_TRIM: begin
          if (begin_step) begin
            trim_even <= 6'd0;
            trim_odd  <= 6'd0;
          end
          if (apply) begin
            vref_even <= trim_even | (6'd1 << apply_index[2:0]);
            vref_odd  <= trim_odd  | (6'd1 << apply_index[2:0]);
          end
          if (result) begin
            if (ones_even > HALF_ONES) trim_even <= trim_even | (6'd1 << result_index[2:0]);
            if (ones_odd  > HALF_ONES) trim_odd  <= trim_odd  | (6'd1 << result_index[2:0]);
          end
          if (finish) begin
            vref_even   <= trim_even;
            vref_odd    <= trim_odd;
            window_even <= window_start(trim_even);
            window_odd  <= window_start(trim_odd);
          end
        end

        // Deskew sweep, centre of the longest run of lowest count
        STEP_DESKEW: begin
          if (begin_step) begin
            deskew_target <= 7'd0;
            best_valid    <= 1'b0;
            edge_valid    <= 1'b0;
            deskew_ok     <= 1'b0;
          end
          if (apply) deskew_target <= apply_index;
          if (result) begin
            if (result_index == 7'd0) begin
              run_start <= 7'd0;
              run_value <= error_sum;
            end else if (error_sum != run_value) begin
              // A run that starts at code 0 touches the end of the range
              if (run_start != 7'd0 && (!best_valid || run_value < best_value
                  || (run_value == best_value && run_length > best_length))) begin
                best_valid  <= 1'b1;
                best_value  <= run_value;
                best_start  <= run_start;
                best_length <= run_length;
              end
              if (run_start == 7'd0 && run_value == 8'd0) begin
                edge_valid  <= 1'b1;
                edge_length <= run_length;
              end
              run_start <= result_index;
              run_value <= error_sum;
            end
          end
          // The run still open at code 127 touches the other end. An eye that
          // nearly fills the UI can show a single crossing in the range, and
          // then no error-free run stays clear of both ends. The longer
          // error-free end run is then kept, centred on its visible part,
          // which lies at least half its length from that crossing, rather
          // than an inner run with errors.
          if (finish) begin
            if (best_valid && best_value == 8'd0) begin
              deskew_ok     <= 1'b1;
              deskew_target <= best_start + ((best_length - 7'd1) >> 1);
            end else if (run_value == 8'd0 && run_start != 7'd0
                         && (!edge_valid || 7'd127 - run_start >= edge_length)) begin
              deskew_ok     <= 1'b1;
              deskew_target <= run_start + ((7'd127 - run_start) >> 1);
            end else if (edge_valid) begin
              deskew_ok     <= 1'b1;
              deskew_target <= (edge_length - 7'd1) >> 1;
            end else begin
              deskew_ok <= best_valid;
              if (best_valid) deskew_target <= best_start + ((best_length - 7'd1) >> 1);
            end
          end
        end

        // Vref sweep, the code nearest half ones
        STEP_VREF: begin
          if (begin_step) begin
            vref_even          <= window_even;
            vref_odd           <= window_odd;
            best_distance_even <= 7'd127;
            best_distance_odd  <= 7'd127;
            high_even          <= 1'b0;
            low_even           <= 1'b0;
            high_odd           <= 1'b0;
            low_odd            <= 1'b0;
            below_even         <= 1'b0;
            below_odd          <= 1'b0;
          end
          if (apply) begin
            vref_even <= window_even + {1'b0, apply_index[4:0]};
            vref_odd  <= window_odd  + {1'b0, apply_index[4:0]};
          end
          if (result) begin
            if (distance_even < best_distance_even) begin
              best_distance_even <= distance_even;
              first_even         <= result_index[4:0];
              last_even          <= result_index[4:0];
            end else if (distance_even == best_distance_even) begin
              last_even <= result_index[4:0];
            end
            if (distance_odd < best_distance_odd) begin
              best_distance_odd <= distance_odd;
              first_odd         <= result_index[4:0];
              last_odd          <= result_index[4:0];
            end else if (distance_odd == best_distance_odd) begin
              last_odd <= result_index[4:0];
            end
            if (ones_even >= HALF_ONES) high_even <= 1'b1;
            if (ones_even <= HALF_ONES) low_even  <= 1'b1;
            if (ones_odd  >= HALF_ONES) high_odd  <= 1'b1;
            if (ones_odd  <= HALF_ONES) low_odd   <= 1'b1;
            if (ones_even < HALF_ONES && !below_even) begin
              cross_even <= result_index[4:0];
              below_even <= 1'b1;
            end
            if (ones_odd < HALF_ONES && !below_odd) begin
              cross_odd <= result_index[4:0];
              below_odd <= 1'b1;
            end
          end
          if (finish) begin
            chosen_even   <= window_even + 6'(vref_pick(best_distance_even, first_even, last_even, cross_even));
            chosen_odd    <= window_odd  + 6'(vref_pick(best_distance_odd,  first_odd,  last_odd,  cross_odd));
            vref_even     <= window_even + 6'(vref_pick(best_distance_even, first_even, last_even, cross_even));
            vref_odd      <= window_odd  + 6'(vref_pick(best_distance_odd,  first_odd,  last_odd,  cross_odd));
            crossing_even <= high_even && low_even;
            crossing_odd  <= high_odd  && low_odd;
          end
        end

        // Window check at the chosen code and two codes either side
        STEP_CHECK: begin
          if (begin_step) begin
            vref_even <= clamp_offset(chosen_even, 7'd0);
            vref_odd  <= clamp_offset(chosen_odd,  7'd0);
            map_even  <= 5'd0;
            map_odd   <= 5'd0;
            vref_ok   <= 1'b0;
          end
          if (apply) begin
            vref_even <= clamp_offset(chosen_even, apply_index);
            vref_odd  <= clamp_offset(chosen_odd,  apply_index);
          end
          if (result) begin
            map_even[result_index[2:0]] <= errors_even == 7'd0;
            map_odd[result_index[2:0]]  <= errors_odd  == 7'd0;
          end
          if (finish) begin
            vref_even <= chosen_even;
            vref_odd  <= chosen_odd;
            vref_ok   <= crossing_even && crossing_odd && map_even[2] && map_odd[2];
          end
        end

        // PRBS test totals
        STEP_READY: begin
          if (begin_step) begin
            test_errors_even <= 16'd0;
            test_errors_odd  <= 16'd0;
          end
          if (result) begin
            test_errors_even <= add_saturating(test_errors_even, errors_even);
            test_errors_odd  <= add_saturating(test_errors_odd,  errors_odd);
          end
        end

        default: ;
      endcase
    end
  end

endmodule
