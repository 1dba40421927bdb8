// Real-number model of the SCUPL port voltage, outp - outn in volts.
//
// Every falling clock edge samples data. A '1' launches a pulse at
// t_launch = t_fall + launch_s, a '0' the same pulse scaled by leakage, and
// pulses add. With tau = t - t_launch, the envelope grows as the amplitude
// equation of an oscillator that compresses at limit_v,
//   a(tau) = limit_v / sqrt(1 + (limit_v^2 / kick_v^2 - 1) exp(-2 tau / growth_s)),
// until enable_s, then decays,
//   a(tau) = a(enable_s) exp(-(tau - enable_s) / decay_s),
// on the carrier sin(2 pi fc_hz tau).

`timescale 1ps / 1fs

module scupl_pulse (
    input  logic clk,
    input  logic data,
    output real  port
);

  localparam real PI = 3.14159265358979323846;
  localparam real SECONDS_PER_UNIT = 1e-12;
  localparam real DEFAULT_STEP_S = 20e-12;

  // A pulse is dropped this many decay constants after its enable ends.
  // exp(-40) takes even a 1 V peak below 1e-17 V.
  localparam real RINGING_DECAYS = 40.0;

  // pulse parameters, SI units
  real fc_hz;
  real kick_v;
  real limit_v;
  real growth_s;
  real enable_s;
  real decay_s;
  real leakage;
  real launch_s;

  // port evaluation grid
  real step_s;

  // derived
  real start_ratio;
  real enable_peak;
  real lifetime;
  bit  ready = 1'b0;

  // pulses still ringing, oldest first
  real launch_time[$];
  real launch_scale[$];

  function automatic bit is_number(string text);
    int  position = 0;
    int  digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  // $value$plusargs with %f reads "abc" as 0, so the text is checked first.
  task automatic read_real(input string name, output real value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "missing plusarg +%s=", name);
    if (!is_number(text) || $sscanf(text, "%f", value) != 1)
      $fatal(1, "plusarg +%s=%s is not a number", name, text);
  endtask

  task automatic require_positive(input string name, input real value);
    if (!(value > 0.0)) $fatal(1, "plusarg +%s=%g must be positive", name, value);
  endtask

  task automatic require_not_negative(input string name, input real value);
    if (!(value >= 0.0)) $fatal(1, "plusarg +%s=%g must not be negative", name, value);
  endtask

  function automatic real growth(real tau);
    return limit_v / $sqrt(1.0 + start_ratio * $exp(-2.0 * tau / growth_s));
  endfunction

  function automatic real envelope(real tau);
    if (tau < enable_s) return growth(tau);
    return enable_peak * $exp(-(tau - enable_s) / decay_s);
  endfunction

  function automatic real now_s();
    return $realtime * SECONDS_PER_UNIT;
  endfunction

  function automatic real voltage(real time_s);
    real total = 0.0;
    real tau;
    while (launch_time.size() > 0 && time_s - launch_time[0] > lifetime) begin
      void'(launch_time.pop_front());
      void'(launch_scale.pop_front());
    end
    foreach (launch_time[index]) begin
      tau = time_s - launch_time[index];
      if (tau >= 0.0) total += launch_scale[index] * envelope(tau) * $sin(2.0 * PI * fc_hz * tau);
    end
    return total;
  endfunction

  initial begin
    read_real("fc_hz", fc_hz);
    read_real("kick_v", kick_v);
    read_real("limit_v", limit_v);
    read_real("growth_s", growth_s);
    read_real("enable_s", enable_s);
    read_real("decay_s", decay_s);
    read_real("leakage", leakage);
    read_real("launch_s", launch_s);
    step_s = DEFAULT_STEP_S;
    if ($test$plusargs("step_s=")) read_real("step_s", step_s);

    require_positive("fc_hz", fc_hz);
    require_positive("kick_v", kick_v);
    require_positive("limit_v", limit_v);
    require_positive("growth_s", growth_s);
    require_not_negative("enable_s", enable_s);
    require_positive("decay_s", decay_s);
    require_not_negative("leakage", leakage);
    require_not_negative("launch_s", launch_s);
    require_positive("step_s", step_s);

    start_ratio = limit_v * limit_v / (kick_v * kick_v) - 1.0;
    enable_peak = growth(enable_s);
    lifetime = enable_s + RINGING_DECAYS * decay_s;
    ready = 1'b1;

    forever begin
      port = voltage(now_s());
      #(step_s / SECONDS_PER_UNIT);
    end
  end

  always @(negedge clk) begin
    if (!ready) $fatal(1, "falling clock edge before the parameters are read");
    if (data) begin
      launch_time.push_back(now_s() + launch_s);
      launch_scale.push_back(1.0);
    end else if (leakage > 0.0) begin
      launch_time.push_back(now_s() + launch_s);
      launch_scale.push_back(leakage);
    end
  end

endmodule
