// pumdq model testbench: the logic closed around the lane models, ZQ pad and DRAM
module pumdq_tb;
  import pumdq_model_pkg::*;

  localparam int BYTES = 2;
  localparam int TRAIN_LIMIT_CLOCKS = 20000;

  // registers
  localparam logic [5:0] CONTROL = 6'h00;
  localparam logic [5:0] STATUS = 6'h01;
  localparam logic [5:0] ZQ_CODE = 6'h02;
  localparam logic [5:0] ZQ_CODE_A = 6'h03;
  localparam logic [5:0] ZQ_CODE_B = 6'h04;
  localparam logic [5:0] TRAIN_CLOCKS = 6'h05;
  localparam logic [5:0] READ_LATENCY = 6'h06;
  localparam logic [5:0] KNOWN_WORD = 6'h07;
  localparam logic [5:0] BURST_WORDS = 6'h08;
  localparam logic [5:0] TRAIN_SEED = 6'h09;
  localparam logic [5:0] STROBE_CODE = 6'h10;
  localparam logic [5:0] VREF_CODE = 6'h11;
  localparam logic [5:0] BITSLIP = 6'h12;
  localparam logic [5:0] STROBE_WINDOW = 6'h13;
  localparam logic [5:0] VREF_WINDOW = 6'h14;
  localparam logic [5:0] ERRORS = 6'h15;
  localparam logic [5:0] CHECKED = 6'h16;
  localparam logic [15:0] CONTROL_RESET = 16'h0240;
  localparam int TRAIN = 0, ZQ = 1, READ = 2, WRITE_PRBS = 7, READ_KNOWN = 8;
  localparam int BUSY = 0, DONE = 1, ZQ_TIMEOUT = 2, ZQ_RANGE = 3, STROBE_FAIL0 = 4;
  localparam int WORD_FAIL0 = 6, STROBE_CLIPPED0 = 11;

  logic clk = 0, clk_ser = 0, rst_n = 0;
  logic reg_we = 0;
  logic [5:0] reg_addr = 0;
  logic [15:0] reg_wdata = 0;
  logic [15:0] reg_rdata;
  logic [16*BYTES-1:0] wr_data = 0;
  logic [16*BYTES-1:0] rd_data;
  logic [BYTES-1:0] rd_valid;
  logic rd_req, rd_known;
  logic [7:0] rd_words;
  logic [BYTES-1:0] wr_en, odt_en, tap_en, rd_en, arm_en;
  logic pwr_en;
  logic [6:0] zq_code;
  logic zq_swap, zq_clk, zq_cmp;
  logic [6*BYTES-1:0] vref_code;
  logic [7*BYTES-1:0] strobe_code;
  logic [8*BYTES-1:0] ser_d;
  logic [BYTES-1:0] rclk;
  logic [8*BYTES-1:0] des_d;
  logic slice_rst_n, train_busy, train_done;

  pumdq_logic #(.BYTES(BYTES)) logic_top (.*);

  pumdq_zq zq_pad (.zq_clk, .zq_code, .zq_swap, .zq_cmp);

  pumdq_lane lane0 (
      .clk, .clk_ser, .rd_req, .rd_words, .rd_known, .wr_en(wr_en[0]), .odt_en(odt_en[0]),
      .rd_en(rd_en[0]), .arm_en(arm_en[0]), .zq_code, .vref_code(vref_code[5:0]),
      .strobe_code(strobe_code[6:0]), .ser_d(ser_d[7:0]), .rclk(rclk[0]), .des_d(des_d[7:0]));

  pumdq_lane lane1 (
      .clk, .clk_ser, .rd_req, .rd_words, .rd_known, .wr_en(wr_en[1]), .odt_en(odt_en[1]),
      .rd_en(rd_en[1]), .arm_en(arm_en[1]), .zq_code, .vref_code(vref_code[11:6]),
      .strobe_code(strobe_code[13:7]), .ser_d(ser_d[15:8]), .rclk(rclk[1]), .des_d(des_d[15:8]));

  // clk and clk_ser rise together
  initial begin
    #1000;
    forever begin clk = 1; #1000; clk = 0; #1000; end
  end
  initial begin
    #1000;
    forever begin clk_ser = 1; #500; clk_ser = 0; #500; end
  end

  // no unknown on the logic's outputs once out of reset
  always @(posedge clk) begin
    if (rst_n)
      assert (!$isunknown({reg_rdata, rd_data, rd_valid, rd_req, rd_words, rd_known, wr_en, odt_en,
                           tap_en, rd_en, arm_en, pwr_en, zq_code, zq_swap, zq_clk, vref_code,
                           strobe_code, ser_d, slice_rst_n, train_busy, train_done}))
      else $error("unknown value on a logic output");
  end

  // sweep points as the sequencer sees them, with +trace
  // A point's result comes after the codes have moved on to the next point, whose burst starts
  // 15 word clocks after the point's own, so each result is printed with the codes of 15 clocks
  // earlier.
  localparam int TRACE_LAG = 15;
  bit trace_runs = 0;
  logic [7*BYTES-1:0] strobe_history[TRACE_LAG];
  logic [6*BYTES-1:0] vref_history[TRACE_LAG];
  always @(posedge clk) begin
    for (int k = TRACE_LAG - 1; k > 0; k--) begin
      strobe_history[k] <= strobe_history[k - 1];
      vref_history[k] <= vref_history[k - 1];
    end
    strobe_history[0] <= strobe_code;
    vref_history[0] <= vref_code;
    if (trace_runs)
      for (int b = 0; b < BYTES; b++)
        if (logic_top.run_done[b])
          $display("%0t point byte %0d strobe %0d vref %0d: errors %0d checked %0d", $realtime, b,
                   strobe_history[TRACE_LAG - 1][7*b +: 7], vref_history[TRACE_LAG - 1][6*b +: 6],
                   logic_top.run_errors[16*b +: 16], logic_top.run_checked[16*b +: 16]);
  end

  // register access

  task automatic reg_write(logic [5:0] address, logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1;
    @(negedge clk);
    reg_we = 0;
    if (address == READ_LATENCY) read_latency = data[3:0];
    if (address == KNOWN_WORD) known_word = data;
  endtask

  task automatic reg_read(logic [5:0] address, output logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  function automatic int field(int byte_index, logic [5:0] address);
    return address + 8 * byte_index;
  endfunction

  task automatic clocks(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic apply_reset(int seed);
    rst_n = 0;
    reg_we = 0;
    read_latency = 8;
    known_word = 16'h0f35;
    dram_prbs_seed = seed[6:0];
    clocks(4);
    lane0.restart(seed[6:0]);
    lane1.restart(seed[6:0]);
    @(negedge clk);
    rst_n = 1;
    clocks(4);
    reg_write(TRAIN_SEED, 16'(seed[6:0]));
  endtask

  // start training and wait for DONE
  task automatic train(output bit finished, output logic [15:0] status);
    int count = 0;
    logic [15:0] value;
    reg_write(CONTROL, CONTROL_RESET | 16'(1 << TRAIN));
    finished = 0;
    while (count < TRAIN_LIMIT_CLOCKS) begin
      clocks(16);
      count += 16;
      reg_read(STATUS, value);
      if (value[DONE] && !value[BUSY]) begin
        finished = 1;
        break;
      end
    end
    reg_read(STATUS, status);
  endtask

  // one read burst through CONTROL.READ, counted by the logic's checker
  task automatic read_burst(int byte_index, bit known, output int checked, output int errors);
    logic [15:0] value;
    int count = 0;
    reg_write(field(byte_index, ERRORS), 0);
    reg_write(CONTROL, CONTROL_RESET | (16'd2 << 4));
    clocks(8);
    reg_write(CONTROL, CONTROL_RESET | (16'd2 << 4) | 16'(1 << READ) | 16'(known << READ_KNOWN));
    do begin
      clocks(8);
      count += 8;
      reg_read(STATUS, value);
    end while (value[BUSY] && count < 4000);
    clocks(8);
    reg_read(field(byte_index, CHECKED), value);
    checked = value;
    reg_read(field(byte_index, ERRORS), value);
    errors = value;
    reg_write(CONTROL, CONTROL_RESET);
  endtask

  // STATUS by flag name, lowest bit first
  function automatic string status_names(logic [15:0] status);
    string names[13] = '{"BUSY", "DONE", "ZQ_TIMEOUT", "ZQ_RANGE", "STROBE_FAIL byte 0", "VREF_FAIL byte 0",
                         "WORD_FAIL byte 0", "STROBE_FAIL byte 1", "VREF_FAIL byte 1", "WORD_FAIL byte 1",
                         "RECENTRE_FAIL", "STROBE_CLIPPED byte 0", "STROBE_CLIPPED byte 1"};
    string text = "";
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (status[bit_index])
        text = {text, text == "" ? "" : ", ", bit_index < 13 ? names[bit_index] : $sformatf("unused bit %0d", bit_index)};
    return text == "" ? "none" : text;
  endfunction

  // printed figures

  function automatic void print_real(string name, real value);
    $display("%s = %.6g", name, value);
  endfunction

  function automatic void print_int(string name, int value);
    $display("%s = %0d", name, value);
  endfunction

  // train case
  task automatic run_train();
    bit finished;
    logic [15:0] status, value;
    int codes[BYTES], vrefs[BYTES], slips[BYTES];
    int zq_live, clocks_used, checked, errors, write_checked, write_mismatches;
    eye_result eyes[BYTES];
    eye_result write = new;
    bit decided[$];

    apply_reset(dram_prbs_seed);
    trace_runs = $test$plusargs("trace");
    train(finished, status);
    reg_read(TRAIN_CLOCKS, value);
    clocks_used = value;
    reg_read(ZQ_CODE, value);
    zq_live = value[6:0];
    print_int("training_word_clocks", clocks_used);
    print_int("training_status", status);
    $display("training status: %s", status_names(status));
    print_int("training_finished", finished);
    print_int("zq_code", zq_live);
    reg_read(ZQ_CODE_A, value);
    print_int("zq_code_a", value[6:0]);
    reg_read(ZQ_CODE_B, value);
    print_int("zq_code_b", value[6:0]);
    for (int b = 0; b < BYTES; b++) begin
      reg_read(field(b, STROBE_CODE), value);
      codes[b] = value[6:0];
      reg_read(field(b, VREF_CODE), value);
      vrefs[b] = value[5:0];
      reg_read(field(b, BITSLIP), value);
      slips[b] = value[3:0];
      print_int($sformatf("strobe_code%0d", b), codes[b]);
      print_int($sformatf("vref_code%0d", b), vrefs[b]);
      print_int($sformatf("bitslip%0d", b), slips[b]);
      reg_read(field(b, STROBE_WINDOW), value);
      print_int($sformatf("strobe_window_left%0d", b), value[6:0]);
      print_int($sformatf("strobe_window_right%0d", b), value[14:8]);
      reg_read(field(b, VREF_WINDOW), value);
      print_int($sformatf("vref_window_low%0d", b), value[5:0]);
      print_int($sformatf("vref_window_high%0d", b), value[13:8]);
    end

    // write burst of PRBS7 at the trained codes: the DRAM decides each bit at the write eye's
    // centre and threshold, and we compare with the bits that left the serialiser
    write_eye(params, zq_live, write);
    lane0.clear_writes();
    reg_write(CONTROL, CONTROL_RESET | (16'd1 << 4) | 16'(1 << WRITE_PRBS));
    clocks(40);
    reg_write(CONTROL, CONTROL_RESET);
    clocks(8);
    lane0.write_decisions(write.write_position, write.write_threshold, zq_live, decided);
    write_checked = decided.size();
    write_mismatches = 0;
    foreach (decided[k]) if (decided[k] != lane0.write_bit[k]) write_mismatches++;
    print_int("write_bits_checked", write_checked);
    print_int("write_bit_mismatches", write_mismatches);

    // read burst of PRBS7 at the trained codes, checked by the logic
    for (int b = 0; b < BYTES; b++) begin
      read_burst(b, 0, checked, errors);
      print_int($sformatf("read_bits_checked%0d", b), checked);
      print_int($sformatf("read_bit_mismatches%0d", b), errors);
    end

    // eyes at the trained codes, over the lane bench's read burst
    for (int b = 0; b < BYTES; b++) begin
      eyes[b] = new;
      read_eye(params, zq_live, vrefs[b], codes[b], dqs_lag_ps * 1e-12, eyes[b], dram_amplitude);
    end
    print_real("model_write_eye_mv", write.write_height * 1e3);
    print_real("model_write_eye_position_ps", write.write_position * 1e12);
    print_eyes(eyes);
    print_real("read_dq_min_mv", (lane0.dq_low < lane1.dq_low ? lane0.dq_low : lane1.dq_low) * 1e3);
    print_real("read_dq_max_mv", (lane0.dq_high > lane1.dq_high ? lane0.dq_high : lane1.dq_high) * 1e3);
    print_int("rx_table_clamps", params.rx_clamps);
    print_real("rx_table_worst_excess_mv", params.rx_worst_excess * 1e3);
    print_int("dram_overlapping_bursts", lane0.overlap_errors + lane1.overlap_errors);
    print_int("dram_unterminated_steps", lane0.unterminated_steps + lane1.unterminated_steps);

    if (!finished) $fatal(1, "training did not finish within %0d word clocks", TRAIN_LIMIT_CLOCKS);
    if (lane0.overlap_errors + lane1.overlap_errors > 0) $fatal(1, "DRAM read bursts overlapped");
  endtask

  // Byte 0's read margins, the byte whose codes the transistor lane runs, each byte's samplers,
  // and the estimate over both bytes.
  function automatic void print_eyes(eye_result eyes[BYTES]);
    real estimate = eyes[0].read_margin_ui;
    print_real("model_read_strobe_margin_ps", eyes[0].strobe_margin * 1e12);
    print_real("model_read_margin_left_ps", eyes[0].margin_left * 1e12);
    print_real("model_read_margin_right_ps", eyes[0].margin_right * 1e12);
    print_int("model_read_worst_sampler", eyes[0].worst_sampler);
    for (int b = 0; b < BYTES; b++)
      for (int s = 0; s < 4; s++) begin
        print_real($sformatf("model_read_left_ps_b%0d_s%0d", b, s), eyes[b].left[s] * 1e12);
        print_real($sformatf("model_read_right_ps_b%0d_s%0d", b, s), eyes[b].right[s] * 1e12);
      end
    for (int b = 1; b < BYTES; b++) if (eyes[b].read_margin_ui < estimate) estimate = eyes[b].read_margin_ui;
    print_real("read_margin_ui", estimate);
    print_real("read_margin_estimate_q", Q_BER);
    print_real("read_margin_estimate_rj_ps", SIGMA_RJ * 1e12);
    print_real("read_margin_estimate_noise_mv", SIGMA_NOISE * 1e3);
  endfunction

  // eye case: both bytes' eyes at codes from the command line, as the lane runs them
  task automatic run_eye();
    eye_result eyes[BYTES];
    int zq, vref, strobe;
    if (!$value$plusargs("zq_code=%d", zq) || !$value$plusargs("vref_code=%d", vref)
        || !$value$plusargs("strobe_code=%d", strobe))
      $fatal(1, "the eye case needs +zq_code, +vref_code and +strobe_code");
    if (zq < 0 || zq > 127 || vref < 0 || vref > 63 || strobe < 0 || strobe > 127)
      $fatal(1, "a code lies outside its range");
    for (int b = 0; b < BYTES; b++) begin
      eyes[b] = new;
      read_eye(params, zq, vref, strobe, dqs_lag_ps * 1e-12, eyes[b], dram_amplitude);
    end
    print_int("zq_code", zq);
    print_int("vref_code0", vref);
    print_int("strobe_code0", strobe);
    print_eyes(eyes);
  endtask

  // read eye against strobe code at the mid vref code and the reset ZQ code
  task automatic run_scan();
    eye_result eye = new;
    for (int code = 0; code < 128; code += 4) begin
      read_eye(params, 64, 32, code, dqs_lag_ps * 1e-12, eye, dram_amplitude);
      $display("scan code %0d: nearer %.1f ps (left %.1f right %.1f, sampler %0d), estimate %.3f UI",
               code, eye.strobe_margin * 1e12, eye.margin_left * 1e12, eye.margin_right * 1e12,
               eye.worst_sampler, eye.read_margin_ui);
    end
  endtask

  // zq case: the ZQ command alone on the pad of the ZQ parameter file
  task automatic run_zq();
    bit finished;
    logic [15:0] status, value;
    int code;
    apply_reset(dram_prbs_seed);
    zq_only(finished, status, code);
    print_int("zq_finished", finished);
    print_int("zq_code", code);
    reg_read(ZQ_CODE_A, value);
    print_int("zq_code_a", value[6:0]);
    reg_read(ZQ_CODE_B, value);
    print_int("zq_code_b", value[6:0]);
    print_int("zq_timeout", status[ZQ_TIMEOUT]);
    print_int("zq_range", status[ZQ_RANGE]);
    print_int("zq_status", status);
    reg_read(TRAIN_CLOCKS, value);
    print_int("zq_word_clocks", value);
    print_int("zq_compares", zq_pad.compares);
    print_real("zq_rzq_ohm", rzq_ohm);
    if (!finished) $fatal(1, "the ZQ command did not finish");
  endtask

  // selftest

  int failures = 0;

  function automatic void verdict(string name, bit pass, string reason);
    if (!pass) failures++;
    if (pass) $display("case %s: PASS", name);
    else $display("case %s: FAIL %s", name, reason);
  endfunction

  function automatic bit near(real value, real expected, real tolerance);
    return value >= expected - tolerance && value <= expected + tolerance;
  endfunction

  function automatic void expect_real(string name, real value, real expected, real tolerance);
    verdict(name, near(value, expected, tolerance),
            $sformatf("got %.6g, expected %.6g within %.3g", value, expected, tolerance));
  endfunction

  task automatic run_selftest(string good_path);
    pumdq_params bad;
    eye_result eye = new;
    string folder, message;
    string bad_files[6] = '{"model_bad_garbled.params", "model_bad_truncated.params",
                           "model_bad_count.params", "model_bad_missing.params",
                           "model_bad_order.params", "model_bad_start.params"};
    string zq_files[4] = '{"zq_bad_garbled.params", "zq_bad_missing.params", "zq_bad_count.params",
                          "zq_bad_extra.params"};
    real jitter = Q_BER * SIGMA_RJ * 1e12;
    real shift = Q_BER * SIGMA_NOISE / 0.01;   // the read edges slew 10 mV/ps

    // write eye: 100 mV less both aggressors (5 and 2 mV), scaled by leg ratio
    write_eye(params, 32, eye);
    expect_real("write_eye_height", eye.write_height * 1e3, 93.0, 0.01);
    write_eye(params, 64, eye);
    expect_real("write_eye_scaled_by_code", eye.write_height * 1e3, 193.0, 0.01);

    // read eye: at a threshold of 0 the edges cross 20 ps (rise) and 145 ps (fall) after launch,
    // and every 10 mV of threshold either way moves both nearer edges 1 ps inward
    read_eye(params, 64, 32, 64, 0.0, eye);
    expect_real("read_left_s0", eye.left[0] * 1e12, 50.0, 0.01);
    expect_real("read_right_s0", eye.right[0] * 1e12, 75.0, 0.01);
    expect_real("read_left_s1", eye.left[1] * 1e12, 80.0, 0.01);
    expect_real("read_right_s1", eye.right[1] * 1e12, 43.0, 0.01);
    expect_real("read_left_s2", eye.left[2] * 1e12, 23.0, 0.01);
    expect_real("read_right_s2", eye.right[2] * 1e12, 98.0, 0.01);
    expect_real("read_left_s3", eye.left[3] * 1e12, 110.0, 0.01);
    expect_real("read_right_s3", eye.right[3] * 1e12, 15.0, 0.01);
    verdict("read_worst_sampler", eye.worst_sampler == 3, $sformatf("picked %0d", eye.worst_sampler));
    expect_real("read_strobe_margin", eye.strobe_margin * 1e12, 15.0, 0.01);
    expect_real("read_margin_left", eye.margin_left * 1e12, 110.0, 0.01);
    expect_real("read_margin_right", eye.margin_right * 1e12, 15.0, 0.01);
    expect_real("read_estimate_left_s0", eye.left_estimate[0] * 1e12, 50.0 - shift - jitter, 0.01);
    expect_real("read_estimate_right_s0", eye.right_estimate[0] * 1e12, 75.0 - shift - jitter, 0.01);
    expect_real("read_estimate_left_s2", eye.left_estimate[2] * 1e12, 23.0 - shift - jitter, 0.01);
    verdict("read_estimate_worst", eye.worst_estimate == 2, $sformatf("picked %0d", eye.worst_estimate));
    expect_real("read_margin_ui", eye.read_margin_ui, (121.0 - 2 * shift - 2 * jitter) / 125.0, 1e-4);

    // vref code 37 (110 mV) puts the second sampler's threshold 20 mV above the eye's middle;
    // an offset of the wrong sign would put it on the middle (81 and 44 ps)
    read_eye(params, 64, 37, 64, 0.0, eye);
    expect_real("read_left_s1_vref_above_mid", eye.left[1] * 1e12, 79.0, 0.01);
    expect_real("read_right_s1_vref_above_mid", eye.right[1] * 1e12, 42.0, 0.01);

    // ODT at code 32 (80 ohm) raises the read pulse by s = (80/123)/(40/83), so a falling edge
    // crosses 100 mV 20 ps x 0.1 / (0.2 s) before its end at 145 ps, plus the 10 ps delay
    read_eye(params, 32, 32, 64, 0.0, eye);
    expect_real("read_left_odt_scaled", eye.left[0] * 1e12,
                70.0 - (155.0 - 20.0 * 0.1 / (0.2 * (80.0 / 123.0) / (40.0 / 83.0)) - 125.0), 0.01);

    // a lag moves every strobe instant
    read_eye(params, 64, 32, 64, 5e-12, eye);
    expect_real("read_left_lag", eye.left[0] * 1e12, 55.0, 0.01);

    // rxamp's kick on vref with a recovery far slower than the burst: vref rises by a fifth of DQ,
    // so the first sampler's edges cross 125 mV and move 2.5 ps inward
    params.vref_kick = 0.2;
    params.vref_tau = 1e-6;
    read_eye(params, 64, 32, 64, 0.0, eye);
    expect_real("read_left_s0_vref_kick", eye.left[0] * 1e12, 47.5, 0.05);
    expect_real("read_right_s0_vref_kick", eye.right[0] * 1e12, 72.5, 0.05);
    params.vref_kick = 0.0;
    params.vref_tau = 1e-9;

    // the second sampler's firing in the third round samples data bit 5, the last 0 before the
    // lone 1 of bit 6; 10 ps late it sits 35 ps ahead of that edge
    params.strobe_start[1][2] = 10e-12;
    read_eye(params, 64, 32, 64, 0.0, eye);
    expect_real("read_right_s1_strobe_start", eye.right[1] * 1e12, 35.0, 0.01);
    expect_real("read_left_s1_strobe_start", eye.left[1] * 1e12, 80.0, 0.01);
    params.strobe_start[1][2] = 0.0;

    // a closed eye has no margin
    read_eye(params, 64, 32, 64, 0.0, eye, 0.02);
    verdict("read_closed_eye", !eye.open[0] && eye.strobe_margin == 0.0 && eye.read_margin_ui <= 0.0,
            $sformatf("margin %.3g ps, estimate %.3g UI", eye.strobe_margin * 1e12, eye.read_margin_ui));

    // status by name, both bytes apart
    verdict("status_names_clipped", status_names(16'h1802) == "DONE, STROBE_CLIPPED byte 0, STROBE_CLIPPED byte 1",
            status_names(16'h1802));
    verdict("status_names_word_fail", status_names(16'h0242) == "DONE, WORD_FAIL byte 0, WORD_FAIL byte 1",
            status_names(16'h0242));
    verdict("status_names_unused", status_names(16'h8001) == "BUSY, unused bit 15", status_names(16'h8001));

    // strobe delay by code, linear between measured codes
    expect_real("strobe_delay_interpolated", params.strobe_delay_at(1, 64) * 1e12, 95.0, 1e-6);

    // refused parameter files
    folder = good_path;
    while (folder.len() > 0 && folder[folder.len()-1] != "/") folder = folder.substr(0, folder.len() - 2);
    foreach (bad_files[k]) begin
      bad = new;
      message = bad.load({folder, bad_files[k]});
      verdict({"refuses_", bad_files[k]}, message != "", "the file was accepted");
      if (message != "") $display("  %s", message);
    end
    bad = new;
    message = bad.load({folder, "model_no_such_file.params"});
    verdict("refuses_missing_file", message != "", "a missing file was accepted");

    // ZQ parameter files
    foreach (zq_files[k]) begin
      bad = new;
      message = bad.load_zq({folder, zq_files[k]});
      verdict({"refuses_", zq_files[k]}, message != "", "the file was accepted");
      if (message != "") $display("  %s", message);
    end
    bad = new;
    message = bad.load_zq({folder, "zq_no_such_file.params"});
    verdict("refuses_missing_zq_file", message != "", "a missing file was accepted");
    bad = new;
    message = bad.load_zq({folder, "zq_good.params"});
    verdict("loads_zq_good", message == "" && bad.rzq == 250.0 && bad.leg_ohm[64] == 640.0, message);
  endtask

  // logic bench

  `include "pumdq_logic_bench.svh"

  initial begin
    string path, name;
    int seed;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case=NAME given");
    if ($value$plusargs("seed=%d", seed)) begin
      if (seed < 1 || seed > 127) $fatal(1, "+seed must be a PRBS7 state from 1 to 127");
      dram_prbs_seed = seed[6:0];
    end
    void'($value$plusargs("dqs_lag_ps=%f", dqs_lag_ps));
    params = new;
    path = name == "zq" ? params.load_zq(path) : params.load(path);
    if (path != "") $fatal(1, "%s", path);
    if (name == "zq") rzq_ohm = params.rzq;
    if ($value$plusargs("rzq=%f", rzq_ohm) && rzq_ohm <= 0) $fatal(1, "+rzq must be positive");
    params_ready = 1;

    case (name)
      "train": run_train();
      "selftest": begin
        run_selftest(params.path);
        print_int("failures", failures);
        if (failures > 0) $fatal(1, "%0d selftest failures", failures);
      end
      "lags": begin
        run_lags();
        print_int("failures", failures);
      end
      "logic": begin
        run_logic();
        print_int("failures", failures);
        print_int("zq_open_timeouts", zq_open_timeouts);
      end
      "scan": run_scan();
      "eye": run_eye();
      "zq": run_zq();
      default: $fatal(1, "unknown case %s", name);
    endcase
    $finish;
  end

endmodule
