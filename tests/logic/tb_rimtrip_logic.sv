`timescale 1ns/1ps

module tb_rimtrip_logic;

  localparam real Period = 5.0;
  localparam real Vdd = 1.2;
  localparam real LadderBottom = 0.52;
  localparam real Lsb = 0.015;
  localparam real Shift = 2.0 * Lsb;
  localparam int MaxSamples = 2048;
  localparam int TraceLength = 4096;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [30:0] d;
  logic        start = 1'b0;
  logic        fast = 1'b0;
  logic        single = 1'b0;
  logic [1:0]  ramps = 2'd0;
  logic [3:0]  trim = 4'd0;
  logic [5:0]  hist_addr = 6'd0;
  logic [4:0]  code;
  logic        busy;
  logic [4:0]  pairs;
  logic        truncated;
  logic [15:0] hist_data;
  logic        sel_ramp, ramp_on, ramp_reset, ramp_step, ramp_fast;
  logic [3:0]  ramp_trim;

  int passed = 0;
  int failed = 0;

  bit clock_enable = 1'b1;

  always begin
    #(Period / 2.0);
    if (clock_enable)
      clk = !clk;
  end

  rimtrip_logic dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .d          (d),
    .start      (start),
    .fast       (fast),
    .single     (single),
    .ramps      (ramps),
    .trim       (trim),
    .hist_addr  (hist_addr),
    .code       (code),
    .busy       (busy),
    .pairs      (pairs),
    .truncated  (truncated),
    .hist_data  (hist_data),
    .sel_ramp   (sel_ramp),
    .ramp_on    (ramp_on),
    .ramp_reset (ramp_reset),
    .ramp_step  (ramp_step),
    .ramp_fast  (ramp_fast),
    .ramp_trim  (ramp_trim)
  );

  // a self-test stays far below 65535 counts a bin, so saturation is driven
  // on a separate histogram instance with its own clock
  logic        saturation_clk = 1'b0;
  logic        saturation_clear = 1'b0;
  logic        saturation_count = 1'b0;
  logic [5:0]  saturation_bin = 6'd0;
  logic [5:0]  saturation_read = 6'd0;
  logic [15:0] saturation_data;

  rimtrip_histogram saturation_unit (
    .clk          (saturation_clk),
    .rst_n        (rst_n),
    .clear        (saturation_clear),
    .count_enable (saturation_count),
    .count_bin    (saturation_bin),
    .read_bin     (saturation_read),
    .read_data    (saturation_data)
  );

  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %.1f ns: %s", $realtime, message);
    end
  endtask

  function automatic int ideal_code(input real held);
    int ones = 0;
    for (int k = 1; k <= 31; k++)
      if (held > LadderBottom + Lsb * k)
        ones++;
    return ones;
  endfunction

  function automatic logic [30:0] thermometer(input int level);
    logic [30:0] bits = '0;
    for (int k = 0; k < level; k++)
      bits[k] = 1'b1;
    return bits;
  endfunction

  function automatic int ones_of(input logic [30:0] bits);
    int ones = 0;
    for (int k = 0; k < 31; k++)
      ones += bits[k];
    return ones;
  endfunction

  // $isunknown of Icarus misses unknown bits in words wider than 32 bits
  function automatic bit outputs_known();
    return (^{code, busy, pairs, truncated, hist_data, sel_ramp, ramp_on, ramp_reset,
              ramp_step, ramp_fast, ramp_trim}) !== 1'bx;
  endfunction

  // behavioural ramp and comparators

  real         rate = 0.0;
  real         v_ramp = Vdd;
  bit          step_applied = 1'b0;
  real         held;
  int          sample_code;
  logic [30:0] d_model = '0;
  logic [30:0] d_direct = '0;
  bit          use_model = 1'b1;

  assign d = use_model ? d_model : d_direct;

  // reference window model and sequence monitor

  int  edge_count = 0;
  bit  run_fast = 1'b0;
  int  run_ramps = 0;
  int  expected_hist [64];
  int  counts [64];
  int  window_total [2];
  int  ramp_count = 0;
  int  last_ramp_length [2];
  int  last_ramp_cycles [2];
  bit  expected_truncated = 1'b0;
  int  codes [MaxSamples];
  int  sample_index = 0;
  int  release_edge = 0;
  int  settle_edge = 0;
  int  step_edge = -1;
  int  sequence_errors = 0;
  bit  was_on = 1'b0;
  bit  was_reset = 1'b1;
  bit  was_step = 1'b0;
  bit  was_busy = 1'b0;
  int  pair_errors = 0;
  int  last_end_edge = -1;
  int  busy_fall_edge = -1;

  // outputs of every edge from the start edge on, and the release and end of each ramp
  int          trace_base = 0;
  logic [15:0] trace [TraceLength];
  int          trace_release [32];
  int          trace_end [32];

  task automatic clear_expectations();
    for (int b = 0; b < 64; b++)
      expected_hist[b] = 0;
    window_total[0] = 0;
    window_total[1] = 0;
    ramp_count = 0;
    expected_truncated = 1'b0;
    pair_errors = 0;
    last_end_edge = -1;
    busy_fall_edge = -1;
    for (int r = 0; r < 32; r++) begin
      trace_release[r] = -1;
      trace_end[r] = -1;
    end
  endtask

  function automatic int ramps_a_pair();
    return (run_ramps == 1 || run_ramps == 2) ? 1 : 2;
  endfunction

  function automatic int ramp_kind(input int index);
    if (run_ramps == 1)
      return 0;
    if (run_ramps == 2)
      return 1;
    return index % 2;
  endfunction

  task automatic close_ramp(input int kind);
    int timeout = run_fast ? 384 : 1536;
    int zeros = 0;
    int last = -1;
    int length = 0;
    int i;

    for (i = 8; i < timeout && last < 0; i++) begin
      if (i > sample_index) begin
        check(1'b0, $sformatf("ramp %0d ended at sample %0d before its window closed",
                              ramp_count, sample_index));
        return;
      end
      expected_hist[32 * kind + codes[i]]++;
      length++;
      zeros = (codes[i] == 0) ? zeros + 1 : 0;
      if (zeros == 8)
        last = i;
    end
    if (last < 0) begin
      last = timeout - 1;
      expected_truncated = 1'b1;
    end

    // the ramp ends on the edge that counts the last window sample, three after its own
    check(sample_index == last + 3,
          $sformatf("ramp %0d released for %0d cycles, expected %0d (last window sample %0d)",
                    ramp_count, sample_index, last + 3, last));
    if (kind == 1)
      check(step_edge == release_edge + 2,
            $sformatf("ramp_step rose %0d cycles after release of shifted ramp %0d",
                      step_edge - release_edge, ramp_count));
    else
      check(step_edge < 0, $sformatf("ramp_step rose in plain ramp %0d", ramp_count));
    check(!ramp_step, $sformatf("ramp_step still high after ramp %0d", ramp_count));

    window_total[kind] += length;
    last_ramp_length[kind] = length;
    last_ramp_cycles[kind] = sample_index;
    ramp_count++;
    if (pairs != ramp_count / ramps_a_pair())
      pair_errors++;
  endtask

  always @(posedge clk) begin
    held = v_ramp + (step_applied ? Shift : 0.0);
    sample_code = ideal_code(held);
    edge_count++;

    #0.1;
    if (!rst_n) begin
      was_on = 1'b0;
      was_reset = 1'b1;
      was_step = 1'b0;
      was_busy = 1'b0;
    end else begin
      if (busy && !was_busy) begin
        settle_edge = edge_count;
        trace_base = edge_count;
      end
      if (!busy && was_busy)
        busy_fall_edge = edge_count;
      if (edge_count - trace_base < TraceLength)
        trace[edge_count - trace_base] = {pairs, code, truncated, sel_ramp, busy, ramp_step,
                                          ramp_on, ramp_reset};
      if (ramp_reset && !was_reset)
        settle_edge = edge_count;
      if (sel_ramp != busy || (busy && ramp_on == ramp_reset))
        sequence_errors++;
      if (!busy && (ramp_on || !ramp_reset || ramp_step || sel_ramp))
        sequence_errors++;
      if (ramp_step && !ramp_on)
        sequence_errors++;

      if (ramp_on && !was_on) begin
        check(edge_count - settle_edge == 32,
              $sformatf("ramp %0d held in reset for %0d cycles", ramp_count,
                        edge_count - settle_edge));
        release_edge = edge_count;
        if (ramp_count < 32)
          trace_release[ramp_count] = edge_count - trace_base;
        sample_index = 0;
        codes[0] = sample_code;
        step_edge = -1;
      end else if (was_on && sample_index < MaxSamples - 1) begin
        sample_index++;
        codes[sample_index] = sample_code;
      end
      if (ramp_step && !was_step)
        step_edge = edge_count;
      if (!ramp_on && was_on) begin
        last_end_edge = edge_count;
        if (ramp_count < 32)
          trace_end[ramp_count] = edge_count - trace_base;
        close_ramp(ramp_kind(ramp_count));
      end

      was_on = ramp_on;
      was_reset = ramp_reset;
      was_step = ramp_step;
      was_busy = busy;
    end

    // next sample of the ramp, with the step settled by the following edge
    if (ramp_reset)
      v_ramp = Vdd;
    else if (ramp_on)
      v_ramp = v_ramp - (ramp_fast ? rate : rate / 4.0);
    step_applied = ramp_step;

    #1.4;
    d_model = thermometer(sample_code);
  end

  // helpers

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #0.2;
  endtask

  task automatic read_histogram();
    for (int a = 0; a < 64; a++) begin
      hist_addr = 6'(a);
      #0.05;
      counts[a] = $isunknown(hist_data) ? -1 : int'(hist_data);
    end
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_idle(input int limit, input string name);
    int waited = 0;
    while (busy && waited < limit) begin
      @(posedge clk);
      waited++;
    end
    #0.2;
    check(!busy, $sformatf("%s still busy after %0d cycles", name, limit));
  endtask

  task automatic run_selftest(input bit fast_mode, input bit single_mode, input logic [3:0] trim_value,
                              input real ramp_rate, input string name,
                              input logic [1:0] ramps_mode = 2'd0);
    int nonzero_bins = 0;

    clear_expectations();
    run_fast = fast_mode;
    run_ramps = ramps_mode;
    fast = fast_mode;
    single = single_mode;
    ramps = ramps_mode;
    trim = trim_value;
    rate = ramp_rate;
    sequence_errors = 0;
    pulse_start();
    #0.2;
    check(busy && sel_ramp && ramp_reset && !ramp_on && !ramp_step,
          $sformatf("%s: busy, sel_ramp and a parked ramp after start", name));
    check(pairs == 0 && !truncated, $sformatf("%s: pairs and truncated cleared by start", name));
    check(ramp_fast == fast_mode && ramp_trim == trim_value,
          $sformatf("%s: ramp_fast and ramp_trim latched at start", name));
    read_histogram();
    for (int a = 0; a < 64; a++)
      if (counts[a] != 0)
        nonzero_bins++;
    check(nonzero_bins == 0, $sformatf("%s: %0d bins not cleared by start", name, nonzero_bins));

    // inputs after start must have no effect
    fast = !fast_mode;
    single = !single_mode;
    ramps = ramps_mode ^ 2'd1;
    trim = ~trim_value;
    cycles(40);
    check(ramp_fast == fast_mode && ramp_trim == trim_value,
          $sformatf("%s: ramp_fast and ramp_trim hold the latched values", name));
  endtask

  task automatic compare_histograms(input string name, input int pair_count);
    int sums [2];
    int mismatches = 0;

    read_histogram();
    sums[0] = 0;
    sums[1] = 0;
    for (int a = 0; a < 64; a++) begin
      sums[a / 32] += counts[a];
      if (counts[a] != expected_hist[a]) begin
        mismatches++;
        if (mismatches <= 4)
          $display("  %s: bin %0d holds %0d, expected %0d", name, a, counts[a], expected_hist[a]);
      end
    end
    check(mismatches == 0, $sformatf("%s: %0d bins differ from the reference window", name, mismatches));
    check(sums[0] == window_total[0] && sums[1] == window_total[1],
          $sformatf("%s: histograms sum to %0d and %0d, windows to %0d and %0d", name,
                    sums[0], sums[1], window_total[0], window_total[1]));
    check(ramp_count == ramps_a_pair() * pair_count,
          $sformatf("%s: %0d ramps, expected %0d", name, ramp_count, ramps_a_pair() * pair_count));
    check(pairs == pair_count, $sformatf("%s: pairs is %0d, expected %0d", name, pairs, pair_count));
    check(pair_errors == 0,
          $sformatf("%s: pairs off the completed ramp count after %0d ramps", name, pair_errors));
    check(busy_fall_edge >= 0 && busy_fall_edge == last_end_edge,
          $sformatf("%s: busy fell at edge %0d, the last ramp ended at edge %0d", name,
                    busy_fall_edge, last_end_edge));
    check(truncated == expected_truncated,
          $sformatf("%s: truncated is %0b, expected %0b", name, truncated, expected_truncated));
    check(sequence_errors == 0,
          $sformatf("%s: %0d cycles with busy, sel_ramp, ramp_on and ramp_reset inconsistent", name,
                    sequence_errors));
    check(!busy && !sel_ramp && !ramp_on && ramp_reset && !ramp_step,
          $sformatf("%s: parked after the last pair", name));
  endtask

  // tests

  task automatic test_reset();
    int nonzero_bins = 0;

    #1.0 rst_n = 1'b0;
    #0.2;
    check(outputs_known(), "outputs known while in reset");
    check(!busy && !sel_ramp && !ramp_on && ramp_reset && !ramp_step,
          "parked ramp and idle in reset");
    check(code == 0 && pairs == 0 && !truncated && ramp_trim == 0 && !ramp_fast,
          "code, pairs, truncated and ramp settings zero in reset");
    read_histogram();
    for (int a = 0; a < 64; a++)
      if (counts[a] != 0)
        nonzero_bins++;
    check(nonzero_bins == 0, $sformatf("%0d histogram bins not zero in reset", nonzero_bins));

    @(negedge clk);
    rst_n = 1'b1;
    cycles(50);
    check(outputs_known(), "outputs known after reset");
    check(!busy && !sel_ramp && !ramp_on && ramp_reset && !ramp_step,
          "idle and parked 50 cycles after reset");
  endtask

  task automatic test_encoder();
    int errors = 0;
    int wild = 0;
    logic [30:0] pattern;
    logic [4:0] result;

    use_model = 1'b0;

    // latency, a sample is taken on edge k and its code is out after edge k+2
    @(posedge clk);
    #1.5 d_direct = thermometer(20);
    @(posedge clk);
    #0.1;
    check(code != 20, $sformatf("code %0d already one edge after a sample of 20", code));
    @(posedge clk);
    #0.1;
    check(code == 20, $sformatf("code %0d two edges after a sample of 20", code));

    // capture on the falling edge, a change after it waits for the next one
    @(posedge clk);
    #1.5 d_direct = thermometer(3);
    #1.5 d_direct = thermometer(27);
    repeat (2) @(posedge clk);
    #0.1;
    check(code == 3, $sformatf("code %0d after a change past the falling edge, expected 3", code));
    @(posedge clk);
    #0.1;
    check(code == 27, $sformatf("code %0d a cycle later, expected 27", code));

    for (int level = 0; level <= 31; level++) begin
      @(posedge clk);
      #1.5 d_direct = thermometer(level);
      repeat (2) @(posedge clk);
      #0.1;
      if (code != level)
        errors++;
    end
    check(errors == 0, $sformatf("%0d clean thermometer levels misconverted", errors));

    // every single bubble or sparkle, anywhere in the word
    errors = 0;
    for (int level = 0; level <= 31; level++)
      for (int flip = 0; flip < 31; flip++) begin
        pattern = thermometer(level);
        pattern[flip] = !pattern[flip];
        @(posedge clk);
        #1.5 d_direct = pattern;
        repeat (2) @(posedge clk);
        #0.1;
        result = code;
        if ((int'(result) - level) > 1 || (level - int'(result)) > 1) begin
          wild++;
          if (wild <= 4)
            $display("  level %0d with bit %0d flipped gives code %0d", level, flip, result);
        end
        if (result != ones_of(pattern))
          errors++;
      end
    check(wild == 0, $sformatf("%0d single-bubble or sparkle patterns moved the code by more than one", wild));
    check(errors == 0, $sformatf("%0d flipped patterns not converted to their ones count", errors));

    @(posedge clk);
    #1.5 d_direct = '0;
    cycles(3);
    use_model = 1'b1;
  endtask

  task automatic test_single_pair();
    int t_plain, t_shifted, late;

    // 3.3 mV a sample: the plain ramp crosses the top tap after sample 65 and
    // the bottom tap after sample 201, the shifted one nine samples later
    run_selftest(1'b1, 1'b1, 4'd5, 3.3e-3, "single pair");
    wait_idle(1000, "single pair");
    compare_histograms("single pair", 1);

    read_histogram();
    check(counts[31] == 58 && counts[63] == 67,
          $sformatf("window opens on sample 8: top bins %0d and %0d, expected 58 and 67",
                    counts[31], counts[63]));
    check(counts[0] == 8 && counts[32] == 8,
          $sformatf("window closes on the 8th zero: zero bins %0d and %0d, expected 8 and 8",
                    counts[0], counts[32]));
    check(last_ramp_length[0] == 202 && last_ramp_length[1] == 211,
          $sformatf("window lengths %0d and %0d, expected 202 and 211",
                    last_ramp_length[0], last_ramp_length[1]));
    check(last_ramp_cycles[0] == 212 && last_ramp_cycles[1] == 221,
          $sformatf("ramps released for %0d and %0d cycles, expected 212 and 221",
                    last_ramp_cycles[0], last_ramp_cycles[1]));

    // trip times from the top: the shifted ramp crosses every tap later
    late = 0;
    t_plain = 8;
    t_shifted = 8;
    for (int k = 31; k >= 1; k--) begin
      t_plain += counts[k];
      t_shifted += counts[32 + k];
      if (t_shifted <= t_plain) begin
        late++;
        $display("  trip %0d: t2 %0d not above t1 %0d", k, t_shifted, t_plain);
      end
    end
    check(late == 0, $sformatf("t2 not above t1 at %0d trips", late));

    cycles(20);
    check(!busy && pairs == 1, "still idle with one pair after the run");
  endtask

  task automatic test_sixteen_pairs();
    int pairs_seen;

    run_selftest(1'b1, 1'b0, 4'd9, 3.3e-3, "sixteen pairs");

    // a start in the middle of the run must neither restart nor clear
    while (pairs < 5)
      @(posedge clk);
    cycles(100);
    pairs_seen = pairs;
    fast = 1'b0;
    single = 1'b1;
    pulse_start();
    cycles(2);
    check(busy && pairs == pairs_seen, "start while busy neither stops nor clears");
    check(ramp_fast && ramp_trim == 4'd9, "start while busy latches nothing");
    run_fast = 1'b1;

    wait_idle(10000, "sixteen pairs");
    compare_histograms("sixteen pairs", 16);
  endtask

  task automatic test_timeout(input bit fast_mode);
    string name = fast_mode ? "fast time-out" : "slow time-out";
    int timeout = fast_mode ? 384 : 1536;

    // 0.4 mV a sample in fast mode, a quarter in slow mode, never leaves code 31
    run_selftest(fast_mode, 1'b1, 4'd2, 0.4e-3, name);
    wait_idle(4000, name);
    compare_histograms(name, 1);
    read_histogram();
    check(truncated, $sformatf("%s: truncated set", name));
    check(counts[31] == timeout - 8 && counts[63] == timeout - 8,
          $sformatf("%s: top bins %0d and %0d, expected %0d", name, counts[31], counts[63], timeout - 8));
    check(last_ramp_cycles[0] == timeout + 2 && last_ramp_cycles[1] == timeout + 2,
          $sformatf("%s: ramps released for %0d and %0d cycles, expected %0d", name,
                    last_ramp_cycles[0], last_ramp_cycles[1], timeout + 2));
    cycles(10);
    check(truncated, $sformatf("%s: truncated sticky in idle", name));
  endtask

  task automatic test_truncated_cleared();
    run_selftest(1'b1, 1'b1, 4'd0, 3.3e-3, "run after a time-out");
    wait_idle(1000, "run after a time-out");
    compare_histograms("run after a time-out", 1);
  endtask

  task automatic test_reset_mid_run();
    int nonzero = 0;

    run_selftest(1'b1, 1'b0, 4'd7, 3.3e-3, "reset mid-run");
    while (pairs < 3)
      @(posedge clk);
    cycles(150);
    #1.0 rst_n = 1'b0;
    #0.1;
    check(outputs_known(), "outputs known after a reset mid-run");
    check(!busy && !sel_ramp && !ramp_on && ramp_reset && !ramp_step && pairs == 0 && !truncated,
          "reset mid-run parks the ramp and clears pairs");
    read_histogram();
    for (int a = 0; a < 64; a++)
      if (counts[a] != 0)
        nonzero++;
    check(nonzero == 0, $sformatf("%0d bins survive a reset mid-run", nonzero));
    @(negedge clk);
    rst_n = 1'b1;
    cycles(100);
    check(!busy && ramp_reset && !ramp_on && outputs_known(), "idle after a reset mid-run");
  endtask

  task automatic test_one_ramp(input logic [1:0] ramps_mode, input bit single_mode);
    string length = single_mode ? "one ramp" : "sixteen ramps";
    string name = $sformatf("ramps %0d, %s", ramps_mode, length);
    int kind = (ramps_mode == 2'd2) ? 1 : 0;
    int count = single_mode ? 1 : 16;
    int other = 0;

    run_selftest(1'b1, single_mode, 4'd3, 3.3e-3, name, ramps_mode);
    wait_idle(5000, name);
    compare_histograms(name, count);

    for (int b = 0; b < 32; b++)
      if (counts[32 * (1 - kind) + b] != 0)
        other++;
    check(other == 0, $sformatf("%s: %0d bins of the %s histogram counted", name, other,
                                kind ? "plain" : "shifted"));

    // same ramp as in the single pair case
    check(last_ramp_length[kind] == (kind ? 211 : 202)
          && window_total[kind] == count * last_ramp_length[kind],
          $sformatf("%s: last window %0d samples, %0d in all", name, last_ramp_length[kind],
                    window_total[kind]));
    check(last_ramp_cycles[kind] == (kind ? 221 : 212),
          $sformatf("%s: last ramp released for %0d cycles", name, last_ramp_cycles[kind]));

    cycles(20);
    check(!busy && !sel_ramp && pairs == count, $sformatf("%s: still idle with %0d ramps after the run",
                                                          name, count));
  endtask

  task automatic test_pairs_mode_three();
    run_selftest(1'b1, 1'b1, 4'd6, 3.3e-3, "ramps 3", 2'd3);
    wait_idle(1000, "ramps 3");
    compare_histograms("ramps 3", 1);
    check(last_ramp_cycles[0] == 212 && last_ramp_cycles[1] == 221,
          $sformatf("ramps 3: ramps released for %0d and %0d cycles, expected 212 and 221",
                    last_ramp_cycles[0], last_ramp_cycles[1]));
  endtask

  // A ramp run alone must match the same ramp inside a pair, edge for edge from
  // the start of its reset phase. Code is compared from release only, because
  // the first codes of the reset phase still show the ramp before it.
  task automatic test_ramp_alone(input int kind, input bit fast_mode);
    string kind_name = kind ? "shifted" : "plain";
    string speed = fast_mode ? "fast" : "slow";
    string name = $sformatf("%s ramp alone, %s", kind_name, speed);
    logic [15:0] paired [TraceLength];
    logic [15:0] alone;
    int paired_bins [32];
    int paired_release, paired_end, span, status_end;
    int control_errors = 0;
    int status_errors = 0;
    int code_errors = 0;
    int bin_errors = 0;

    run_selftest(fast_mode, 1'b1, 4'd11, 2.9e-3, {name, ", pair"});
    wait_idle(5000, {name, ", pair"});
    compare_histograms({name, ", pair"}, 1);
    cycles(20);
    paired_release = trace_release[kind];
    paired_end = trace_end[kind];
    span = paired_end - paired_release;
    if (paired_release < 32 || span < 8 || paired_end + 16 >= TraceLength) begin
      check(1'b0, $sformatf("%s: no ramp %0d recorded in the pair", name, kind));
      return;
    end
    for (int i = -32; i <= span + 16; i++)
      paired[i + 32] = trace[paired_release + i];
    for (int b = 0; b < 32; b++)
      paired_bins[b] = counts[32 * kind + b];

    run_selftest(fast_mode, 1'b1, 4'd11, 2.9e-3, name, 2'(kind + 1));
    wait_idle(5000, name);
    compare_histograms(name, 1);
    cycles(20);
    check(trace_release[0] == 32 && trace_end[0] - trace_release[0] == span,
          $sformatf("%s: released at %0d for %0d cycles, in the pair for %0d", name,
                    trace_release[0], trace_end[0] - trace_release[0], span));
    if (trace_release[0] != 32)
      return;

    // busy and pairs go on after a plain ramp that opens a pair
    status_end = kind ? span + 16 : span - 1;
    for (int i = -32; i <= span + 16; i++) begin
      alone = trace[32 + i];
      if (alone[2:0] !== paired[i + 32][2:0])
        control_errors++;
      if (alone[5] !== paired[i + 32][5])
        status_errors++;
      if (i <= status_end
          && {alone[15:11], alone[4:3]} !== {paired[i + 32][15:11], paired[i + 32][4:3]})
        status_errors++;
      if (i >= 0 && i <= span && alone[10:6] !== paired[i + 32][10:6])
        code_errors++;
    end
    check(control_errors == 0,
          $sformatf("%s: ramp_reset, ramp_on and ramp_step differ from the pair at %0d edges", name,
                    control_errors));
    check(status_errors == 0,
          $sformatf("%s: busy, sel_ramp, truncated and pairs differ from the pair at %0d edges", name,
                    status_errors));
    check(code_errors == 0, $sformatf("%s: code differs from the pair at %0d edges", name, code_errors));

    for (int b = 0; b < 32; b++)
      if (counts[32 * kind + b] != paired_bins[b])
        bin_errors++;
    check(bin_errors == 0,
          $sformatf("%s: %0d bins differ from the same ramp in a pair", name, bin_errors));
  endtask

  task automatic saturation_cycles(input int count);
    repeat (count) begin
      #1.0 saturation_clk = 1'b1;
      #1.0 saturation_clk = 1'b0;
    end
  endtask

  task automatic test_saturation();
    logic [15:0] neighbours;

    // the main clock stops meanwhile to keep the run short
    @(negedge clk);
    clock_enable = 1'b0;

    saturation_bin = 6'd37;
    saturation_count = 1'b1;
    saturation_cycles(65534);
    saturation_count = 1'b0;
    saturation_read = 6'd37;
    #0.1;
    check(saturation_data == 16'd65534, $sformatf("bin holds %0d after 65534 counts", saturation_data));

    saturation_count = 1'b1;
    saturation_cycles(6);
    saturation_count = 1'b0;
    #0.1;
    check(saturation_data == 16'd65535, $sformatf("bin holds %0d after 65540 counts, expected 65535",
                                                 saturation_data));
    saturation_read = 6'd36;
    #0.1 neighbours = saturation_data;
    saturation_read = 6'd38;
    #0.1 neighbours |= saturation_data;
    saturation_read = 6'd5;
    #0.1 neighbours |= saturation_data;
    check(neighbours == 0, "other bins untouched by a saturating bin");

    saturation_clear = 1'b1;
    saturation_cycles(1);
    saturation_clear = 1'b0;
    saturation_read = 6'd37;
    #0.1;
    check(saturation_data == 0, "clear empties a saturated bin");

    clock_enable = 1'b1;
  endtask

  initial begin
    test_reset();
    test_encoder();
    test_single_pair();
    test_sixteen_pairs();
    test_timeout(1'b1);
    test_timeout(1'b0);
    test_truncated_cleared();
    test_reset_mid_run();
    test_one_ramp(2'd1, 1'b1);
    test_one_ramp(2'd2, 1'b1);
    test_one_ramp(2'd1, 1'b0);
    test_one_ramp(2'd2, 1'b0);
    test_pairs_mode_three();
    test_ramp_alone(1, 1'b1);
    test_ramp_alone(1, 1'b0);
    test_ramp_alone(0, 1'b1);
    test_saturation();
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #2ms;
    $display("FAIL: testbench time-out");
    failed++;
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
