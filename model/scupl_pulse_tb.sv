`timescale 1ps / 1fs

module scupl_pulse_tb;

  localparam real SECONDS_PER_UNIT = 1e-12;
  localparam real FEMTOSECOND = 1e-15;
  localparam real BIT_PERIOD_S = 2e-9;
  localparam real FIRST_FALL_S = 1e-9;
  localparam real TAIL_S = 2e-9;
  localparam real DEFAULT_STEP_S = 20e-12;
  localparam int  PRBS_PERIOD = 32767;
  localparam longint MAGIC = 64'h5641_574C_5055_4353;  // "SCUPLWAV"

  // The model updates its port on the same grid, so each sample is taken a
  // femtosecond later, after that update.
  localparam real SAMPLE_OFFSET = 0.001;

  logic clk = 1'b1;
  logic data = 1'b0;
  real  port;

  scupl_pulse pulse (
      .clk (clk),
      .data(data),
      .port(port)
  );

  string  pattern;
  string  out_path;
  string  bits_path;
  int     prbs_bits;
  real    step_s;
  bit     bits[];
  longint sample_count;

  function automatic real read_step();
    string text;
    real value;
    if (!$value$plusargs("step_s=%s", text)) return DEFAULT_STEP_S;
    if (pulse.is_number(text) == 0 || $sscanf(text, "%f", value) != 1 || !(value > 0.0))
      $fatal(1, "plusarg +step_s=%s is not a positive number", text);
    // delays round to the femtosecond, which the header's step must match
    if ($floor(value / FEMTOSECOND + 0.5) - value / FEMTOSECOND > 1e-6
        || value / FEMTOSECOND - $floor(value / FEMTOSECOND + 0.5) > 1e-6)
      $fatal(1, "plusarg +step_s=%s is not a whole number of femtoseconds", text);
    return value;
  endfunction

  // x^15 + x^14 + 1, seed all ones
  task automatic make_prbs15(input int count);
    logic [14:0] state = '1;
    bits = new[count];
    for (int index = 0; index < count; index++) begin
      bits[index] = state[14];
      state = {state[13:0], state[14] ^ state[13]};
    end
  endtask

  task automatic make_pattern(input string text);
    if (text.len() == 0) $fatal(1, "plusarg +pattern= is empty");
    bits = new[text.len()];
    foreach (bits[index]) begin
      if (text[index] == "1") bits[index] = 1'b1;
      else if (text[index] == "0") bits[index] = 1'b0;
      else $fatal(1, "plusarg +pattern= holds '%s' at bit %0d", text.substr(index, index), index);
    end
  endtask

  task automatic write_bits(input string path);
    int file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot open %s", path);
    foreach (bits[index]) $fwrite(file, "%0d", bits[index]);
    $fwrite(file, "\n");
    $fclose(file);
  endtask

  // 500 MHz, falling edges at 1 ns + k 2 ns. The clock stays high after the
  // last slot, so no falling edge launches a '0' beyond the pattern.
  task automatic drive_clock();
    repeat (2 * bits.size()) #(0.5 * BIT_PERIOD_S / SECONDS_PER_UNIT) clk = ~clk;
  endtask

  // NRZ data, changing in the middle of each low clock phase, low after the last bit
  task automatic drive_data();
    data = bits[0];
    #((FIRST_FALL_S + 0.25 * BIT_PERIOD_S) / SECONDS_PER_UNIT);
    for (int index = 1; index < bits.size(); index++) begin
      data = bits[index];
      #(BIT_PERIOD_S / SECONDS_PER_UNIT);
    end
    data = 1'b0;
  endtask

  // Little-endian file of the eight bytes "SCUPLWAV", the step in seconds
  // (float64), the sample count (uint64), then the port voltage in volts
  // (float64) at t = 0, step, 2 step, ...
  task automatic record(input string path);
    int  file;
    real end_s = FIRST_FALL_S + bits.size() * BIT_PERIOD_S + TAIL_S;
    sample_count = longint'($ceil(end_s / step_s - 1e-6)) + 1;
    file = $fopen(path, "wb");
    if (file == 0) $fatal(1, "cannot open %s", path);
    $fwrite(file, "%u", MAGIC);
    $fwrite(file, "%u", $realtobits(step_s));
    $fwrite(file, "%u", sample_count);
    #(SAMPLE_OFFSET);
    for (longint index = 0; index < sample_count; index++) begin
      $fwrite(file, "%u", $realtobits(port));
      #(step_s / SECONDS_PER_UNIT);
    end
    $fclose(file);
  endtask

  initial begin
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "missing plusarg +out=");
    step_s = read_step();

    if ($value$plusargs("pattern=%s", pattern)) begin
      if ($test$plusargs("prbs_bits=")) $fatal(1, "give +pattern= or +prbs_bits=, not both");
      make_pattern(pattern);
    end else begin
      prbs_bits = PRBS_PERIOD;
      if ($test$plusargs("prbs_bits=") && (!$value$plusargs("prbs_bits=%d", prbs_bits) || prbs_bits < 1))
        $fatal(1, "plusarg +prbs_bits= is not a positive count");
      make_prbs15(prbs_bits);
    end
    if ($value$plusargs("bits_out=%s", bits_path)) write_bits(bits_path);

    fork
      drive_clock();
      drive_data();
    join_none
    record(out_path);
    $finish;
  end

endmodule
