// =============================================================================
// model_slice_top.sv    Test top of slice_model for the model tests
// =============================================================================

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module model_slice_top;

  localparam int BITS = 16;

  logic                  tx_clk250, tx_clk125;
  logic [BITS-1:0][7:0]  tx_d;
  logic [2:0]            tx_pre;
  logic [4:0]            tx_post;
  logic                  fwd_clk250, fwd_clk125;
  logic [BITS-1:0]       bit_clk;
  logic [BITS-1:0][7:0]  bit_q;
  logic [BITS-1:0][6:0]  deskew_code;
  logic [BITS-1:0][5:0]  vref_even;
  logic [BITS-1:0][5:0]  vref_odd;

  slice_model #(.BITS(BITS)) model (
    .tx_clk250, .tx_clk125, .tx_d, .tx_pre, .tx_post,
    .fwd_clk250, .fwd_clk125, .bit_clk, .bit_q,
    .deskew_code, .vref_even, .vref_odd
  );

  // ===========================================================================
  // PRBS7 words, one generator a bit
  // ===========================================================================

  logic [6:0] state[BITS];
  int         words_sent = 0;

  function automatic logic [7:0] next_word(int bit_index);
    logic [7:0] word;
    for (int position = 0; position < 8; position++) begin
      logic fresh = state[bit_index][6] ^ state[bit_index][5];
      state[bit_index] = {state[bit_index][5:0], fresh};
      word[position] = fresh;
    end
    return word;
  endfunction

  task automatic load_word();
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      tx_d[bit_index] = next_word(bit_index);
    words_sent++;
  endtask

  always @(negedge tx_clk250)
    load_word();

  // ===========================================================================
  // Edge counts and the received words of one bit
  // ===========================================================================

  int tx_edges = 0, fwd_edges = 0, bit_edges = 0;
  int watched = 7;
  int log_handle = 0;

  always @(posedge tx_clk250) tx_edges++;
  always @(posedge fwd_clk250) fwd_edges++;

  for (genvar bit_index = 0; bit_index < BITS; bit_index++) begin : count_words
    always @(posedge bit_clk[bit_index]) bit_edges++;
  end

  always @(posedge bit_clk[watched])
    if (log_handle != 0)
      $fwrite(log_handle, "word %0.3f %02x\n", $realtime, bit_q[watched]);

  // ===========================================================================
  // Run
  // ===========================================================================

  initial begin
    int    code, vref, pre, post, stop_ns, jump_ns;
    string log_path;

    if (!$value$plusargs("code=%d", code)) code = 0;
    if (!$value$plusargs("vref=%d", vref)) vref = 32;
    if (!$value$plusargs("pre=%d", pre)) pre = 0;
    if (!$value$plusargs("post=%d", post)) post = 0;
    if (!$value$plusargs("stop_ns=%d", stop_ns)) stop_ns = 1000;
    if (!$value$plusargs("jump_ns=%d", jump_ns)) jump_ns = -1;
    if ($value$plusargs("words=%s", log_path)) begin
      log_handle = $fopen(log_path, "w");
      if (log_handle == 0)
        $fatal(1, "cannot write %s", log_path);
    end

    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      state[bit_index] = 7'(bit_index * 9 + 1);
      deskew_code[bit_index] = 7'(code);
      vref_even[bit_index] = 6'(vref);
      vref_odd[bit_index] = 6'(vref);
    end
    tx_pre = 3'(pre);
    tx_post = 5'(post);
    load_word();

    if (jump_ns >= 0) begin
      #(jump_ns * 1000.0);
      deskew_code[3] = deskew_code[3] + 7'd2;
      #((stop_ns - jump_ns) * 1000.0);
    end else begin
      #(stop_ns * 1000.0);
    end

    $display("edges tx %0d fwd %0d bit %0d", tx_edges, fwd_edges, bit_edges);
    $display("failures %0d", model.assertion_failures);
    if (log_handle != 0)
      $fclose(log_handle);
    $finish;
  end

endmodule
