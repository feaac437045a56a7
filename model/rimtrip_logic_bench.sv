`timescale 1ns/1ps

module rimtrip_logic_bench
  import rimtrip_model_pkg::*;
;

  localparam real Period = 5.0;
  localparam int ResetCycles = 32;
  localparam int WindowStart = 8;
  localparam int ZeroRun = 8;
  localparam int StepDelay = 2;
  localparam int FastTimeout = 384;
  localparam int SlowTimeout = 1536;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         vin = 0.0;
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

  always #(Period / 2.0) clk = !clk;

  rimtrip_model model (.*);

  int    checks = 0;
  int    failures = 0;
  string cases;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, message);
    end
  endtask

  task automatic fail(input string message);
    $display("error: %s", message);
    $fatal(1);
  endtask

  task automatic load_trips(input string name);
    bit ok;
    model.comparators.load({cases, "/", name}, ok);
    if (!ok)
      fail({"cannot load ", name});
  endtask

  task automatic load_curves(input string plain_name, input string shifted_name);
    bit ok;
    model.ramp_model.load({cases, "/", plain_name}, {cases, "/", shifted_name}, ok);
    if (!ok)
      fail({"cannot load ", plain_name, " and ", shifted_name});
  endtask

  // reference, from the loaded curves and trips

  function automatic int reference_code(input real held);
    int ones = 0;
    for (int k = 1; k <= Taps; k++)
      if (held > model.comparators.trip[k])
        ones++;
    return ones;
  endfunction

  // the held value of curve sample n, which the edge n + 1 after release takes
  function automatic real reference_held(input bit shifted, input int n);
    if (shifted && n >= StepDelay)
      return model.ramp_model.shifted[n];
    return model.ramp_model.plain[n];
  endfunction

  int expected [64];
  bit expected_truncated;

  task automatic clear_reference();
    for (int b = 0; b < 64; b++)
      expected[b] = 0;
    expected_truncated = 1'b0;
  endtask

  // the logic counts from the release edge R, whose sample R + i is curve sample i - 1
  task automatic add_reference(input bit shifted, input bit fast_mode, input int ramp_count);
    int timeout, zeros, length, sample_code;
    timeout = fast_mode ? FastTimeout : SlowTimeout;
    length = shifted ? model.ramp_model.shifted_length : model.ramp_model.plain_length;
    zeros = 0;
    for (int i = WindowStart; i < timeout; i++) begin
      if (i - 1 >= length)
        fail("a curve is too short for the reference window");
      sample_code = reference_code(reference_held(shifted, i - 1));
      expected[32 * shifted + sample_code] += ramp_count;
      zeros = sample_code == 0 ? zeros + 1 : 0;
      if (zeros == ZeroRun)
        return;
    end
    expected_truncated = 1'b1;
  endtask

  // sequence monitor

  int  edge_count = 0;
  int  release_edge = -1;
  int  park_edge = 0;
  int  step_edges [$];
  int  reset_lengths [$];
  int  sequence_errors = 0;
  bit  was_reset = 1'b1;
  bit  was_step = 1'b0;

  always @(posedge clk) begin
    edge_count++;
    #0.5;
    if (rst_n) begin
      if (was_reset && !ramp_reset) begin
        release_edge = edge_count;
        reset_lengths.push_back(edge_count - park_edge);
      end
      if (!was_reset && ramp_reset)
        park_edge = edge_count;
      if (ramp_step && !was_step)
        step_edges.push_back(edge_count - release_edge);
      if (sel_ramp != busy || ramp_on == ramp_reset || (ramp_step && !ramp_on))
        sequence_errors++;
    end
    was_reset = ramp_reset;
    was_step = ramp_step;
  end

  // helpers

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    park_edge = edge_count + 1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_idle(input int limit, input string name);
    int waited = 0;
    while (busy && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    check(!busy, $sformatf("%s: still busy after %0d cycles", name, limit));
  endtask

  int counts [64];

  task automatic read_histograms();
    int again;
    for (int address = 0; address < 64; address++) begin
      hist_addr = 6'(address);
      #0.1;
      counts[address] = $isunknown(hist_data) ? -1 : int'(hist_data);
    end

    // read back in the other order, since a stuck address line can hide in one sweep
    for (int address = 63; address >= 0; address--) begin
      hist_addr = 6'(address);
      #0.1;
      again = $isunknown(hist_data) ? -1 : int'(hist_data);
      check(again == counts[address], $sformatf("bin %0d reads %0d, then %0d", address, counts[address], again));
    end
  endtask

  task automatic compare(input string name, input int pair_count);
    int mismatches = 0;
    read_histograms();
    for (int b = 0; b < 64; b++)
      if (counts[b] != expected[b]) begin
        mismatches++;
        if (mismatches <= 4)
          $display("  %s: bin %0d (hist_addr) holds %0d, expected %0d", name, b, counts[b], expected[b]);
      end
    check(mismatches == 0, $sformatf("%s: %0d bins differ from the reference", name, mismatches));
    check(pairs == pair_count, $sformatf("%s: pairs is %0d, expected %0d", name, pairs, pair_count));
    check(truncated == expected_truncated,
          $sformatf("%s: truncated is %0b, expected %0b", name, truncated, expected_truncated));
    check(!busy && !sel_ramp && !ramp_on && ramp_reset && !ramp_step,
          $sformatf("%s: ramp not parked after the self-test", name));
  endtask

  task automatic check_sequence(input string name, input int ramp_total, input int shifted_total);
    int bad_resets = 0, bad_steps = 0;
    foreach (reset_lengths[r])
      if (reset_lengths[r] != ResetCycles)
        bad_resets++;
    foreach (step_edges[r])
      if (step_edges[r] != StepDelay)
        bad_steps++;
    check(reset_lengths.size() == ramp_total && bad_resets == 0,
          $sformatf("%s: %0d releases, %0d after a reset phase other than %0d cycles", name,
                    reset_lengths.size(), bad_resets, ResetCycles));
    check(step_edges.size() == shifted_total && bad_steps == 0,
          $sformatf("%s: %0d steps, %0d not %0d cycles after release", name, step_edges.size(),
                    bad_steps, StepDelay));
    check(sequence_errors == 0,
          $sformatf("%s: %0d cycles with busy, sel_ramp and the ramp controls inconsistent", name,
                    sequence_errors));
  endtask

  // a second start at restart_cycle, when positive, falls while busy
  task automatic self_test(input string name, input bit fast_mode, input bit single_mode,
                           input logic [1:0] ramps_mode, input int restart_cycle = 0);
    int pair_count, ramp_total, shifted_total, limit, waited;
    bit plain_on, shifted_on;

    pair_count = single_mode ? 1 : 16;
    plain_on = ramps_mode != 2'd2;
    shifted_on = ramps_mode != 2'd1;
    shifted_total = shifted_on ? pair_count : 0;
    ramp_total = (plain_on ? pair_count : 0) + shifted_total;

    clear_reference();
    if (plain_on)
      add_reference(1'b0, fast_mode, pair_count);
    if (shifted_on)
      add_reference(1'b1, fast_mode, pair_count);

    reset_lengths = {};
    step_edges = {};
    sequence_errors = 0;
    fast = fast_mode;
    single = single_mode;
    ramps = ramps_mode;
    trim = 4'd9;
    pulse_start();
    check(busy && sel_ramp && pairs == 0 && !truncated,
          $sformatf("%s: busy without pairs or truncated after start", name));
    check(ramp_fast == fast_mode && ramp_trim == 4'd9, $sformatf("%s: fast and trim not latched", name));
    fast = !fast_mode;
    trim = 4'd0;

    limit = ramp_total * (ResetCycles + (fast_mode ? FastTimeout : SlowTimeout) + 4) + 64;
    waited = 0;
    while (busy && waited < limit) begin
      @(negedge clk);
      waited++;
      if (waited == restart_cycle) begin
        check(busy, $sformatf("%s: idle before the second start", name));
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        waited++;
      end
    end
    check(!busy, $sformatf("%s: still busy after %0d cycles", name, limit));
    check(ramp_fast == fast_mode && ramp_trim == 4'd9, $sformatf("%s: fast and trim not held", name));
    compare(name, pair_count);
    check_sequence(name, ramp_total, shifted_total);
  endtask

  // conversion

  real levels [64];
  int  wanted [64];

  // level n is taken at the edge after it is set, and its code leaves the
  // encoder two edges later
  task automatic convert(input string name, input int count);
    int mismatches = 0;
    for (int index = 0; index < count + 3; index++) begin
      @(negedge clk);
      if (index >= 3 && code !== 5'(wanted[index - 3])) begin
        mismatches++;
        if (mismatches <= 4)
          $display("  %s: level %0d gave code %0d, expected %0d", name, index - 3, code, wanted[index - 3]);
      end
      if (index < count)
        vin = levels[index];
    end
    check(mismatches == 0, $sformatf("%s: %0d of %0d codes wrong", name, mismatches, count));
  endtask

  task automatic set_level(input int index, input real level, input int code_wanted);
    levels[index] = level;
    wanted[index] = code_wanted;
  endtask

  task automatic conversions();
    int order;

    // every code once, in a scrambled order, mid-way between its trips
    for (int k = 0; k < 32; k++) begin
      order = (k * 13 + 5) % 32;
      if (order == 0)
        set_level(k, model.comparators.trip[1] - 0.0075, 0);
      else if (order == 31)
        set_level(k, model.comparators.trip[31] + 0.0075, 31);
      else
        set_level(k, 0.5 * (model.comparators.trip[order] + model.comparators.trip[order + 1]), order);
    end
    convert("conversion", 32);

    // rails, and just either side of trips 1 and 31
    set_level(0, 0.0, 0);
    set_level(1, 1.2, 31);
    set_level(2, model.comparators.trip[1] + 1e-4, 1);
    set_level(3, model.comparators.trip[1] - 1e-4, 0);
    set_level(4, model.comparators.trip[31] + 1e-4, 31);
    set_level(5, model.comparators.trip[31] - 1e-4, 30);
    convert("ends", 6);

    // trips 12 and 13 out of order leave a bubble, and the code counts the ones
    load_trips("bubble_trips.txt");
    check(model.comparators.trip[12] > model.comparators.trip[13], "bubble: trips 12 and 13 not swapped");
    set_level(0, 0.5 * (model.comparators.trip[12] + model.comparators.trip[13]), 12);
    set_level(1, model.comparators.trip[12] + 0.001, 13);
    set_level(2, model.comparators.trip[13] - 0.001, 11);
    convert("bubble", 3);
    load_trips("trips.txt");
  endtask

  // saturation

  // no self-test reaches 65535 (24448 counts at most), so two counters are written
  // through the hierarchy after the clear at start, and the ramp counts on from
  // there; Icarus cannot force a word of an array
  task automatic saturation();
    int waited;

    fast = 1'b1;
    single = 1'b1;
    ramps = 2'd0;
    pulse_start();
    repeat (4) @(negedge clk);
    model.logic_core.histogram.counts[31] = 16'hfffa;
    model.logic_core.histogram.counts[32] = 16'hffff;
    waited = 0;
    while (busy && waited < 2000) begin
      @(negedge clk);
      waited++;
    end
    check(!busy, "saturation: still busy");

    clear_reference();
    add_reference(1'b0, 1'b1, 1);
    add_reference(1'b1, 1'b1, 1);
    check(expected[31] > 5 && expected[32] > 0, "saturation: the ramp must count bins 31 and 32");
    read_histograms();
    check(counts[31] == 65535, $sformatf("saturation: plain bin 31 holds %0d, expected 65535", counts[31]));
    check(counts[32] == 65535, $sformatf("saturation: shifted bin 0 holds %0d, expected 65535", counts[32]));
    check(counts[30] == expected[30] && counts[33] == expected[33],
          "saturation: the neighbouring bins count as usual");
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", cases))
      fail("no +cases given");
    load_trips("trips.txt");
    load_curves("slow_plain.txt", "slow_shifted.txt");

    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    conversions();

    self_test("slow pair", 1'b0, 1'b1, 2'd0);
    self_test("sixteen slow pairs", 1'b0, 1'b0, 2'd0, 9000);
    self_test("slow pair, start while busy", 1'b0, 1'b1, 2'd3, 900);
    self_test("plain only", 1'b0, 1'b1, 2'd1);
    self_test("shifted only", 1'b0, 1'b1, 2'd2);
    self_test("sixteen shifted only", 1'b0, 1'b0, 2'd2);

    load_curves("fast_plain.txt", "fast_shifted.txt");
    self_test("fast pair", 1'b1, 1'b1, 2'd0);
    self_test("sixteen fast plain only", 1'b1, 1'b0, 2'd1);

    load_curves("stall.txt", "stall.txt");
    self_test("truncated window", 1'b1, 1'b1, 2'd0);
    check(expected_truncated, "truncated window: the stalled curve must reach the time-out");

    load_curves("fast_plain.txt", "fast_shifted.txt");
    self_test("fast pair after truncation", 1'b1, 1'b1, 2'd0);
    saturation();

    // conversion again once the ramp is parked
    conversions();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end");
    $finish(0);
  end

endmodule
