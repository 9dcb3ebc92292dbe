// Invif model testbench: quadrature tones in, phasors and IRR out

module invif_tb;
  import invif_pkg::*;

  timeunit 1ns;
  timeprecision 1ps;

  localparam int MEASURE_PERIODS = 16;
  localparam int MAX_LINES = 10000;
  localparam int MAX_POINTS = 100000;
  localparam int MIN_STEPS_PER_PERIOD = 8;
  localparam int MAX_STEPS_PER_PERIOD = 2000000;

  // Three cascaded poles leave a t^2 exp(-t/tau) tail, and the image output
  // sits 40 dB or more below the drive. 32 time constants of the slowest
  // section put that tail near 1e-9 of the image, well under 1e-6.
  localparam real SETTLE_TIME_CONSTANTS = 32.0;

  typedef struct {
    real re;
    real im;
  } phasor_t;

  bit clk;
  logic reset = 1'b1;
  real f0_hz;
  section_t params [3];

  pair_t x_pos;
  pair_t dx_pos;
  pair_t x_neg;
  pair_t dx_neg;
  pair_t y_pos [3];
  pair_t y_neg [3];

  invif positive (.clk, .reset, .f0_hz, .params, .x(x_pos), .dx(dx_pos), .y(y_pos));
  invif negative (.clk, .reset, .f0_hz, .params, .x(x_neg), .dx(dx_neg), .y(y_neg));

  // one clock period per model step
  always #(STEP * 0.5e9) clk = ~clk;

  // Text helpers

  function automatic bit is_blank(byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic void split(string line, ref string tokens[$]);
    string token = "";
    tokens.delete();
    for (int position = 0; position < line.len(); position++) begin
      if (is_blank(line[position])) begin
        if (token.len() > 0) tokens.push_back(token);
        token = "";
      end else begin
        token = {token, string'(line[position])};
      end
    end
    if (token.len() > 0) tokens.push_back(token);
  endfunction

  // [+-] digits [. digits] [e [+-] digits], with at least one mantissa digit
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    for (; position < text.len() && is_digit(text[position]); position++) digits++;
    if (position < text.len() && text[position] == ".") begin
      position++;
      for (; position < text.len() && is_digit(text[position]); position++) digits++;
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      for (; position < text.len() && is_digit(text[position]); position++) exponent_digits++;
      if (exponent_digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic string last_field(string name);
    for (int position = name.len() - 1; position >= 0; position--)
      if (name[position] == ".") return name.substr(position + 1, name.len() - 1);
    return name;
  endfunction

  // Parameter file

  real value [string];
  int line_of [string];
  bit known [string];

  function automatic void list_names(ref string names[$]);
    string kinds [2] = '{"i", "q"};
    string units [3] = '{"gi", "gc1", "gc2"};
    string unit_fields [3] = '{"gm", "phase_deg", "go"};
    string node_fields [3] = '{"rl", "cp", "cn"};
    names.delete();
    names.push_back("f0_hz");
    for (int s = 1; s <= 3; s++)
      foreach (kinds[k]) begin
        foreach (units[u])
          foreach (unit_fields[f])
            names.push_back($sformatf("s%0d.%s.%s.%s", s, kinds[k], units[u], unit_fields[f]));
        foreach (node_fields[f])
          names.push_back($sformatf("s%0d.%s.%s", s, kinds[k], node_fields[f]));
      end
  endfunction

  // empty when the value is allowed
  function automatic string range_error(string name, real number);
    string field = last_field(name);
    if (field == "go") return (number >= 0.0) ? "" : "must be 0 or above";
    if (field == "phase_deg") return (number > -45.0 && number < 45.0) ? "" : "must be above -45 and below 45";
    return (number > 0.0) ? "" : "must be above 0";
  endfunction

  task automatic read_parameters(string file);
    int fd;
    int line_number = 0;
    string line;
    string tokens[$];
    string names[$];
    string name;
    string missing = "";
    real number;

    list_names(names);
    foreach (names[n]) known[names[n]] = 1'b1;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "invif_tb: cannot open parameter file '%s'", file);

    for (int count = 0; count <= MAX_LINES; count++) begin
      if (count == MAX_LINES) $fatal(1, "invif_tb: %s has more than %0d lines", file, MAX_LINES);
      if ($fgets(line, fd) == 0) break;
      line_number++;
      split(line, tokens);
      if (tokens.size() == 0 || tokens[0][0] == "#") continue;
      name = tokens[0];
      if (tokens.size() != 2)
        $fatal(1, "invif_tb: %s line %0d: expected 'name value', found %0d fields",
               file, line_number, tokens.size());
      if (!known.exists(name))
        $fatal(1, "invif_tb: %s line %0d: unknown name '%s'", file, line_number, name);
      if (line_of.exists(name))
        $fatal(1, "invif_tb: %s line %0d: duplicate name '%s' (first on line %0d)",
               file, line_number, name, line_of[name]);
      number = tokens[1].atoreal();
      if (!is_number(tokens[1]) || !is_finite(number))
        $fatal(1, "invif_tb: %s line %0d: value of '%s' is not a number: '%s'",
               file, line_number, name, tokens[1]);
      if (range_error(name, number) != "")
        $fatal(1, "invif_tb: %s line %0d: %s = %g %s",
               file, line_number, name, number, range_error(name, number));
      value[name] = number;
      line_of[name] = line_number;
    end
    $fclose(fd);

    foreach (names[n])
      if (!value.exists(names[n])) missing = {missing, " ", names[n]};
    if (missing != "") $fatal(1, "invif_tb: %s has no value for:%s", file, missing);
  endtask

  function automatic unit_t unit_from(string prefix);
    return '{gm: value[{prefix, ".gm"}], phase_deg: value[{prefix, ".phase_deg"}],
             go: value[{prefix, ".go"}]};
  endfunction

  function automatic integrator_t integrator_from(string prefix);
    return '{gi: unit_from({prefix, ".gi"}), gc1: unit_from({prefix, ".gc1"}),
             gc2: unit_from({prefix, ".gc2"}), rl: value[{prefix, ".rl"}],
             cp: value[{prefix, ".cp"}], cn: value[{prefix, ".cn"}]};
  endfunction

  // Plusargs

  function automatic real real_plusarg(string name, real fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!is_number(text) || !is_finite(text.atoreal()))
      $fatal(1, "invif_tb: +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  function automatic int count_plusarg(string name, int fallback, int lowest, int highest);
    string text;
    int number;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    number = text.atoi();
    if (text.len() == 0 || text.len() > 9 || $sformatf("%0d", number) != text ||
        number < lowest || number > highest)
      $fatal(1, "invif_tb: +%s=%s must be a whole number from %0d to %0d",
             name, text, lowest, highest);
    return number;
  endfunction

  // Phasors

  function automatic real magnitude(phasor_t z);
    return $sqrt(z.re * z.re + z.im * z.im);
  endfunction

  function automatic real irr_db(phasor_t wanted, phasor_t image);
    return 20.0 * $log10(magnitude(wanted) / magnitude(image));
  endfunction

  // Tones

  function automatic pair_t tone(real cosine, real sine, real scale, bit image, bit swap);
    pair_t p;
    p.i = scale * cosine;
    p.q = image ? -scale * sine : scale * sine;
    return swap ? '{i: p.q, q: p.i} : p;
  endfunction

  // One frequency

  // The phasors are a least-squares fit of a cos + b sin to each output over
  // the window. A linear section driven by a sampled tone settles to a
  // sampled tone of the same frequency, so the fit is exact over any window,
  // whole periods or not, and over whole periods it is the plain correlation.
  task automatic measure(input real steps_per_period, input int settle_periods, input int sections,
                         input bit swap, output phasor_t pos_i, output phasor_t pos_q,
                         output phasor_t neg_i, output phasor_t neg_q);
    longint settle_steps = longint'($ceil(settle_periods * steps_per_period));
    longint total_steps = settle_steps + longint'($ceil(MEASURE_PERIODS * steps_per_period));
    real w = 2.0 * PI / (steps_per_period * STEP);
    real angle_step = 2.0 * PI / steps_per_period;
    real cycles;
    real cosine;
    real sine;
    real reference_cosine;
    real reference_sine;
    real shift_cosine;
    real shift_sine;
    real sum_cc = 0.0;
    real sum_ss = 0.0;
    real sum_cs = 0.0;
    real sum_c [4] = '{0.0, 0.0, 0.0, 0.0};
    real sum_s [4] = '{0.0, 0.0, 0.0, 0.0};
    real out [4];
    real normal;
    phasor_t fitted [4];
    pair_t out_pos;
    pair_t out_neg;

    // Every section holds its input over a step, which delays the response
    // by half a step. We move the reference by the same amount, so the
    // phasors stay relative to the continuous cos(wt).
    shift_cosine = $cos(0.5 * sections * angle_step);
    shift_sine = $sin(0.5 * sections * angle_step);

    // inputs change and outputs are read on the falling edge, away from the update
    reset = 1'b1;
    @(negedge clk);
    reset = 1'b0;

    for (longint n = 0; n < total_steps; n++) begin
      cycles = n / steps_per_period;
      cosine = $cos(2.0 * PI * (cycles - $floor(cycles)));
      sine = $sin(2.0 * PI * (cycles - $floor(cycles)));
      x_pos = tone(cosine, sine, 1.0, 1'b0, swap);
      dx_pos = tone(-sine, cosine, w, 1'b0, swap);
      x_neg = tone(cosine, sine, 1.0, 1'b1, swap);
      dx_neg = tone(-sine, cosine, w, 1'b1, swap);

      if (n >= settle_steps) begin
        reference_cosine = cosine * shift_cosine + sine * shift_sine;
        reference_sine = sine * shift_cosine - cosine * shift_sine;
        out_pos = y_pos[sections - 1];
        out_neg = y_neg[sections - 1];
        out = '{out_pos.i, out_pos.q, out_neg.i, out_neg.q};
        sum_cc += reference_cosine * reference_cosine;
        sum_ss += reference_sine * reference_sine;
        sum_cs += reference_cosine * reference_sine;
        foreach (out[k]) begin
          sum_c[k] += out[k] * reference_cosine;
          sum_s[k] += out[k] * reference_sine;
        end
      end
      @(negedge clk);
    end

    // a cos + b sin is the phasor a - jb
    normal = sum_cc * sum_ss - sum_cs * sum_cs;
    foreach (fitted[k]) begin
      fitted[k].re = (sum_ss * sum_c[k] - sum_cs * sum_s[k]) / normal;
      fitted[k].im = -(sum_cc * sum_s[k] - sum_cs * sum_c[k]) / normal;
    end
    pos_i = fitted[0];
    pos_q = fitted[1];
    neg_i = fitted[2];
    neg_q = fitted[3];
  endtask

  // Run

  initial begin
    string params_file;
    string out_file;
    int sections;
    int points;
    int settle_override;
    bit swap;
    bit exact;
    real f_start;
    real f_stop;
    real slowest_rate;
    coefficients_t c;
    int out;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "invif_tb: +params=FILE is required");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "invif_tb: +out=FILE is required");
    sections = count_plusarg("sections", 3, 1, 3);
    swap = $test$plusargs("swap_iq");

    // +f_exact keeps each tone at the asked frequency; without it the tone
    // moves to the nearest whole number of steps per period
    exact = $test$plusargs("f_exact");

    // +settle_periods=K replaces the computed settling count (for tests)
    settle_override = count_plusarg("settle_periods", -1, 0, 1000000);

    // sweep, or one tone
    if ($test$plusargs("f_hz=")) begin
      if ($test$plusargs("f_start=") || $test$plusargs("f_stop=") || $test$plusargs("f_points="))
        $fatal(1, "invif_tb: +f_hz cannot be combined with a sweep");
      f_start = real_plusarg("f_hz", 2.0e6);
      f_stop = f_start;
      points = 1;
    end else if ($test$plusargs("f_start=") || $test$plusargs("f_stop=") || $test$plusargs("f_points=")) begin
      if (!($test$plusargs("f_start=") && $test$plusargs("f_stop=") && $test$plusargs("f_points=")))
        $fatal(1, "invif_tb: a sweep needs +f_start, +f_stop and +f_points");
      f_start = real_plusarg("f_start", 0.0);
      f_stop = real_plusarg("f_stop", 0.0);
      points = count_plusarg("f_points", 1, 1, MAX_POINTS);
    end else begin
      f_start = 2.0e6;
      f_stop = f_start;
      points = 1;
    end

    read_parameters(params_file);
    f0_hz = value["f0_hz"];
    for (int s = 0; s < 3; s++) begin
      params[s].i = integrator_from($sformatf("s%0d.i", s + 1));
      params[s].q = integrator_from($sformatf("s%0d.q", s + 1));
    end

    slowest_rate = 0.0;
    for (int s = 0; s < sections; s++) begin
      c = section_coefficients(params[s], f0_hz);
      if (!(c.decay_rate > 0.0))
        $fatal(1, "invif_tb: section %0d is unstable (its slowest pole grows at %g /s)",
               s + 1, -c.decay_rate);
      if (s == 0 || c.decay_rate < slowest_rate) slowest_rate = c.decay_rate;
    end

    out = $fopen(out_file, "w");
    if (out == 0) $fatal(1, "invif_tb: cannot write '%s'", out_file);
    $fdisplay(out, "# f_hz pos_i_re pos_i_im pos_q_re pos_q_im neg_i_re neg_i_im neg_q_re neg_q_im");

    for (int p = 0; p < points; p++) begin
      real f_asked;
      real f_used;
      real periods;
      real steps_per_period;
      int settle_periods;
      phasor_t pos_i;
      phasor_t pos_q;
      phasor_t neg_i;
      phasor_t neg_q;

      f_asked = (points == 1) ? f_start : f_start + (f_stop - f_start) * p / (points - 1);
      periods = 1.0 / (f_asked * STEP);
      if (!(f_asked > 0.0) || periods < MIN_STEPS_PER_PERIOD || periods > MAX_STEPS_PER_PERIOD)
        $fatal(1, "invif_tb: tone %g Hz is outside %g to %g Hz", f_asked,
               1.0 / (MAX_STEPS_PER_PERIOD * STEP), 1.0 / (MIN_STEPS_PER_PERIOD * STEP));
      steps_per_period = exact ? periods : real'(int'(periods));
      f_used = 1.0 / (steps_per_period * STEP);

      if (settle_override >= 0) settle_periods = settle_override;
      else settle_periods = int'($ceil(SETTLE_TIME_CONSTANTS / slowest_rate * f_used));

      measure(steps_per_period, settle_periods, sections, swap, pos_i, pos_q, neg_i, neg_q);

      $fdisplay(out, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e", f_used,
                pos_i.re, pos_i.im, pos_q.re, pos_q.im, neg_i.re, neg_i.im, neg_q.re, neg_q.im);
      $display("f_hz = %.9e settle_periods = %0d irr_i_db = %.6f irr_q_db = %.6f",
               f_used, settle_periods, irr_db(pos_i, neg_i), irr_db(pos_q, neg_q));
    end

    $fclose(out);
    $finish;
  end

endmodule
