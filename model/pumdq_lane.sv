// One byte's lane: the DRAM's read driver and write receiver, the channel as pulse
// responses, and the controller's rxamp, strobe path, samplers and deserialiser.
// Everything analog is stepped on the pulse table's grid (pulse_dt) while the lane is
// busy; strobe instants fall between grid points and are interpolated.
module pumdq_lane (
    input  logic       clk,
    input  logic       clk_ser,
    input  logic       rd_req,
    input  logic [7:0] rd_words,
    input  logic       rd_known,
    input  logic       wr_en,
    input  logic       odt_en,
    input  logic       rd_en,
    input  logic       arm_en,
    input  logic [6:0] zq_code,
    input  logic [5:0] vref_code,
    input  logic [6:0] strobe_code,
    input  logic [7:0] ser_d,
    output logic       rclk,
    output logic [7:0] des_d
);
  import pumdq_model_pkg::*;

  // write bits leave the pad this long after the clk_ser edge that carries them (UI)
  localparam int WRITE_LATENCY_UI = 8;
  localparam int STATIC_PREAMBLE_PS = 2000;
  localparam int TOGGLE_PREAMBLE_UI = 4;
  localparam int POSTAMBLE_UI = 16;

  pumdq_params p;
  real dt;
  int ui;

  // requested bursts
  longint burst_start[$];
  int burst_words[$];
  bit burst_known[$];
  longint last_burst_end = -1;

  // burst on the wires now
  bit sending = 0;
  longint toggle_start, release_step;
  int data_bits, edge_count, next_bit, next_edge;
  bit send_known;
  logic [6:0] victim_state, aggressor1_state, aggressor2_state;

  // Bench knob: data bits 0 to 6 of every burst go out inverted while the strobe code lies from
  // first_bits_fail_low to first_bits_fail_high, and sent_bits keeps the true bits.
  int first_bits_fail_low = 1;
  int first_bits_fail_high = 0;

  // Hot arrays are fixed rings (RING steps, a power of two), because Verilator keeps dynamic
  // arrays in deques, which cost several times more per access.
  localparam int RING = 16384;
  localparam int TABLE = 1024;

  // superposed DQ pad voltage, one entry a grid step ahead
  real future[RING];
  real response[3][RING];
  int response_length[3];
  longint live_until = 0;

  // rxamp: DC curve at the live vref, delay and pole
  real curve_dq[TABLE], curve_out[TABLE];
  int curve_points;
  int curve_code = -1;
  real dc_history[RING];
  real rx_history[RING];
  int delay_whole;
  real delay_fraction, alpha, pole_state, pole_input;

  // vref at rxamp's input, against the live code's level: its settling after a code change and
  // rxamp's kick (same equations as vref_node in the package). The curve is rebuilt at the
  // settling level once that has moved VREF_STEP from the curve's own, so that only small shifts
  // go through the curve.
  localparam real VREF_STEP = 2e-3;
  real vref_decay, vref_kick, vref_settle = 0.0, vref_low = 0.0, curve_offset = 0.0;

  // ODT scale at the live code
  int scale_code = -1;
  bit scale_odt;
  real scale_now;

  // DQS at the controller: detector and edge arrivals
  longint pad_event_step[$];
  int pad_event_kind[$];     // 0 detector low, 1 detector high, 2 rising edge, 3 falling edge
  longint pad_event_launch[$];
  bit detector = 0;
  bit detector_previous = 0;
  bit arm = 0;
  bit arm_pending = 0;
  longint arm_at;
  bit running = 0;
  int firing_count;

  // sampler firings and deserialiser
  real fire_time[$];
  int fire_phase[$];
  logic [7:0] byte_bits;
  logic [7:0] byte_done;
  int byte_fill;
  int sample_count;
  longint out_step[$];
  int out_kind[$];           // 0 data, 1 rclk high, 2 rclk low
  logic [7:0] out_data[$];

  // counters for the benches
  int overlap_errors = 0;
  int unterminated_steps = 0;
  real dq_low = 1e9, dq_high = -1e9;

  // data bits of every burst sent, for the benches' word compare
  bit sent_bits[$];
  int sent_first[$];
  int sent_words[$];

  // written bits seen at the DRAM
  longint write_launch[$];
  bit write_bit[$];

  function automatic int slot_of(longint position, int length);
    longint remainder = position % longint'(length);
    int slot = int'(remainder);
    return slot;
  endfunction

  function automatic longint now_step();
    return longint'($realtime / dt + 0.5);
  endfunction

  function automatic bit busy(longint i);
    return rd_en || arm || arm_pending || sending || burst_start.size() > 0 || i < live_until
           || pad_event_step.size() > 0 || fire_time.size() > 0 || out_step.size() > 0;
  endfunction

  // Read requests. rd_req is high from edge E to E + 1 and is seen here at E + 1, so the static
  // preamble starts READ_LATENCY - 1 word clocks later, at edge E + READ_LATENCY.
  always @(posedge clk) begin
    if (params_ready && rd_req) begin
      longint start;
      start = now_step() + longint'(((read_latency - 1) * WORD_CLOCK_PS + dram_shift_ps) / dt + 0.5);
      burst_start.push_back(start);
      burst_words.push_back(rd_words);
      burst_known.push_back(rd_known);
    end
  end

  // written bits, bit 0 first
  always @(posedge clk_ser) begin
    if (params_ready && wr_en) begin
      longint first;
      first = now_step() + WRITE_LATENCY_UI * ui;
      for (int k = 0; k < 8; k++) begin
        write_launch.push_back(first + k * ui);
        write_bit.push_back(ser_d[k]);
      end
    end
  end

  // which: 0 the read pulse, 1 and 2 the aggressors' crosstalk
  function automatic void add_response(int which, longint start, real scale);
    int length = response_length[which];
    int index = slot_of(start, RING);
    for (int k = 0; k < length; k++) begin
      future[index] += scale * response[which][k];
      index = (index + 1) & (RING - 1);
    end
    if (start + length > live_until) live_until = start + length;
  endfunction

  function automatic void pad_event(longint launch, int kind);
    longint arrival = launch + p.dqs_flight_steps + longint'($floor(dqs_lag_ps / dt + 0.5));
    pad_event_step.push_back(arrival);
    pad_event_kind.push_back(kind);
    pad_event_launch.push_back(launch);
  endfunction

  function automatic bit next_data_bit(int index, int words);
    bit value;
    if (send_known) value = known_word[index % 16];
    else begin
      victim_state = prbs7_step(victim_state);
      value = victim_state[0];
    end
    if (index < 16 * words) sent_bits.push_back(value);
    if (index < 7 && strobe_code >= first_bits_fail_low && strobe_code <= first_bits_fail_high)
      value = !value;
    return value;
  endfunction

  // DRAM: start a burst, launch data bits and DQS edges
  function automatic void dram_step(longint i);
    if (!sending && burst_start.size() > 0 && burst_start[0] <= i) begin
      longint start = burst_start.pop_front();
      int words = burst_words.pop_front();
      send_known = burst_known.pop_front();
      if (start < last_burst_end) overlap_errors++;
      // Every burst sends PRBS7 from dram_prbs_seed at data bit 0, as a training read must, and
      // the aggressors from their offsets to it.
      victim_state = dram_prbs_seed;
      aggressor1_state = prbs7_advance(dram_prbs_seed, AGGRESSOR1_OFFSET);
      aggressor2_state = prbs7_advance(dram_prbs_seed, AGGRESSOR2_OFFSET);
      toggle_start = start + longint'(STATIC_PREAMBLE_PS / dt + 0.5);
      data_bits = 16 * words + POSTAMBLE_UI;
      edge_count = TOGGLE_PREAMBLE_UI + data_bits;
      release_step = toggle_start + edge_count * ui;
      last_burst_end = release_step;
      sent_first.push_back(sent_bits.size());
      sent_words.push_back(words);
      // With its read path off this lane cannot see the burst, so only the patterns move on.
      if (!rd_en) begin
        for (int k = 0; k < data_bits; k++) void'(next_data_bit(k, words));
        aggressor1_state = prbs7_advance(aggressor1_state, data_bits);
        aggressor2_state = prbs7_advance(aggressor2_state, data_bits);
        return;
      end
      sending = 1;
      next_bit = 0;
      next_edge = 0;
      pad_event(start, 1);
    end
    if (!sending) return;

    while (next_edge < edge_count && toggle_start + next_edge * ui <= i) begin
      longint launch = toggle_start + next_edge * ui;
      pad_event(launch, next_edge % 2 == 0 ? 2 : 3);
      next_edge++;
    end

    while (next_bit < data_bits && toggle_start + (TOGGLE_PREAMBLE_UI + next_bit) * ui <= i) begin
      longint launch = toggle_start + (TOGGLE_PREAMBLE_UI + next_bit) * ui;
      bit value = next_data_bit(next_bit, data_bits / 16 - 1);
      aggressor1_state = prbs7_step(aggressor1_state);
      aggressor2_state = prbs7_step(aggressor2_state);
      if (value) add_response(0, launch, dram_amplitude);
      if (aggressor1_state[0]) add_response(1, launch, 1.0);
      if (aggressor2_state[0]) add_response(2, launch, 1.0);
      next_bit++;
    end

    if (i >= release_step) begin
      pad_event(release_step, 0);
      sending = 0;
    end
  endfunction

  function automatic void clear_outputs();
    fire_time.delete();
    fire_phase.delete();
    out_step.delete();
    out_kind.delete();
    out_data.delete();
    byte_fill = 0;
    sample_count = 0;
    rclk = 0;
  endfunction

  // preamble detector, arm and div4
  function automatic void strobe_step(longint i);
    bit enabled = arm_en && rd_en;
    while (pad_event_step.size() > 0 && pad_event_step[0] <= i) begin
      longint launch = pad_event_launch.pop_front();
      int kind = pad_event_kind.pop_front();
      void'(pad_event_step.pop_front());
      if (kind < 2) detector = kind;
      else begin
        detector = kind == 3;
        if (arm && !running && kind == 2) begin
          running = 1;
          firing_count = 0;
          byte_fill = 0;
          sample_count = 0;
        end
        if (arm && running) begin
          int phase = firing_count % 4;
          real instant = launch + (p.strobe_instant(phase, strobe_code, firing_count / 4) * 1e12
                                   + dqs_lag_ps) / dt;
          fire_time.push_back(instant);
          fire_phase.push_back(phase);
          firing_count++;
        end
      end
    end

    if (!enabled) begin
      if (arm || running) clear_outputs();
      arm = 0;
      arm_pending = 0;
      running = 0;
    end else if (!arm && !arm_pending && detector && !detector_previous) begin
      arm_pending = 1;
      arm_at = i + longint'(p.arm_delay * 1e12 / dt + 0.5);
    end
    detector_previous = enabled && detector;
    if (arm_pending && i >= arm_at) begin
      arm_pending = 0;
      arm = 1;
    end
  endfunction

  function automatic real rx_at(real position);
    longint low = longint'($floor(position));
    real fraction = position - low;
    real a = rx_history[slot_of(low, RING)];
    real b = rx_history[slot_of(low + 1, RING)];
    return a + fraction * (b - a);
  endfunction

  function automatic void sampler_step(longint i);
    while (fire_time.size() > 0 && fire_time[0] <= i) begin
      real instant = fire_time.pop_front();
      int phase = fire_phase.pop_front();
      bit decision = rx_at(instant) - p.sampler_offset[phase] > 0;
      // rclk framing as in the slice
      // rclk rises on firing 8m and falls on firing 8m + 4, and the fall hands over the byte of
      // firings 8m - 8 to 8m - 1. The first two rising edges of a burst therefore carry the
      // latches' earlier contents, and the last byte gets a clock only while DQS toggles.
      if (sample_count % 8 == 0) begin
        out_step.push_back(longint'($ceil(instant)));
        out_kind.push_back(1);
        out_data.push_back(0);
      end else if (sample_count % 8 == 4) begin
        if (sample_count >= 8) begin
          out_step.push_back(longint'($ceil(instant)));
          out_kind.push_back(0);
          out_data.push_back(byte_done);
        end
        out_step.push_back(longint'($ceil(instant)));
        out_kind.push_back(2);
        out_data.push_back(0);
      end
      sample_count++;

      byte_bits[byte_fill] = decision;
      byte_fill++;
      if (byte_fill == 8) begin
        byte_fill = 0;
        byte_done = byte_bits;
      end
    end
  endfunction

  function automatic bit output_step(longint i);
    bit applied = 0;
    while (out_step.size() > 0 && out_step[0] <= i) begin
      int kind = out_kind.pop_front();
      logic [7:0] data = out_data.pop_front();
      void'(out_step.pop_front());
      case (kind)
        0: des_d = data;
        1: rclk = 1;
        default: rclk = 0;
      endcase
      applied = 1;
    end
    return applied;
  endfunction

  function automatic void set_curve(real vref);
    int m = 1;
    int n = p.rx_dq.size();
    real fraction;
    while (m < p.rx_vref.size() - 1 && p.rx_vref[m] < vref) m++;
    fraction = (vref - p.rx_vref[m-1]) / (p.rx_vref[m] - p.rx_vref[m-1]);
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    for (int k = 0; k < n; k++) begin
      curve_dq[k] = p.rx_dq[k];
      curve_out[k] = p.rx_out[(m-1)*n + k] + fraction * (p.rx_out[m*n + k] - p.rx_out[(m-1)*n + k]);
    end
    curve_points = n;
  endfunction

  // same equations as rx_curve and rx_filter in the package
  function automatic real curve_at(real dq);
    int low = 0;
    int high = curve_points - 1;
    if (dq <= curve_dq[0] || dq >= curve_dq[high]) begin
      real excess = dq <= curve_dq[0] ? curve_dq[0] - dq : dq - curve_dq[high];
      if (excess > 0) begin
        p.rx_clamps++;
        if (excess > p.rx_worst_excess) p.rx_worst_excess = excess;
      end
      // a little overshoot is held at the table's edge, more means the table is too narrow
      assert (excess <= 0.1 * (curve_dq[high] - curve_dq[0]))
      else $error("DQ at %.1f mV lies outside the rxamp table (%.1f to %.1f mV) by more than 10%% of its span",
                  dq * 1e3, curve_dq[0] * 1e3, curve_dq[high] * 1e3);
      return dq <= curve_dq[0] ? curve_out[0] : curve_out[high];
    end
    while (high - low > 1) begin
      int middle = (low + high) / 2;
      if (curve_dq[middle] <= dq) low = middle;
      else high = middle;
    end
    return curve_out[low] + (dq - curve_dq[low]) / (curve_dq[high] - curve_dq[low]) * (curve_out[high] - curve_out[low]);
  endfunction

  function automatic void analog_step(longint i);
    int index = slot_of(i, RING);
    real dq = future[index];
    real level, delayed, a, b;
    future[index] = 0.0;
    if (sending) dq += p.read_base;
    if (sending && !odt_en) unterminated_steps++;
    if (scale_code != zq_code || scale_odt != odt_en) begin
      scale_now = p.read_scale(zq_code, odt_en);
      scale_code = zq_code;
      scale_odt = odt_en;
    end
    dq *= scale_now;
    if (sending) begin
      if (dq < dq_low) dq_low = dq;
      if (dq > dq_high) dq_high = dq;
    end
    if (curve_code != vref_code) begin
      if (curve_code >= 0) vref_settle += p.vref_v[curve_code] - p.vref_v[vref_code];
      curve_code = vref_code;
      curve_offset = 1.0;
    end
    vref_settle -= vref_decay * vref_settle;
    vref_low += vref_decay * (dq - vref_low);
    if (vref_settle - curve_offset > VREF_STEP || curve_offset - vref_settle > VREF_STEP) begin
      curve_offset = vref_settle;
      set_curve(p.vref_v[vref_code] + curve_offset);
    end
    level = 0.0;
    if (rd_en) level = curve_at(dq - (vref_settle - curve_offset) - vref_kick * (dq - vref_low));
    dc_history[index] = level;
    a = dc_history[(index - delay_whole) & (RING - 1)];
    b = dc_history[(index - delay_whole - 1) & (RING - 1)];
    delayed = a + delay_fraction * (b - a);
    if (alpha == 0.0) pole_state = delayed;
    else pole_state = alpha * pole_state + (1.0 - alpha) * 0.5 * (delayed + pole_input);
    pole_input = delayed;
    rx_history[index] = pole_state;
  endfunction

  // Pulses begin at their launch step and are read as the grid reaches them.
  initial begin
    longint i, j, last, stop, edge_steps;
    bit applied;
    rclk = 0;
    des_d = 0;
    wait (params_ready);
    p = params;
    dt = p.dt_ps;
    ui = p.ui_steps;
    if (p.read_pulse.size() > RING - 16 * ui || p.read_xtalk1.size() > RING - 16 * ui
        || p.read_xtalk2.size() > RING - 16 * ui)
      $fatal(1, "a read pulse table is longer than the lane's ring of %0d steps", RING - 16 * ui);
    if (p.rx_dq.size() > TABLE) $fatal(1, "rx_dq has more than %0d points", TABLE);
    response_length[0] = p.read_pulse.size();
    response_length[1] = p.read_xtalk1.size();
    response_length[2] = p.read_xtalk2.size();
    foreach (p.read_pulse[k]) response[0][k] = p.read_pulse[k];
    foreach (p.read_xtalk1[k]) response[1][k] = p.read_xtalk1[k];
    foreach (p.read_xtalk2[k]) response[2][k] = p.read_xtalk2[k];
    delay_whole = int'($floor(p.rx_delay / p.pulse_dt));
    delay_fraction = p.rx_delay / p.pulse_dt - delay_whole;
    alpha = p.rx_tau > 0 ? $exp(-p.pulse_dt / p.rx_tau) : 0.0;
    vref_decay = 1.0 - $exp(-p.pulse_dt / p.vref_tau);
    vref_kick = p.vref_kick;
    victim_state = dram_prbs_seed;
    aggressor1_state = prbs7_advance(dram_prbs_seed, AGGRESSOR1_OFFSET);
    aggressor2_state = prbs7_advance(dram_prbs_seed, AGGRESSOR2_OFFSET);
    last = -1;
    edge_steps = longint'(500.0 / dt + 0.5);
    forever begin
      i = now_step();
      if (!busy(i)) begin
        @(posedge clk);
        continue;
      end
      if (last >= 0 && i != last + 1) begin
        // back from idle: the line is quiet, the pole has settled and vref has moved on
        real gone;
        gone = $exp(-(i - last - 1) * p.pulse_dt / p.vref_tau);
        vref_settle *= gone;
        vref_low *= gone;
        pole_state = 0.0;
        pole_input = 0.0;
        foreach (rx_history[k]) rx_history[k] = 0.0;
        foreach (dc_history[k]) dc_history[k] = 0.0;
      end

      // Step ahead to just past the next clock edge (every 500 ps), where the logic's outputs
      // can change, or to the next deserialiser output, whichever comes first.
      stop = (i / edge_steps) * edge_steps + 1;
      if (stop <= i) stop += edge_steps;
      j = i;
      forever begin
        if (j > i && (j >= stop || (out_step.size() > 0 && out_step[0] <= j))) break;
        dram_step(j);
        strobe_step(j);
        analog_step(j);
        sampler_step(j);
        applied = output_step(j);
        j++;
        if (applied) break;
      end
      last = j - 1;
      /* verilator lint_off ZERODLY */
      #((j - i) * dt);
      /* verilator lint_on ZERODLY */
    end
  end

  // After a reset: restart the DRAM's patterns and forget what it sent and received.
  function automatic void restart(logic [6:0] seed);
    victim_state = seed;
    aggressor1_state = prbs7_advance(seed, AGGRESSOR1_OFFSET);
    aggressor2_state = prbs7_advance(seed, AGGRESSOR2_OFFSET);
    write_launch.delete();
    write_bit.delete();
    sent_bits.delete();
    sent_first.delete();
    sent_words.delete();
  endfunction

  function automatic void clear_writes();
    write_launch.delete();
    write_bit.delete();
  endfunction

  // Decisions of the DRAM's receiver on the captured write bits, at the write eye's centre.
  // Aggressors carry PRBS7 from the victim's first bit at their offsets.
  function automatic void write_decisions(real position, real threshold, int zq, output bit decided[$]);
    int n = write_bit.size();
    real scale = p.write_scale(zq);
    int span = (p.write_pulse.size() + ui - 1) / ui;
    logic [6:0] state1 = prbs7_advance(7'h7f, AGGRESSOR1_OFFSET);
    logic [6:0] state2 = prbs7_advance(7'h7f, AGGRESSOR2_OFFSET);
    bit aggressor1[$], aggressor2[$];
    decided.delete();
    for (int k = 0; k < n; k++) begin
      state1 = prbs7_step(state1);
      state2 = prbs7_step(state2);
      aggressor1.push_back(state1[0]);
      aggressor2.push_back(state2[0]);
    end
    for (int k = 0; k < n; k++) begin
      real instant = write_launch[k] + position / p.pulse_dt;
      real level = p.write_base;
      for (int m = k - span; m <= k + span; m++) begin
        real offset;
        int low;
        real fraction;
        if (m < 0 || m >= n) continue;
        offset = instant - write_launch[m];
        if (offset < 0) continue;
        low = int'($floor(offset));
        fraction = offset - low;
        if (low + 1 >= p.write_pulse.size()) continue;
        if (write_bit[m])
          level += scale * (p.write_pulse[low] + fraction * (p.write_pulse[low+1] - p.write_pulse[low]));
        if (aggressor1[m] && low + 1 < p.write_xtalk1.size())
          level += p.write_xtalk1[low] + fraction * (p.write_xtalk1[low+1] - p.write_xtalk1[low]);
        if (aggressor2[m] && low + 1 < p.write_xtalk2.size())
          level += p.write_xtalk2[low] + fraction * (p.write_xtalk2[low+1] - p.write_xtalk2[low]);
      end
      decided.push_back(level > threshold);
    end
  endfunction

endmodule
