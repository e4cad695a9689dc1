  // Logic bench cases, included in pumdq_tb

  int zq_open_timeouts = 0;

  // words delivered on rd_data while collecting
  bit collecting = 0;
  logic [15:0] got_words[BYTES][$];

  always @(posedge clk)
    if (collecting)
      for (int b = 0; b < BYTES; b++)
        if (rd_valid[b]) got_words[b].push_back(rd_data[16*b +: 16]);

  task automatic bench_defaults();
    rzq_ohm = 240.0;
    zq_offset_extra = 0.0;
    dram_amplitude = 1.0;
    dqs_lag_ps = 0.0;
    dram_shift_ps = 0.0;
    lane0.first_bits_fail_low = 1;
    lane0.first_bits_fail_high = 0;
    lane1.first_bits_fail_low = 1;
    lane1.first_bits_fail_high = 0;
  endtask

  // edges that the fine step found at mid vref, caught as the sequencer moves on to the VREF sweep
  int fine_left[BYTES], fine_right[BYTES];
  always @(posedge clk)
    for (int b = 0; b < BYTES; b++)
      if (logic_top.strobe_write[b] && int'(logic_top.sequencer.stage) == 2) begin
        fine_left[b] = logic_top.sequencer.edge_left;
        fine_right[b] = logic_top.sequencer.edge_right;
      end

  // the known-word search's last result of each byte
  bit align_seen[BYTES], align_found_seen[BYTES];
  int align_slip_seen[BYTES];
  always @(posedge clk)
    for (int b = 0; b < BYTES; b++)
      if (logic_top.align_done[b]) begin
        align_seen[b] = 1;
        align_found_seen[b] = logic_top.align_found[b];
        align_slip_seen[b] = int'(logic_top.align_slip >> (b * $bits(logic_top.align_slip) / BYTES))
                             % (1 << ($bits(logic_top.align_slip) / BYTES));
      end

  // coarse points of each byte as the sequencer samples them (STAGE_RUN in COARSE)
  bit coarse_pass[BYTES][32];
  always @(posedge clk)
    if (logic_top.sequencer.sample_now && int'(logic_top.sequencer.state) == 4
        && int'(logic_top.sequencer.stage) == 0)
      coarse_pass[logic_top.sequencer.byte_index][logic_top.sequencer.sampled[4:0]] = logic_top.sequencer.sample_pass;

  typedef struct {
    bit finished;
    logic [15:0] status;
    int clocks;
    int zq, strobe[BYTES], vref[BYTES], slip[BYTES], left[BYTES], right[BYTES];
    int fine_left[BYTES], fine_right[BYTES];
  } training_result;

  task automatic train_from_reset(int seed, output training_result result);
    logic [15:0] value;
    apply_reset(seed);
    foreach (coarse_pass[b, k]) coarse_pass[b][k] = 0;
    fine_left = '{default: -1};
    fine_right = '{default: -1};
    train(result.finished, result.status);
    result.fine_left = fine_left;
    result.fine_right = fine_right;
    reg_read(TRAIN_CLOCKS, value);
    result.clocks = value;
    reg_read(ZQ_CODE, value);
    result.zq = value[6:0];
    for (int b = 0; b < BYTES; b++) begin
      reg_read(field(b, STROBE_CODE), value);
      result.strobe[b] = value[6:0];
      reg_read(field(b, VREF_CODE), value);
      result.vref[b] = value[5:0];
      reg_read(field(b, BITSLIP), value);
      result.slip[b] = value[3:0];
      reg_read(field(b, STROBE_WINDOW), value);
      result.left[b] = value[6:0];
      result.right[b] = value[14:8];
    end
  endtask

  function automatic string describe(training_result r);
    return {$sformatf("status 0x%h (%s) zq %0d strobe %0d/%0d (windows %0d-%0d/%0d-%0d, ", r.status,
                      status_names(r.status), r.zq,
                      r.strobe[0], r.strobe[1], r.left[0], r.right[0], r.left[1], r.right[1]),
            $sformatf("at mid vref %0d-%0d/%0d-%0d) vref %0d/%0d slip %0d/%0d", r.fine_left[0],
                      r.fine_right[0], r.fine_left[1], r.fine_right[1], r.vref[0], r.vref[1], r.slip[0],
                      r.slip[1])};
  endfunction

  // the sequencer's rule: an edge within an eighth of the window's width of code 0 or 127
  function automatic bit window_clipped(int left, int right);
    return 8 * left <= right - left || 8 * (127 - right) <= right - left;
  endfunction

  // first strobe code whose phase-0 delay reaches delay (s), or 128 past the line's end
  function automatic int code_at_delay(real delay);
    for (int code = 0; code < 128; code++)
      if (params.strobe_delay_at(0, code) >= delay) return code;
    return 128;
  endfunction

  task automatic zq_only(output bit finished, output logic [15:0] status, output int code);
    logic [15:0] value;
    int count = 0;
    reg_write(CONTROL, CONTROL_RESET | 16'(1 << ZQ));
    finished = 0;
    while (count < 4000) begin
      clocks(16);
      count += 16;
      reg_read(STATUS, value);
      if (value[DONE] && !value[BUSY]) begin
        finished = 1;
        break;
      end
    end
    reg_read(STATUS, status);
    reg_read(ZQ_CODE, value);
    code = value[6:0];
  endtask

  // Read bursts through CONTROL.READ, gap word clocks apart, and compare every delivered word
  // of each byte with the DRAM's data bits. Returns the number of wrong, missing or extra words.
  task automatic read_and_compare(int bursts, int words, int gap, output int bad, output string reason);
    logic [15:0] value;
    int first_burst[BYTES];
    bad = 0;
    reason = "";
    for (int b = 0; b < BYTES; b++) begin
      got_words[b].delete();
      first_burst[b] = b == 0 ? lane0.sent_first.size() : lane1.sent_first.size();
    end
    reg_write(BURST_WORDS, words);
    reg_write(CONTROL, CONTROL_RESET | (16'd2 << 4));
    clocks(8);
    collecting = 1;
    for (int n = 0; n < bursts; n++) begin
      int count = 0;
      reg_write(CONTROL, CONTROL_RESET | (16'd2 << 4) | 16'(1 << READ));
      do begin
        clocks(1);
        count++;
        reg_read(STATUS, value);
      end while (value[BUSY] && count < 4000);
      clocks(gap);
    end
    clocks(40);
    collecting = 0;
    reg_write(CONTROL, CONTROL_RESET);
    reg_write(BURST_WORDS, 16);

    for (int b = 0; b < BYTES; b++) begin
      logic [15:0] expected[$];
      for (int n = first_burst[b]; n < first_burst[b] + bursts; n++) begin
        int start = b == 0 ? lane0.sent_first[n] : lane1.sent_first[n];
        int count = b == 0 ? lane0.sent_words[n] : lane1.sent_words[n];
        for (int w = 0; w < count; w++) begin
          logic [15:0] word;
          for (int k = 0; k < 16; k++)
            word[k] = b == 0 ? lane0.sent_bits[start + 16*w + k] : lane1.sent_bits[start + 16*w + k];
          expected.push_back(word);
        end
      end
      if (got_words[b].size() != expected.size()) begin
        bad += got_words[b].size() > expected.size() ? got_words[b].size() - expected.size()
                                                     : expected.size() - got_words[b].size();
        if (reason == "")
          reason = $sformatf("byte %0d delivered %0d words of %0d", b, got_words[b].size(), expected.size());
      end
      for (int w = 0; w < expected.size() && w < got_words[b].size(); w++)
        if (got_words[b][w] !== expected[w]) begin
          bad++;
          if (reason == "")
            reason = $sformatf("byte %0d word %0d is %h, sent %h", b, w, got_words[b][w], expected[w]);
        end
    end
  endtask

  // The lane's decisions must fail where the eye measurement closes: over the burst that the eye
  // measures, two codes inside each edge read every word clean and two codes outside do not.
  task automatic model_eye_edges(training_result trained);
    eye_result eye = new;
    int edge_code[2], probe[4], bad;
    string reason;
    logic [6:0] seed = lane0.victim_state;
    bit expect_clean[4] = '{1, 0, 1, 0};
    string names[4] = '{"model_eye_left_inside", "model_eye_left_outside",
                        "model_eye_right_inside", "model_eye_right_outside"};
    for (int side = 0; side < 2; side++) begin
      int code = trained.strobe[0];
      int step = side == 0 ? -1 : 1;
      edge_code[side] = -1;
      while (code >= 0 && code <= 127) begin
        read_eye(params, trained.zq, trained.vref[0], code, dqs_lag_ps * 1e-12, eye, dram_amplitude, seed);
        if (!(eye.open[0] && eye.open[1] && eye.open[2] && eye.open[3])) begin
          edge_code[side] = code;
          break;
        end
        code += step;
      end
    end
    probe = '{edge_code[0] + 2, edge_code[0] - 2, edge_code[1] - 2, edge_code[1] + 2};
    for (int k = 0; k < 4; k++) begin
      if (edge_code[k / 2] < 0 || probe[k] < 0 || probe[k] > 127) begin
        verdict(names[k], 0, $sformatf("the eye's edge (code %0d) leaves no code to probe", edge_code[k / 2]));
        continue;
      end
      reg_write(field(0, STROBE_CODE), probe[k]);
      lane0.restart(seed);
      lane1.restart(seed);
      read_and_compare(1, READ_BURST_BITS / 16, 0, bad, reason);
      $display("  strobe code %0d, the eye closing at %0d: %0d words wrong of %0d", probe[k],
               edge_code[k / 2], bad, READ_BURST_BITS / 8);
      verdict(names[k], expect_clean[k] ? bad == 0 : bad > 0,
              $sformatf("code %0d (eye closes at %0d): %0d words wrong, %s", probe[k], edge_code[k / 2],
                        bad, reason));
    end
    reg_write(field(0, STROBE_CODE), trained.strobe[0]);
  endtask

  // a coarse run of points start to stop, its edges taken reach codes out
  function automatic bit run_clipped(int start, int stop, int reach);
    int left = 4 * start - reach;
    int right = 4 * stop + reach;
    if (left < 0) left = 0;
    if (right > 127) right = 127;
    return window_clipped(left, right);
  endfunction

  // first and last point of a byte's first coarse run, -1 for none
  function automatic void first_coarse_run(int b, output int run[2]);
    run = '{-1, -1};
    for (int k = 0; k < 32; k++)
      if (coarse_pass[b][k]) begin
        if (run[0] < 0) run[0] = k;
        run[1] = k;
      end else if (run[0] >= 0) break;
  endfunction

  // byte 0's left edge at mid vref as the fine step found it, moved back one UI where training
  // took the copy one UI later (bit-slip one less than nominal)
  function automatic int first_window_left(training_result r, training_result nominal);
    if (r.fine_left[0] < 0 || r.slip[0] == nominal.slip[0]) return r.fine_left[0];
    return code_at_delay(params.strobe_delay_at(0, r.fine_left[0]) - params.ui);
  endfunction

  // The flag must never be set while the coarse sweep held a run that stays unclipped with its
  // edges 5 codes out, the reach of the fine step and the re-centre.
  function automatic void check_clip_rule(string name, training_result r);
    bit held = 1;
    string runs = "";
    for (int b = 0; b < BYTES; b++) begin
      bit firm = 0;
      int start = -1;
      runs = {runs, $sformatf("byte %0d runs", b)};
      for (int k = 0; k <= 32; k++) begin
        bit pass = k < 32 && coarse_pass[b][k];
        if (pass && start < 0) start = k;
        if (!pass && start >= 0) begin
          bit unclipped = !run_clipped(start, k - 1, 5);
          runs = {runs, $sformatf(" %0d-%0d%s", 4 * start, 4 * (k - 1), unclipped ? " firm" : "")};
          firm |= unclipped;
          start = -1;
        end
      end
      runs = {runs, r.status[STROBE_CLIPPED0 + b] ? " flagged; " : "; "};
      held &= !(r.status[STROBE_CLIPPED0 + b] && firm);
    end
    verdict({name, "_clip_rule"}, held, runs);
  endfunction

  // strobe lags on both sides of a UI boundary and near the ends of the line, with the
  // clipped-window rule checked after every training
  task automatic run_lag_cases(training_result nominal);
    training_result result;
    int bad;
    string reason;

    // strobe lags across one UI, whole words compared after each training
    begin
      int slips[$];
      bit changed = 0;
      for (int lag = 0; lag < 125; lag += 25) begin
        dqs_lag_ps = lag;
        train_from_reset(dram_prbs_seed, result);
        check_clip_rule($sformatf("strobe_lag_%0dps", lag), result);
        read_and_compare(1, 16, 0, bad, reason);
        verdict($sformatf("strobe_lag_%0dps", lag), result.finished && result.status[10:2] == 0 && bad == 0,
                {describe(result), " ", reason});
        $display("  lag %0d ps: %s", lag, describe(result));
        slips.push_back(result.slip[0]);
        if (slips.size() > 1 && slips[slips.size()-1] != slips[0]) changed = 1;
      end
      verdict("strobe_lag_crosses_ui", changed, $sformatf("bit-slip stayed %0d at every lag", slips[0]));
      bench_defaults();
    end

    // DQS lags that put byte 0's left edge at mid vref on code 1 or 2, and 4 ps past code 0. The
    // first lag is found by trial, because the four phases' delays differ a little from phase
    // 0's. A window is flagged exactly when it was clipped at the fine step or after the
    // re-centre; where the line clearly holds the copy one UI later unclipped, training must take
    // it with the bit-slip one less, and where it clearly does not, the flag must be set.
    begin
      real lags[2];
      string names[2] = '{"strobe_edge_code2", "strobe_clip_code0"};
      lags[0] = (params.strobe_delay_at(0, nominal.fine_left[0]) - params.strobe_delay_at(0, 2)) * 1e12;
      for (int k = 0; k < 2; k++) begin
        bit expected = 1;
        string outcome = "";
        int left_edge;
        dqs_lag_ps = lags[k];
        train_from_reset(dram_prbs_seed, result);
        left_edge = first_window_left(result, nominal);
        for (int attempt = 0; k == 0 && attempt < 4 && !(left_edge inside {1, 2}); attempt++) begin
          if (left_edge > 0)
            lags[0] += (params.strobe_delay_at(0, left_edge) - params.strobe_delay_at(0, 2)) * 1e12;
          else
            lags[0] -= (params.strobe_delay_at(0, 2) - params.strobe_delay_at(0, 0)) * 1e12;
          dqs_lag_ps = lags[0];
          train_from_reset(dram_prbs_seed, result);
          left_edge = first_window_left(result, nominal);
        end
        if (k == 0) begin
          if (!(left_edge inside {1, 2})) begin
            expected = 0;
            outcome = $sformatf("no lag tried put byte 0's left_edge on code 1 or 2 (last %0d); ", left_edge);
          end
          lags[1] = lags[0] + (params.strobe_delay_at(0, left_edge > 0 ? left_edge : 0)
                               - params.strobe_delay_at(0, 0)) * 1e12 + 4.0;
        end
        check_clip_rule(names[k], result);
        read_and_compare(1, 16, 0, bad, reason);
        for (int b = 0; b < BYTES; b++) begin
          real shift = params.ui - lags[k] * 1e-12;
          int copy_left = code_at_delay(params.strobe_delay_at(0, nominal.fine_left[b]) + shift);
          int copy_right = code_at_delay(params.strobe_delay_at(0, nominal.fine_right[b]) + shift) - 1;
          int width = copy_right - copy_left;
          int room = 127 - copy_right;
          bit flagged = result.status[STROBE_CLIPPED0 + b];
          bit clipped_seen = window_clipped(result.left[b], result.right[b])
                             || window_clipped(result.fine_left[b], result.fine_right[b]);
          string copy = "borderline";
          expected &= flagged == clipped_seen;
          if (copy_left > 4 && 8 * (room - 4) > width) begin
            copy = "unclipped";
            expected &= !flagged && result.slip[b] == nominal.slip[b] - 1;
          end else if (8 * (room + 4) <= width) begin
            copy = "clipped";
            expected &= flagged;
          end
          outcome = {outcome, $sformatf("byte %0d copy %0d-%0d %s, %s; ", b, copy_left, copy_right, copy,
                                        flagged ? string'("flagged") : string'("not flagged"))};
        end
        $display("  lag %.1f ps: %s%s", lags[k], outcome, describe(result));
        verdict(names[k], result.finished && result.status[10:2] == 0 && expected && bad == 0,
                {$sformatf("lag %.1f ps, ", lags[k]), outcome, describe(result), " ", reason});
      end

      // At tt the line cannot hold a whole window beside its copy, so here bits 0 to 6 fail over
      // the copy's later half: the clipped window must give way to the narrower unclipped copy.
      begin
        int copy_left[BYTES], copy_end[BYTES];
        bit taken = 1;
        dqs_lag_ps = lags[1];
        for (int b = 0; b < BYTES; b++) begin
          copy_left[b] = code_at_delay(params.strobe_delay_at(0, nominal.fine_left[b]) + params.ui
                                       - lags[1] * 1e-12);
          copy_end[b] = copy_left[b] + (nominal.fine_right[b] - nominal.fine_left[b]) / 2;
        end
        lane0.first_bits_fail_low = copy_end[0];
        lane0.first_bits_fail_high = 127;
        lane1.first_bits_fail_low = copy_end[1];
        lane1.first_bits_fail_high = 127;
        train_from_reset(dram_prbs_seed, result);
        check_clip_rule("strobe_clip_copy", result);
        read_and_compare(1, 16, 0, bad, reason);
        // The copy's left edge is not the lag-0 window's moved by one UI: the chosen vref and the
        // strobe path's start-up move the first bits' crossings by a few codes at the re-centre.
        // So the window counts as the copy when it lies wholly past the clipped one and below the cut.
        for (int b = 0; b < BYTES; b++) begin
          int clipped_right = code_at_delay(params.strobe_delay_at(0, nominal.fine_right[b]) - lags[1] * 1e-12);
          taken &= result.left[b] > clipped_right && result.right[b] < copy_end[b]
                   && result.slip[b] == nominal.slip[b] - 1;
        end
        $display("  lag %.1f ps, copies cut at %0d/%0d: %s", lags[1], copy_end[0], copy_end[1], describe(result));
        verdict("strobe_clip_copy", result.finished && result.status[12:2] == 0 && taken && bad == 0,
                {$sformatf("lag %.1f ps, copies %0d-%0d/%0d-%0d, ", lags[1], copy_left[0], copy_end[0] - 1,
                           copy_left[1], copy_end[1] - 1), describe(result), " ", reason});
      end
      bench_defaults();
    end

    // A DQS lag that puts byte 0's first passing coarse point on code 8 or 12, where the run
    // passes the coarse rule with its edges 2 codes out but becomes clipped with the 5 codes that
    // the fine step and the re-centre can add. Bits 0 to 6 fail over the later half of the copy
    // one UI later, and further where the line is short (ff), until the copy's coarse run stays
    // unclipped with its edges 5 codes out, so training must take the copy.
    begin
      real lag = (params.strobe_delay_at(0, nominal.fine_left[0]) - params.strobe_delay_at(0, 10)) * 1e12;
      int copy_left[BYTES], copy_end[BYTES], first[2];
      bit taken = 1;
      string outcome = "";
      for (int attempt = 0; attempt < 4; attempt++) begin
        dqs_lag_ps = lag;
        for (int b = 0; b < BYTES; b++) begin
          copy_left[b] = code_at_delay(params.strobe_delay_at(0, nominal.fine_left[b]) + params.ui
                                       - lag * 1e-12);
          copy_end[b] = copy_left[b] + (nominal.fine_right[b] - nominal.fine_left[b]) / 2;
          while (copy_end[b] > copy_left[b] + 8 && run_clipped((copy_left[b] + 3) / 4, (copy_end[b] - 1) / 4, 5))
            copy_end[b]--;
        end
        lane0.first_bits_fail_low = copy_end[0];
        lane0.first_bits_fail_high = 127;
        lane1.first_bits_fail_low = copy_end[1];
        lane1.first_bits_fail_high = 127;
        train_from_reset(dram_prbs_seed, result);
        first_coarse_run(0, first);
        if (first[0] < 0 || (first[0] inside {2, 3} && !run_clipped(first[0], first[1], 2)
                             && run_clipped(first[0], first[1], 5)))
          break;
        lag += (params.strobe_delay_at(0, 4 * first[0]) - params.strobe_delay_at(0, 12)) * 1e12;
      end
      check_clip_rule("strobe_firm_copy", result);
      read_and_compare(1, 16, 0, bad, reason);
      if (!(first[0] inside {2, 3} && !run_clipped(first[0], first[1], 2) && run_clipped(first[0], first[1], 5))) begin
        taken = 0;
        outcome = $sformatf("no lag tried put byte 0's first run at code 8 or 12 inside the coarse rule (last %0d-%0d); ",
                            4 * first[0], 4 * first[1]);
      end
      for (int b = 0; b < BYTES; b++)
        if (run_clipped((copy_left[b] + 3) / 4, (copy_end[b] - 1) / 4, 5)) begin
          taken = 0;
          outcome = {outcome, $sformatf("byte %0d's copy %0d-%0d does not fit the line unclipped; ", b,
                                        copy_left[b], copy_end[b] - 1)};
        end
      for (int b = 0; b < BYTES; b++)
        taken &= !result.status[STROBE_CLIPPED0 + b] && result.left[b] > 4 * first[1]
                 && result.right[b] < copy_end[b] && result.slip[b] == nominal.slip[b] - 1;
      $display("  lag %.1f ps, first run %0d-%0d, copies cut at %0d/%0d: %s", lag, 4 * first[0], 4 * first[1],
               copy_end[0], copy_end[1], describe(result));
      verdict("strobe_firm_copy", result.finished && result.status[12:2] == 0 && taken && bad == 0,
              {$sformatf("lag %.1f ps, first run %0d-%0d, copies %0d-%0d/%0d-%0d, ", lag, 4 * first[0],
                         4 * first[1], copy_left[0], copy_end[0] - 1, copy_left[1], copy_end[1] - 1),
               outcome, describe(result), " ", reason});
      bench_defaults();
    end

  endtask

  // nominal training and the lag cases alone, for another corner's parameters
  task automatic run_lags();
    training_result nominal;
    bench_defaults();
    train_from_reset(dram_prbs_seed, nominal);
    verdict("nominal_training", nominal.finished && nominal.status[12:2] == 0, describe(nominal));
    $display("  nominal %s", describe(nominal));
    run_lag_cases(nominal);
  endtask

  task automatic run_logic();
    training_result nominal, result;
    bit finished;
    logic [15:0] status;
    int code, reference_code, bad;
    string reason;
    real legs_top, pin_ohm;

    bench_defaults();

    // nominal training, the reference for the cases below
    train_from_reset(dram_prbs_seed, nominal);
    verdict("nominal_training", nominal.finished && nominal.status[12:2] == 0, describe(nominal));
    $display("  nominal %s", describe(nominal));

    // open ZQ resistor
    rzq_ohm = 1e12;
    train_from_reset(dram_prbs_seed, result);
    if (result.finished && result.status[ZQ_TIMEOUT] && result.zq == 64) zq_open_timeouts++;
    verdict("zq_open", result.finished && result.status[ZQ_TIMEOUT] && result.zq == 64, describe(result));
    bench_defaults();

    // a resistor so small that even code 127 leaves the pad above vref_zq by 20 mV
    legs_top = params.leg_ohm[127] / 10.0;
    pin_ohm = 0.8 * legs_top * (params.vddq / (params.vref_zq + 0.02) - 1.0);
    rzq_ohm = pin_ohm;
    train_from_reset(dram_prbs_seed, result);
    verdict("zq_pinned", result.finished && result.status[ZQ_RANGE] && result.zq == 127 && result.clocks <= 4096,
            {$sformatf("rzq %.1f ohm, %0d word clocks, ", pin_ohm, result.clocks), describe(result)});
    print_int("zq_pinned_training_word_clocks", result.clocks);
    bench_defaults();

    // comparator offset of +3 and -3 mV
    apply_reset(dram_prbs_seed);
    zq_only(finished, status, reference_code);
    verdict("zq_no_offset", finished && status[10:2] == 0, $sformatf("status 0x%h", status));
    for (int sign = -1; sign <= 1; sign += 2) begin
      string name = "zq_offset_minus3mv";
      if (sign > 0) name = "zq_offset_plus3mv";
      zq_offset_extra = sign * 3e-3;
      apply_reset(dram_prbs_seed);
      zq_only(finished, status, code);
      verdict(name,
              finished && status[10:2] == 0 && code >= reference_code - 1 && code <= reference_code + 1,
              $sformatf("code %0d against %0d, status 0x%h", code, reference_code, status));
    end
    bench_defaults();

    // closed eye: the DRAM's data amplitude nearly zero
    dram_amplitude = 0.02;
    train_from_reset(dram_prbs_seed, result);
    verdict("closed_eye", result.finished && result.status[STROBE_FAIL0] && result.status[STROBE_FAIL0 + 3],
            describe(result));
    bench_defaults();

    // Only data bits 0 to 6 of each burst fail, over the first quarter of each byte's window, so
    // the window that the whole burst sees starts a quarter in and ends where it did.
    begin
      int fail_high[BYTES];
      bit found = 1;
      for (int b = 0; b < BYTES; b++)
        fail_high[b] = nominal.left[b] + (nominal.right[b] - nominal.left[b]) / 4;
      lane0.first_bits_fail_low = 0;
      lane0.first_bits_fail_high = fail_high[0];
      lane1.first_bits_fail_low = 0;
      lane1.first_bits_fail_high = fail_high[1];
      train_from_reset(dram_prbs_seed, result);
      read_and_compare(1, 16, 0, bad, reason);
      for (int b = 0; b < BYTES; b++)
        found &= result.left[b] > fail_high[b] && result.right[b] >= nominal.right[b] - 2
                 && result.right[b] <= nominal.right[b] + 2;
      $display("  bits 0 to 6 fail up to codes %0d/%0d: %s", fail_high[0], fail_high[1], describe(result));
      verdict("first_bits_fail", result.finished && result.status[12:2] == 0 && found && bad == 0,
              {$sformatf("bits 0 to 6 fail up to codes %0d/%0d, ", fail_high[0], fail_high[1]),
               describe(result), " ", reason});
      bench_defaults();
    end

    run_lag_cases(nominal);

    // two bursts with gaps of several lengths, then full-rate reads at several rclk phases
    train_from_reset(dram_prbs_seed, result);
    model_eye_edges(result);
    for (int k = 0; k < 5; k++) begin
      int gaps[5] = '{0, 1, 3, 8, 40};
      read_and_compare(2, 8, gaps[k], bad, reason);
      verdict($sformatf("two_bursts_gap_%0d", gaps[k]), bad == 0, reason);
    end
    for (int phase = 0; phase < 1000; phase += 125) begin
      dram_shift_ps = phase;
      read_and_compare(2, 32, 0, bad, reason);
      verdict($sformatf("rclk_phase_%0dps", phase), bad == 0, reason);
    end
    bench_defaults();

    // training from several PRBS phases
    begin
      int seeds[4] = '{7'h7f, 7'h15, 7'h4a, 7'h33};
      training_result first;
      foreach (seeds[k]) begin
        bit same = 1;
        train_from_reset(seeds[k], result);
        if (k == 0) first = result;
        for (int b = 0; b < BYTES; b++)
          same &= result.strobe[b] >= first.strobe[b] - 2 && result.strobe[b] <= first.strobe[b] + 2
                  && result.vref[b] >= first.vref[b] - 2 && result.vref[b] <= first.vref[b] + 2
                  && result.slip[b] == first.slip[b];
        $display("  seed %02h: %s", seeds[k], describe(result));
        verdict($sformatf("prbs_phase_%02h", seeds[k]), result.finished && result.status[12:2] == 0 && same,
                describe(result));
      end
    end

    // The DRAM sends the known word a byte out of turn, so the logic's word lies only at bit-slip
    // 8 or more. The search must refuse it (it would read the FIFO entry that the gear never
    // writes) and training must set WORD_FAIL. BITSLIP holds 3 bits.
    begin
      logic [15:0] value;
      bit refused = 1;
      string seen = "";
      apply_reset(dram_prbs_seed);
      foreach (coarse_pass[b, k]) coarse_pass[b][k] = 0;
      known_word = {known_word[7:0], known_word[15:8]};
      align_seen = '{default: 0};
      train(result.finished, result.status);
      for (int b = 0; b < BYTES; b++) begin
        refused &= align_seen[b] && !align_found_seen[b] && result.status[WORD_FAIL0 + 3 * b];
        seen = {seen, $sformatf("byte %0d search %s%s; ", b, !align_seen[b] ? "not run"
                                : align_found_seen[b] ? $sformatf("found at bit-slip %0d", align_slip_seen[b])
                                : "refused", result.status[WORD_FAIL0 + 3 * b] ? ", WORD_FAIL" : "")};
      end
      reg_write(field(0, BITSLIP), 16'd11);
      reg_read(field(0, BITSLIP), value);
      $display("  known word 0x%h sent, 0x%h expected: %sBITSLIP written 11 reads %0d", known_word,
               {known_word[7:0], known_word[15:8]}, seen, value);
      verdict("known_word_slip_above_7", result.finished && refused && value == 16'd3,
              $sformatf("%sstatus 0x%h, BITSLIP written 11 reads %0d", seen, result.status, value));
      known_word = 16'h0f35;
    end

    // reset in the middle of byte 0's sweeps, then a whole training
    begin
      apply_reset(dram_prbs_seed);
      reg_write(CONTROL, CONTROL_RESET | 16'(1 << TRAIN));
      clocks(900);
      train_from_reset(dram_prbs_seed, result);
      verdict("reset_mid_training",
              result.finished && result.status[10:2] == 0 && result.strobe[0] >= nominal.strobe[0] - 2
              && result.strobe[0] <= nominal.strobe[0] + 2 && result.slip[0] == nominal.slip[0],
              describe(result));
    end
  endtask
