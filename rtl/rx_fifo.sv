// -----------------------------------------------------------------------------
// rx_fifo.sv    Elastic FIFO and 8:16 gearbox of one receive lane
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rx_fifo (
  // Write side, bit clock
  input  logic        bit_clk,
  input  logic        rst_n,
  input  logic        release_pointers,
  input  logic [7:0]  bit_q,

  // Read side, forwarded clock
  input  logic        read_clk,
  input  logic        read_rst_n,
  input  logic        read_release,
  output logic [15:0] read_word,
  output logic        running
);

  logic       write_rst_n;
  logic       write_release;
  logic [1:0] write_address;
  logic [1:0] write_gray;
  logic [7:0] entries [4];

  logic [1:0] pointer_gray;
  logic [1:0] pointer;
  logic [1:0] pointer_last;
  logic [1:0] read_address;

  // ---------------------------------------------------------------------------
  // Write side
  // ---------------------------------------------------------------------------

  reset_sync sync_reset_bit (
    .clk          (bit_clk),
    .rst_n        (rst_n),
    .rst_n_synced (write_rst_n)
  );

  sync_level sync_release_bit (
    .clk    (bit_clk),
    .rst_n  (write_rst_n),
    .level  (release_pointers),
    .synced (write_release)
  );

  always_ff @(posedge bit_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      write_address <= 2'd0;
      write_gray    <= 2'd0;
      for (int entry = 0; entry < 4; entry++) entries[entry] <= 8'd0;
    end else begin
      entries[write_address] <= bit_q;
      if (write_release) begin
        write_address <= write_address + 2'd1;
        write_gray    <= (write_address + 2'd1) ^ ((write_address + 2'd1) >> 1);
      end else begin
        write_address <= 2'd0;
        write_gray    <= 2'd0;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Read side
  // ---------------------------------------------------------------------------

  sync_level #(.WIDTH(2)) sync_write_pointer (
    .clk    (read_clk),
    .rst_n  (read_rst_n),
    .level  (write_gray),
    .synced (pointer_gray)
  );

  assign pointer = {pointer_gray[1], pointer_gray[1] ^ pointer_gray[0]};

  // The synchronised pointer is the write count of two read cycles back,
  // and six writes have passed when the pair it sets is sampled. Starting the
  // pair three entries on reads the two entries written before the latest
  // one, which keeps every write at least 4 ns from the sampling edge.
  always_ff @(posedge read_clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      pointer_last <= 2'd0;
      read_address <= 2'd0;
      running      <= 1'b0;
      read_word    <= 16'd0;
    end else begin
      pointer_last <= pointer;
      if (!read_release) begin
        running      <= 1'b0;
        read_address <= 2'd0;
      end else if (!running) begin
        if (pointer != pointer_last) begin
          running      <= 1'b1;
          read_address <= pointer + 2'd3;
        end
      end else begin
        read_address <= read_address + 2'd2;
      end
      read_word <= {entries[read_address + 2'd1], entries[read_address]};
    end
  end

endmodule
