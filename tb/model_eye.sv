// =============================================================================
// model_eye.sv    Slicer-input waveform of the model on given bits
// =============================================================================

`timescale 1ps/1fs

module model_eye;
  import model_pkg::*;

  localparam int LINES = 3;

  model_params  params;
  model_channel channel;
  string        pattern[LINES];

  function automatic string plusarg(string name);
    string value;
    if (!$value$plusargs({name, "=%s"}, value))
      $fatal(1, "model_eye: +%s=... is missing", name);
    return value;
  endfunction

  function automatic int whole_plusarg(string name);
    string text = plusarg(name);
    if (!is_whole(text))
      $fatal(1, "model_eye: +%s=%s is not a whole number", name, text);
    return text.atoi();
  endfunction

  // ===========================================================================
  // Bit file
  // ===========================================================================

  // Victim, aggressor a and aggressor b, one line each, bit 0 first
  function automatic void read_bits(string path);
    text_reader reader = new(path, "bit file");
    token_list  tokens;
    string      text;
    for (int line = 0; line < LINES; line++) begin
      tokens = reader.next();
      if (tokens.size() == 0)
        $fatal(1, "%s:%0d: file ends before the %s bits", path, reader.line_number + 1,
               line == 0 ? "victim" : line == 1 ? "aggressor a" : "aggressor b");
      if (tokens.size() != 1)
        reader.fail($sformatf("one string of 0 and 1 expected, found %0d", tokens.size()));
      text = tokens[0];
      for (int index = 0; index < text.len(); index++)
        if (text[index] != "0" && text[index] != "1")
          reader.fail($sformatf("'%s' at position %0d is not 0 or 1",
                                text.substr(index, index), index));
      pattern[line] = text;
      if (text.len() != pattern[0].len())
        reader.fail($sformatf("%0d bits where the victim has %0d", text.len(),
                              pattern[0].len()));
    end
    tokens = reader.next();
    if (tokens.size() > 0)
      reader.fail("more than three lines of bits");
    reader.close();
  endfunction

  // Zeros before bit 0 and after the last bit
  function automatic bit bit_at(int line, int index);
    if (index < 0 || index >= pattern[line].len())
      return 0;
    return pattern[line][index] == "1";
  endfunction

  // ===========================================================================
  // Waveform and sampling instants
  // ===========================================================================

  initial begin
    string     params_path, bits_path, out_path;
    int        pre, post, code, bits, handle, launched;
    token_list problems;
    bit        truncated;
    real       instant_ps, voltage_v;

    params_path = plusarg("params");
    bits_path = plusarg("bits");
    out_path = plusarg("out");
    pre = whole_plusarg("pre");
    post = whole_plusarg("post");
    code = whole_plusarg("deskew");
    if (!legal_taps(pre, post))
      $fatal(1, "model_eye: tap code pre %0d post %0d is not legal", pre, post);
    if (code < 0 || code >= DELAY_CODES)
      $fatal(1, "model_eye: deskew code %0d is outside 0 to %0d", code, DELAY_CODES - 1);

    params = new(params_path);
    problems = params.check();
    channel = new(params, LINES, 0);
    if (channel.problem.len() > 0)
      problems.push_back(channel.problem);
    foreach (problems[index])
      $display("model_eye: %s", problems[index]);
    if (problems.size() > 0)
      $fatal(1, "model_eye: %0d problems in the parameter file", problems.size());

    read_bits(bits_path);
    bits = pattern[0].len();
    if (bits < 2)
      $fatal(1, "%s: at least 2 bits are needed, found %0d", bits_path, bits);

    handle = $fopen(out_path, "w");
    if (handle == 0)
      $fatal(1, "model_eye: cannot write %s", out_path);
    $fwrite(handle, "format mamori-model-eye 1\n");
    $fwrite(handle, "bits %0d\n", bits);

    // Bit n leaves at n UI, even bits with the clock's rising pad edge. A
    // data-path file has no clock, so no instant is written.
    $fwrite(handle, "samples_even %0d\n", params.clock_path ? (bits + 1) / 2 : 0);
    for (int index = 0; params.clock_path && index < bits; index += 2)
      $fwrite(handle, "%.4f\n", sampling_instant(index * params.ui_ps, params.clock_far_ps,
                                                 params.delay_even_ps[code], params.aperture_ps,
                                                 0.0));
    $fwrite(handle, "samples_odd %0d\n", params.clock_path ? bits / 2 : 0);
    for (int index = 1; params.clock_path && index < bits; index += 2)
      $fwrite(handle, "%.4f\n", sampling_instant(index * params.ui_ps, params.clock_far_ps,
                                                 params.delay_odd_ps[code], params.aperture_ps,
                                                 0.0));

    // Every line has sent zeros at these taps before bit 0
    for (int line = 0; line < LINES; line++)
      channel.drive(line, tap_level(pre, post, 0, 0, 0));

    $fwrite(handle, "wave %0d\n", $rtoi(bits * params.ui_ps));
    launched = 0;
    for (int step = 0; step < $rtoi(bits * params.ui_ps); step++) begin
      instant_ps = step;
      while (launched < bits && launched * params.ui_ps <= instant_ps) begin
        channel.launch(launched * params.ui_ps);
        for (int line = 0; line < LINES; line++)
          channel.drive(line, tap_level(pre, post, bit_at(line, launched - 1),
                                        bit_at(line, launched), bit_at(line, launched + 1)));
        launched++;
      end
      voltage_v = channel.slicer_input(0, 1, 2, instant_ps, truncated);
      if (truncated)
        $fatal(1, "model_eye: history too short at %0d ps", step);
      $fwrite(handle, "%0d %.7f\n", step, voltage_v);
    end
    $fwrite(handle, "end\n");
    $fclose(handle);
    $finish;
  end

endmodule
