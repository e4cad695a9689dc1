// pumdq real-number model: parameters, shared block equations and the eye measurements
package pumdq_model_pkg;

  // read margin estimate at 1e-12
  localparam real Q_BER = 7.03;
  localparam real SIGMA_RJ = 1.5e-12;
  localparam real SIGMA_NOISE = 1.0e-3;

  localparam int PRBS_PERIOD = 127;
  localparam int AGGRESSOR1_OFFSET = 37;
  localparam int AGGRESSOR2_OFFSET = 83;
  localparam real DRAM_OHM = 40.0;
  localparam real CHANNEL_DC_OHM = 3.0;
  localparam real WORD_CLOCK_PS = 2000.0;

  function automatic logic [6:0] prbs7_step(logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  function automatic logic [6:0] prbs7_advance(logic [6:0] state, int bits);
    for (int k = 0; k < bits; k++) state = prbs7_step(state);
    return state;
  endfunction

  // one PRBS7 period from the all-ones state, bit 0 first
  function automatic void prbs7_period(output bit bits[PRBS_PERIOD]);
    logic [6:0] state = 7'h7f;
    for (int k = 0; k < PRBS_PERIOD; k++) begin
      state = prbs7_step(state);
      bits[k] = state[0];
    end
  endfunction

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // decimal number with optional sign, fraction and exponent, nothing else
  function automatic bit is_number(string text);
    int k = 0;
    int digits = 0;
    int n = text.len();
    if (k < n && (text[k] == "+" || text[k] == "-")) k++;
    while (k < n && is_digit(text[k])) begin k++; digits++; end
    if (k < n && text[k] == ".") begin
      k++;
      while (k < n && is_digit(text[k])) begin k++; digits++; end
    end
    if (digits == 0) return 0;
    if (k < n && (text[k] == "e" || text[k] == "E")) begin
      k++;
      digits = 0;
      if (k < n && (text[k] == "+" || text[k] == "-")) k++;
      while (k < n && is_digit(text[k])) begin k++; digits++; end
      if (digits == 0) return 0;
    end
    return k == n;
  endfunction

  function automatic bit is_count(string text);
    if (text.len() == 0 || text.len() > 7) return 0;
    for (int k = 0; k < text.len(); k++) if (!is_digit(text[k])) return 0;
    return 1;
  endfunction

  class param_entry;
    real values[$];
    int line;
  endclass

  class pumdq_params;
    real ui, vdd, vddq, temp, pulse_dt;
    real write_base, read_base;
    real write_pulse[], write_xtalk1[], write_xtalk2[];
    real read_pulse[], read_xtalk1[], read_xtalk2[];
    int write_code, read_code;
    real leg_ohm[128];
    real vref_v[64];
    real vref_zq, vref_oh, zq_offset;
    real rzq;
    real rx_dq[], rx_vref[], rx_out[];
    real rx_tau, rx_delay;
    real vref_kick, vref_tau;
    int strobe_code[];
    real strobe_delay[4][$];
    real strobe_start[4][$];
    real sampler_aperture[4], sampler_offset[4];
    real arm_delay;

    // derived
    int ui_steps;
    real dt_ps;
    int dqs_flight_steps;

    // inputs met outside the rxamp table, clamped to its edge
    int rx_clamps;
    real rx_worst_excess;

    param_entry entries[string];
    string path;

    function string read_file(string file_path);
      int fd, line_number, got;
      string line, tokens[$], token;
      param_entry entry;
      path = file_path;
      entries.delete();
      fd = $fopen(file_path, "r");
      if (fd == 0) return $sformatf("cannot open parameter file %s", file_path);
      line_number = 0;
      while (!$feof(fd)) begin
        line = "";
        got = $fgets(line, fd);
        if (got == 0) break;
        line_number++;

        tokens.delete();
        token = "";
        for (int k = 0; k < line.len(); k++) begin
          if (is_space(line[k])) begin
            if (token.len() > 0) tokens.push_back(token);
            token = "";
          end else token = {token, string'(line[k])};
        end
        if (token.len() > 0) tokens.push_back(token);

        if (tokens.size() == 0 || tokens[0][0] == "#") continue;
        if (tokens.size() < 3)
          return $sformatf("%s line %0d: expected name, count and values", file_path, line_number);
        if (!is_count(tokens[1]))
          return $sformatf("%s line %0d: count '%s' of %s is not a whole number", file_path,
                           line_number, tokens[1], tokens[0]);
        if (tokens[1].atoi() != tokens.size() - 2)
          return $sformatf("%s line %0d: %s has %0d values where its count says %s", file_path,
                           line_number, tokens[0], tokens.size() - 2, tokens[1]);
        if (entries.exists(tokens[0]))
          return $sformatf("%s line %0d: %s given twice", file_path, line_number, tokens[0]);
        entry = new;
        entry.line = line_number;
        for (int k = 2; k < tokens.size(); k++) begin
          if (!is_number(tokens[k]))
            return $sformatf("%s line %0d: value '%s' of %s is not a number", file_path,
                             line_number, tokens[k], tokens[0]);
          entry.values.push_back(tokens[k].atoreal());
        end
        entries[tokens[0]] = entry;
      end
      $fclose(fd);
      return "";
    endfunction

    // first problem met, for the fetch helpers below
    string problem;

    function automatic bit fetch(string name, int count, output real values[$]);
      values.delete();
      if (problem != "") return 0;
      if (!entries.exists(name)) begin
        problem = $sformatf("%s: %s is missing", path, name);
        return 0;
      end
      if (count > 0 && entries[name].values.size() != count) begin
        problem = $sformatf("%s line %0d: %s has %0d values, the model needs %0d", path,
                            entries[name].line, name, entries[name].values.size(), count);
        return 0;
      end
      values = entries[name].values;
      return 1;
    endfunction

    function automatic real scalar(string name);
      real values[$];
      if (!fetch(name, 1, values)) return 0.0;
      return values[0];
    endfunction

    function automatic int whole(string name, int low, int high);
      real value = scalar(name);
      if (problem == "" && (value != $floor(value) || value < low || value > high))
        problem = $sformatf("%s: %s is %g, not a whole number from %0d to %0d", path, name,
                            value, low, high);
      return int'(value);
    endfunction

    function automatic void vector(string name, int count, ref real target[]);
      real values[$];
      void'(fetch(name, count, values));
      target = new[values.size()];
      foreach (values[k]) target[k] = values[k];
    endfunction

    function automatic void check(bit condition, string text);
      if (problem == "" && !condition) problem = {path, ": ", text};
    endfunction

    // Returns "" or the reason the file was refused.
    function string load(string file_path);
      real values[$];
      real dynamic[];
      problem = read_file(file_path);
      if (problem != "") return problem;

      ui = scalar("ui");
      vdd = scalar("vdd");
      vddq = scalar("vddq");
      temp = scalar("temp");
      pulse_dt = scalar("pulse_dt");
      write_base = scalar("write_base");
      read_base = scalar("read_base");
      write_code = whole("write_code", 1, 127);
      read_code = whole("read_code", 1, 127);
      vector("write_pulse", 0, write_pulse);
      vector("write_xtalk1", 0, write_xtalk1);
      vector("write_xtalk2", 0, write_xtalk2);
      vector("read_pulse", 0, read_pulse);
      vector("read_xtalk1", 0, read_xtalk1);
      vector("read_xtalk2", 0, read_xtalk2);
      vector("leg_ohm", 128, dynamic);
      foreach (dynamic[k]) leg_ohm[k] = dynamic[k];
      vector("vref_v", 64, dynamic);
      foreach (dynamic[k]) vref_v[k] = dynamic[k];
      vref_zq = scalar("vref_zq");
      vref_oh = scalar("vref_oh");
      zq_offset = scalar("zq_offset");
      vector("rx_dq", 0, rx_dq);
      vector("rx_vref", 0, rx_vref);
      vector("rx_out", rx_dq.size() * rx_vref.size(), rx_out);
      rx_tau = scalar("rx_tau");
      rx_delay = scalar("rx_delay");
      vref_kick = scalar("vref_kick");
      vref_tau = scalar("vref_tau");
      vector("strobe_code", 0, dynamic);
      strobe_code = new[dynamic.size()];
      foreach (dynamic[k]) begin
        strobe_code[k] = int'(dynamic[k]);
        check(dynamic[k] == $floor(dynamic[k]), "strobe_code holds a fraction");
      end
      for (int phase = 0; phase < 4; phase++) begin
        void'(fetch($sformatf("strobe_delay%0d", phase), strobe_code.size(), values));
        strobe_delay[phase] = values;
      end
      for (int phase = 0; phase < 4; phase++) begin
        void'(fetch($sformatf("strobe_start%0d", phase), phase == 0 ? 0 : strobe_start[0].size(), values));
        strobe_start[phase] = values;
      end
      vector("sampler_aperture", 4, dynamic);
      foreach (dynamic[k]) sampler_aperture[k] = dynamic[k];
      vector("sampler_offset", 4, dynamic);
      foreach (dynamic[k]) sampler_offset[k] = dynamic[k];
      arm_delay = scalar("arm_delay");
      if (problem != "") return problem;

      // ranges
      check(ui > 0 && pulse_dt > 0, "ui and pulse_dt must be positive");
      if (problem != "") return problem;
      ui_steps = int'(ui / pulse_dt);
      check(magnitude(ui / pulse_dt - ui_steps) < 1e-6, "ui is not a whole number of pulse_dt steps");
      check(pulse_dt >= 0.1e-12 && pulse_dt <= 5e-12, "pulse_dt outside 0.1 to 5 ps");
      check(write_pulse.size() >= ui_steps && read_pulse.size() >= ui_steps,
            "a pulse table is shorter than one UI");
      check(write_xtalk1.size() > 0 && write_xtalk2.size() > 0 && read_xtalk1.size() > 0
            && read_xtalk2.size() > 0, "a crosstalk table is empty");
      foreach (leg_ohm[k]) check(leg_ohm[k] > 0, "leg_ohm must be positive");
      check(rx_dq.size() >= 2 && rx_vref.size() >= 2, "the rxamp table needs two points each way");
      for (int k = 1; k < rx_dq.size(); k++) check(rx_dq[k] > rx_dq[k-1], "rx_dq is not ascending");
      for (int k = 1; k < rx_vref.size(); k++)
        check(rx_vref[k] > rx_vref[k-1], "rx_vref is not ascending");
      // vref and the rxamp table come from different runs, so their ends may differ a little
      foreach (vref_v[k])
        check(vref_v[k] >= rx_vref[0] - 1e-3 && vref_v[k] <= rx_vref[rx_vref.size()-1] + 1e-3,
              $sformatf("vref_v[%0d] lies more than 1 mV outside rx_vref", k));
      check(rx_tau >= 0 && rx_delay >= 0, "rx_tau and rx_delay must not be negative");
      check(vref_kick >= 0 && vref_kick < 0.5, "vref_kick must lie from 0 to 0.5");
      check(vref_tau >= pulse_dt && vref_tau <= 1e-6, "vref_tau must lie from pulse_dt to 1 us");
      for (int phase = 0; phase < 4; phase++)
        foreach (strobe_start[phase][k])
          check(magnitude(strobe_start[phase][k]) < ui, "a strobe start-up is a UI or more");
      check(strobe_code.size() >= 2 && strobe_code[0] == 0 && strobe_code[strobe_code.size()-1] == 127,
            "strobe_code must run from 0 to 127");
      for (int k = 1; k < strobe_code.size(); k++)
        check(strobe_code[k] > strobe_code[k-1], "strobe_code is not ascending");
      for (int phase = 0; phase < 4; phase++)
        foreach (strobe_delay[phase][k]) check(strobe_delay[phase][k] > 0, "a strobe delay is not positive");
      check(arm_delay >= 0, "arm_delay is negative");
      if (problem != "") return problem;

      dt_ps = pulse_dt * 1e12;
      dqs_flight_steps = 0;
      begin
        real peak = 0;
        foreach (read_pulse[k]) if (read_pulse[k] > peak) peak = read_pulse[k];
        check(peak > 0, "read_pulse never rises");
        for (int k = 0; k < read_pulse.size(); k++)
          if (read_pulse[k] >= peak / 2) begin dqs_flight_steps = k; break; end
      end
      rx_clamps = 0;
      rx_worst_excess = 0;
      return problem;
    endfunction

    // The ZQ case reads only the ZQ pad's parameters, and refuses any other name so that a
    // full parameter file given by mistake is not half used.
    function string load_zq(string file_path);
      real dynamic[];
      string allowed[$] = '{"vdd", "vddq", "temp", "rzq", "leg_ohm", "vref_zq", "zq_offset"};
      problem = read_file(file_path);
      if (problem != "") return problem;
      foreach (entries[name]) begin
        bit known = 0;
        foreach (allowed[k]) if (allowed[k] == name) known = 1;
        if (!known) return $sformatf("%s line %0d: %s is not a ZQ parameter", path, entries[name].line, name);
      end

      vdd = scalar("vdd");
      vddq = scalar("vddq");
      temp = scalar("temp");
      rzq = scalar("rzq");
      vector("leg_ohm", 128, dynamic);
      foreach (dynamic[k]) leg_ohm[k] = dynamic[k];
      vref_zq = scalar("vref_zq");
      zq_offset = scalar("zq_offset");
      if (problem != "") return problem;

      // ranges
      check(vdd > 0 && vddq > 0, "vdd and vddq must be positive");
      check(rzq > 0, "rzq must be positive");
      check(vref_zq > 0 && vref_zq < vddq, "vref_zq must lie between 0 and vddq");
      check(magnitude(zq_offset) < 0.05, "zq_offset is 50 mV or more");
      foreach (leg_ohm[k]) check(leg_ohm[k] > 0, "leg_ohm must be positive");
      if (problem != "") return problem;

      // The lanes stay idle in the ZQ case, but they still wait on the pulse grid.
      ui = 125e-12;
      pulse_dt = 1e-12;
      ui_steps = 125;
      dt_ps = 1.0;
      return problem;
    endfunction

    // delays and scales by code

    function automatic real strobe_delay_at(int phase, int code);
      int k = 1;
      real fraction;
      while (k < strobe_code.size() - 1 && strobe_code[k] < code) k++;
      fraction = real'(code - strobe_code[k-1]) / real'(strobe_code[k] - strobe_code[k-1]);
      return strobe_delay[phase][k-1] + fraction * (strobe_delay[phase][k] - strobe_delay[phase][k-1]);
    endfunction

    // Strobe instant of a sampler from its launching DQS edge (s), in the given round of four
    // edges after the burst's first rising one.
    function automatic real strobe_instant(int phase, int code, int round);
      real start = round < strobe_start[phase].size() ? strobe_start[phase][round] : 0.0;
      return strobe_delay_at(phase, code) + sampler_aperture[phase] + start;
    endfunction

    function automatic real read_scale(int code, bit terminated);
      real measured = leg_ohm[read_code] / 16.0;
      real fraction_ref = measured / (measured + DRAM_OHM + CHANNEL_DC_OHM);
      real odt;
      if (!terminated) return 1.0 / fraction_ref;
      odt = leg_ohm[code] / 16.0;
      return (odt / (odt + DRAM_OHM + CHANNEL_DC_OHM)) / fraction_ref;
    endfunction

    function automatic real write_scale(int code);
      return leg_ohm[write_code] / leg_ohm[code];
    endfunction

  endclass

  // rxamp DC output against dq at one vref, interpolated from the table
  class rx_curve;
    pumdq_params p;
    real out[];

    function new(pumdq_params parameters, real vref);
      int m = 1;
      int n = parameters.rx_dq.size();
      real fraction;
      p = parameters;
      while (m < p.rx_vref.size() - 1 && p.rx_vref[m] < vref) m++;
      fraction = (vref - p.rx_vref[m-1]) / (p.rx_vref[m] - p.rx_vref[m-1]);
      if (fraction < 0.0) fraction = 0.0;
      if (fraction > 1.0) fraction = 1.0;
      out = new[n];
      for (int k = 0; k < n; k++)
        out[k] = p.rx_out[(m-1)*n + k] + fraction * (p.rx_out[m*n + k] - p.rx_out[(m-1)*n + k]);
    endfunction

    // Inputs outside the table are held at its edge and counted.
    function real at(real dq);
      int n = p.rx_dq.size();
      int low = 0;
      int high = n - 1;
      if (dq <= p.rx_dq[0] || dq >= p.rx_dq[n-1]) begin
        real excess = dq <= p.rx_dq[0] ? p.rx_dq[0] - dq : dq - p.rx_dq[n-1];
        if (excess > 0) begin
          p.rx_clamps++;
          if (excess > p.rx_worst_excess) p.rx_worst_excess = excess;
        end
        return dq <= p.rx_dq[0] ? out[0] : out[n-1];
      end
      while (high - low > 1) begin
        int middle = (low + high) / 2;
        if (p.rx_dq[middle] <= dq) low = middle;
        else high = middle;
      end
      return out[low] + (dq - p.rx_dq[low]) / (p.rx_dq[high] - p.rx_dq[low]) * (out[high] - out[low]);
    endfunction
  endclass

  // rxamp delay and single pole, stepped on the pulse grid
  class rx_filter;
    real history[];
    int length, newest;
    real delay_steps, alpha, state, last_input;

    function new(pumdq_params p);
      delay_steps = p.rx_delay / p.pulse_dt;
      length = int'($ceil(delay_steps)) + 4;
      history = new[length];
      newest = 0;
      alpha = p.rx_tau > 0 ? $exp(-p.pulse_dt / p.rx_tau) : 0.0;
      reset(0.0);
    endfunction

    function void reset(real value);
      foreach (history[k]) history[k] = value;
      state = value;
      last_input = value;
    endfunction

    // input DC value now, returns the filtered output now
    function real step(real value);
      int whole;
      real fraction, delayed, a, b;
      newest = (newest + 1) % length;
      history[newest] = value;
      whole = int'($floor(delay_steps));
      fraction = delay_steps - whole;
      a = history[(newest - whole + 2 * length) % length];
      b = history[(newest - whole - 1 + 2 * length) % length];
      delayed = a + fraction * (b - a);
      // trapezoidal input across the step, so the pole adds no half-step skew
      if (alpha == 0.0) state = delayed;
      else state = alpha * state + (1.0 - alpha) * 0.5 * (delayed + last_input);
      last_input = delayed;
      return state;
    endfunction
  endclass

  // vref at rxamp's input against the code's settled level: settling after a code change and
  // rxamp's kick, stepped on the pulse grid
  class vref_node;
    real decay, kick, settle, low;

    function new(pumdq_params p);
      decay = 1.0 - $exp(-p.pulse_dt / p.vref_tau);
      kick = p.vref_kick;
      reset(0.0, 0.0);
    endfunction

    // settled at offset from the code's level with dq at rest
    function void reset(real offset, real dq);
      settle = offset;
      low = dq;
    endfunction

    // returns vref less the code's level
    function real step(real dq);
      settle -= decay * settle;
      low += decay * (dq - low);
      return settle + kick * (dq - low);
    endfunction
  endclass

  // eye measurements

  class eye_result;
    real write_height;
    real write_position;     // s after the bit's launch
    real write_threshold;
    real left[4], right[4];  // no jitter or noise (s)
    bit open[4];
    real left_estimate[4], right_estimate[4];
    real sum_estimate[4];
    int worst_sampler;       // nearer edge without jitter or noise
    int worst_estimate;      // smallest sum after jitter and noise
    real strobe_margin, margin_left, margin_right;
    real read_margin_ui;
  endclass

  function automatic real periodic_at(ref real wave[], input real position);
    int n = wave.size();
    real wrapped = position - n * $floor(position / n);
    int low = int'($floor(wrapped)) % n;
    real fraction = wrapped - $floor(wrapped);
    return wave[low] + fraction * (wave[(low + 1) % n] - wave[low]);
  endfunction

  function automatic void add_periodic(ref real wave[], ref real response[], input int start,
                                         input real scale);
    int n = wave.size();
    foreach (response[k]) begin
      int index = (start + k) % n;
      wave[index] += scale * response[k];
    end
  endfunction

  // write eye height over the central window at the DRAM pad, at the best position
  function automatic void write_eye(pumdq_params p, int zq_code, eye_result result,
                                    real window = 0.3);
    bit bits[PRBS_PERIOD];
    int n = PRBS_PERIOD * p.ui_steps;
    real wave[];
    real scale = p.write_scale(zq_code);
    int peak = 0;
    real half = 0.5 * window * p.ui_steps;
    real best = -1e9;
    int best_first, best_last;
    real heights[];
    real best_low, best_high;
    prbs7_period(bits);
    wave = new[n];
    foreach (wave[k]) wave[k] = p.write_base;
    for (int b = 0; b < PRBS_PERIOD; b++) begin
      int start = b * p.ui_steps;
      if (bits[b]) add_periodic(wave, p.write_pulse, start, scale);
      if (bits[(b + AGGRESSOR1_OFFSET) % PRBS_PERIOD]) add_periodic(wave, p.write_xtalk1, start, 1.0);
      if (bits[(b + AGGRESSOR2_OFFSET) % PRBS_PERIOD]) add_periodic(wave, p.write_xtalk2, start, 1.0);
    end
    foreach (p.write_pulse[k]) if (p.write_pulse[k] > p.write_pulse[peak]) peak = k;

    heights = new[2 * p.ui_steps + 1];
    best_first = 0;
    best_last = 0;
    for (int d = 0; d <= 2 * p.ui_steps; d++) begin
      int position = peak - p.ui_steps + d;
      real low_one = 1e9, high_zero = -1e9;
      for (int b = 0; b < PRBS_PERIOD; b++) begin
        real start = b * p.ui_steps + position - half;
        real stop = b * p.ui_steps + position + half;
        real low = periodic_at(wave, start), high = low;
        real value = periodic_at(wave, stop);
        if (value < low) low = value;
        if (value > high) high = value;
        for (int k = int'($ceil(start)); k <= int'($floor(stop)); k++) begin
          value = periodic_at(wave, k);
          if (value < low) low = value;
          if (value > high) high = value;
        end
        if (bits[b]) begin if (low < low_one) low_one = low; end
        else if (high > high_zero) high_zero = high;
      end
      heights[d] = low_one - high_zero;
      if (heights[d] > best + 1e-12) begin
        best = heights[d];
        best_first = d;
        best_last = d;
        best_low = low_one;
        best_high = high_zero;
      end else if (heights[d] >= best - 1e-12 && best_last == d - 1) best_last = d;
    end
    result.write_height = best;
    result.write_position = (peak - p.ui_steps + (best_first + best_last) / 2) * p.pulse_dt;
    result.write_threshold = 0.5 * (best_low + best_high);
  endfunction

  // The lane bench's read burst: the static and toggling preambles, data bits 0 to
  // READ_BURST_BITS - 1, every one compared, and the trail.
  localparam int READ_BURST_BITS = 128;
  localparam int TOGGLE_PREAMBLE_BITS = 4;
  localparam int READ_TRAIL_BITS = 16;

  // rxamp output over one read burst sent from idle, on the pulse grid. Data bit k leaves the DRAM
  // at step first + k ui_steps and DQS edge j, counted from the first toggling one, at
  // first + (j - TOGGLE_PREAMBLE_BITS) ui_steps. The victim's bits follow PRBS7 from seed and the
  // aggressors the same sequence 37 and 83 bits on.
  function automatic void read_burst(pumdq_params p, int zq_code, int vref_code, real amplitude,
                                     logic [6:0] seed, int count, ref real out[], ref bit bits[],
                                     output int first);
    int sent = count + READ_TRAIL_BITS;
    int pulse = p.read_pulse.size();
    int length;
    real dq[];
    real scale = p.read_scale(zq_code, 1);
    logic [6:0] victim = seed;
    logic [6:0] aggressor1 = prbs7_advance(seed, AGGRESSOR1_OFFSET);
    logic [6:0] aggressor2 = prbs7_advance(seed, AGGRESSOR2_OFFSET);
    rx_filter filter = new(p);
    rx_curve curve = new(p, p.vref_v[vref_code]);
    vref_node vref = new(p);
    first = int'(1e-9 / p.pulse_dt);
    length = first + (count + 8) * p.ui_steps + int'(2e-9 / p.pulse_dt);
    dq = new[length];
    bits = new[count];
    foreach (dq[k]) dq[k] = p.read_base;
    for (int b = 0; b < sent; b++) begin
      int start = first + b * p.ui_steps;
      victim = prbs7_step(victim);
      aggressor1 = prbs7_step(aggressor1);
      aggressor2 = prbs7_step(aggressor2);
      if (b < count) bits[b] = victim[0];
      for (int k = 0; k < pulse && start + k < length; k++) begin
        if (victim[0]) dq[start + k] += amplitude * p.read_pulse[k];
        if (aggressor1[0] && k < p.read_xtalk1.size()) dq[start + k] += p.read_xtalk1[k];
        if (aggressor2[0] && k < p.read_xtalk2.size()) dq[start + k] += p.read_xtalk2[k];
      end
    end
    out = new[length];
    vref.reset(0.0, scale * dq[0]);
    filter.reset(curve.at(scale * dq[0]));
    for (int k = 0; k < length; k++) begin
      real level = scale * dq[k];
      out[k] = filter.step(curve.at(level - vref.step(level)));
    end
  endfunction

  function automatic real value_at(ref real wave[], input real position);
    int low = int'($floor(position));
    real fraction = position - low;
    if (low < 0) return wave[0];
    if (low >= wave.size() - 1) return wave[wave.size() - 1];
    return wave[low] + fraction * (wave[low + 1] - wave[low]);
  endfunction

  // Crossings of level (grid positions, interpolated) by direction, as meas.edges finds them: a
  // sample on the level counts as below it.
  function automatic void crossings(ref real wave[], input real level, output real rising[$],
                                    output real falling[$]);
    rising.delete();
    falling.delete();
    for (int k = 0; k + 1 < wave.size(); k++) begin
      bit above = wave[k] > level, next_above = wave[k + 1] > level;
      if (above != next_above) begin
        real where = k + (wave[k] - level) / (wave[k] - wave[k + 1]);
        if (next_above) rising.push_back(where);
        else falling.push_back(where);
      end
    end
  endfunction

  // offset from expected to the nearest of the ascending times, or 1e30 when there is none
  function automatic real nearest_offset(ref real times[$], input real expected);
    int low = 0, high = times.size() - 1;
    if (times.size() == 0) return 1e30;
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (times[middle] <= expected) low = middle;
      else high = middle;
    end
    return magnitude(times[low] - expected) < magnitude(times[high] - expected)
           ? times[low] - expected : times[high] - expected;
  endfunction

  // DQ path delay (steps) from the DRAM's edges of bits to the zero crossings of wave, as the lane
  // measures it: the guess that puts the most crossings of the right direction within a quarter UI
  // of their edges, then the median offset over the edges with a crossing within half a UI.
  // Returns 0 when fewer than three quarters of the edges have one.
  function automatic bit path_delay(ref real wave[], ref bit bits[], input int first, input int ui_steps,
                                    output real delay);
    real rising[$], falling[$], edge_time[$], guesses[$], matched[$];
    bit edge_up[$];
    real guess = 0;
    int best = -1;
    bit previous = 0;
    delay = 0;
    crossings(wave, 0.0, rising, falling);
    foreach (bits[k]) begin
      if (bits[k] != previous) begin
        edge_time.push_back(first + k * ui_steps);
        edge_up.push_back(bits[k]);
      end
      previous = bits[k];
    end
    if (edge_time.size() < 2) return 0;
    foreach (edge_time[e]) begin
      if (edge_up[e]) begin
        foreach (rising[c])
          if (rising[c] > edge_time[e] && rising[c] < edge_time[e] + 16 * ui_steps)
            guesses.push_back(rising[c] - edge_time[e]);
      end else
        foreach (falling[c])
          if (falling[c] > edge_time[e] && falling[c] < edge_time[e] + 16 * ui_steps)
            guesses.push_back(falling[c] - edge_time[e]);
    end
    foreach (guesses[g]) begin
      int hits = 0;
      foreach (edge_time[e]) begin
        real miss = edge_up[e] ? nearest_offset(rising, edge_time[e] + guesses[g])
                               : nearest_offset(falling, edge_time[e] + guesses[g]);
        if (magnitude(miss) < ui_steps / 4.0) hits++;
      end
      if (hits > best || (hits == best && guesses[g] < guess)) begin
        best = hits;
        guess = guesses[g];
      end
    end
    foreach (edge_time[e]) begin
      real miss = edge_up[e] ? nearest_offset(rising, edge_time[e] + guess)
                             : nearest_offset(falling, edge_time[e] + guess);
      if (magnitude(miss) < ui_steps / 2.0) matched.push_back(miss);
    end
    if (matched.size() < 0.75 * edge_time.size()) return 0;
    matched.sort();
    delay = guess + (matched.size() % 2 ? matched[matched.size() / 2]
                     : 0.5 * (matched[matched.size() / 2 - 1] + matched[matched.size() / 2]));
    return 1;
  endfunction

  // Distance from position to the first crossing of threshold within limit steps, looking forward
  // (+1) or back (-1), or -1 when there is none.
  function automatic real crossing_distance(ref real wave[], input real position, input int direction,
                                            input real threshold, input real limit);
    real previous_position = position;
    real previous = value_at(wave, position) - threshold;
    int k = direction > 0 ? int'($floor(position)) + 1 : int'($ceil(position)) - 1;
    while (magnitude(k - position) <= limit && k >= 0 && k < wave.size()) begin
      real value = wave[k] - threshold;
      if ((value > 0) != (previous > 0)) begin
        real where = previous_position + (k - previous_position) * previous / (previous - value);
        return magnitude(where - position);
      end
      previous = value;
      previous_position = k;
      k += direction;
    end
    return -1.0;
  endfunction

  // Margins (steps) of one sampler over its strobe instants inside the compared bits at the
  // slice, window_start to window_stop. Returns 0 (closed) when a decision there differs from the
  // bit sent or no instant has a crossing on one side.
  function automatic bit sampler_margins(ref real wave[], ref bit bits[], input real instants[$],
                                         input real window_start, input real window_stop,
                                         input int ui_steps, input real threshold,
                                         output real left, output real right);
    left = 1e9;
    right = 1e9;
    foreach (instants[k]) begin
      real position = instants[k];
      int index = int'($floor((position - window_start) / ui_steps));
      real back, ahead;
      if (position < window_start || position >= window_stop) continue;
      if ((value_at(wave, position) - threshold > 0) != bits[index]) begin
        left = 0;
        right = 0;
        return 0;
      end
      back = crossing_distance(wave, position, -1, threshold, ui_steps);
      ahead = crossing_distance(wave, position, 1, threshold, ui_steps);
      if (back >= 0 && back < left) left = back;
      if (ahead >= 0 && ahead < right) right = ahead;
    end
    if (left > 1e8 || right > 1e8) begin
      left = 0;
      right = 0;
      return 0;
    end
    return 1;
  endfunction

  // Read eye of each sampler over the lane bench's read burst from seed, sent from idle: every
  // strobe instant inside the compared bits at the slice, each sampler its own. lag (s) adds to
  // every strobe instant.
  function automatic void read_eye(pumdq_params p, int zq_code, int vref_code, int strobe_code,
                                   real lag, eye_result result, real amplitude = 1.0,
                                   logic [6:0] seed = 7'h7f, int count = READ_BURST_BITS);
    real wave[];
    bit bits[];
    int first;
    real delay, window_start, window_stop;
    real jitter_steps = Q_BER * SIGMA_RJ / p.pulse_dt;
    bit located;
    read_burst(p, zq_code, vref_code, amplitude, seed, count, wave, bits, first);
    located = path_delay(wave, bits, first, p.ui_steps, delay);
    window_start = first + delay;
    window_stop = first + delay + count * p.ui_steps;
    result.worst_sampler = 0;
    result.worst_estimate = 0;
    for (int s = 0; s < 4; s++) begin
      real instants[$];
      real left, right, left_high, right_high, left_low, right_low;
      bit open_high, open_low;
      real threshold = p.sampler_offset[s];
      real noise = Q_BER * SIGMA_NOISE;
      for (int j = s; j < TOGGLE_PREAMBLE_BITS + count + READ_TRAIL_BITS; j += 4)
        instants.push_back(first + (j - TOGGLE_PREAMBLE_BITS) * p.ui_steps
                           + (p.strobe_instant(s, strobe_code, j / 4) + lag) / p.pulse_dt);
      result.open[s] = located && sampler_margins(wave, bits, instants, window_start, window_stop,
                                                  p.ui_steps, threshold, left, right);
      if (!located) begin
        left = 0;
        right = 0;
      end
      result.left[s] = left * p.pulse_dt;
      result.right[s] = right * p.pulse_dt;
      open_high = located && sampler_margins(wave, bits, instants, window_start, window_stop, p.ui_steps,
                                             threshold + noise, left_high, right_high);
      open_low = located && sampler_margins(wave, bits, instants, window_start, window_stop, p.ui_steps,
                                            threshold - noise, left_low, right_low);
      if (open_high && open_low && result.open[s]) begin
        result.left_estimate[s] = ((left_high < left_low ? left_high : left_low) - jitter_steps) * p.pulse_dt;
        result.right_estimate[s] = ((right_high < right_low ? right_high : right_low) - jitter_steps) * p.pulse_dt;
      end else begin
        result.left_estimate[s] = 0;
        result.right_estimate[s] = 0;
      end
      result.sum_estimate[s] = result.left_estimate[s] + result.right_estimate[s];
    end
    for (int s = 1; s < 4; s++) begin
      real nearer = result.left[s] < result.right[s] ? result.left[s] : result.right[s];
      real worst = result.left[result.worst_sampler] < result.right[result.worst_sampler]
                   ? result.left[result.worst_sampler] : result.right[result.worst_sampler];
      if (nearer < worst) result.worst_sampler = s;
      if (result.sum_estimate[s] < result.sum_estimate[result.worst_estimate]) result.worst_estimate = s;
    end
    result.margin_left = result.left[result.worst_sampler];
    result.margin_right = result.right[result.worst_sampler];
    result.strobe_margin = result.margin_left < result.margin_right ? result.margin_left : result.margin_right;
    result.read_margin_ui = result.sum_estimate[result.worst_estimate] / p.ui;
  endfunction

  // bench settings shared by the model's blocks
  pumdq_params params;
  real rzq_ohm = 240.0;
  real zq_offset_extra = 0.0;
  real dram_amplitude = 1.0;
  real dqs_lag_ps = 0.0;
  real dram_shift_ps = 0.0;
  int read_latency = 8;
  logic [15:0] known_word = 16'h0f35;
  logic [6:0] dram_prbs_seed = 7'h7f;
  bit params_ready = 0;

endpackage
