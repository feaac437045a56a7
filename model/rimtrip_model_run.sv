`timescale 1ns/1ps

module rimtrip_model_run
  import rimtrip_model_pkg::*;
;

  localparam real Period = 5.0;
  localparam int ResetCycles = 4;
  localparam int MaxCodes = 65536;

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

  string mode, path;
  int    pair_count, seed, fast_flag, trim_value;
  real   noise_mv;
  bit    ok;

  task automatic fail(input string message);
    $display("error: %s", message);
    $fatal(1);
  endtask

  task automatic need_path(input string name, output string value);
    if (!$value$plusargs({name, "=%s"}, value))
      fail({"no +", name, " given"});
  endtask

  task automatic run_selftest();
    int limit, cycles, timeout;
    string plain_path, shifted_path;

    if (!$value$plusargs("pairs=%d", pair_count) || (pair_count != 1 && pair_count != 16))
      fail("+pairs must be 1 or 16");
    if (!$value$plusargs("fast=%d", fast_flag))
      fast_flag = 0;
    if (!$value$plusargs("trim=%d", trim_value))
      trim_value = 0;
    need_path("plain", plain_path);
    need_path("shifted", shifted_path);
    model.ramp_model.load(plain_path, shifted_path, ok);
    if (!ok)
      fail("ramp curves not loaded");

    repeat (ResetCycles) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    fast = fast_flag != 0;
    single = pair_count == 1;
    trim = 4'(trim_value);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    if (!busy)
      fail("busy did not rise at start");

    // every ramp ends by its time-out, with the reset phase and the pipeline
    timeout = fast ? 384 : 1536;
    limit = pair_count * 2 * (32 + timeout + 4) + 64;
    cycles = 0;
    while (busy && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
    if (busy)
      fail($sformatf("self-test still busy after %0d cycles", limit));

    $display("pairs %0d", pairs);
    $display("truncated %0d", truncated);
    $display("cycles %0d", cycles);
    for (int address = 0; address < 64; address++) begin
      hist_addr = 6'(address);
      #1;
      if (address < 32)
        $display("plain %0d %0d", address, hist_data);
      else
        $display("shifted %0d %0d", address - 32, hist_data);
    end
  endtask

  real held_values [MaxCodes];

  task automatic run_convert();
    int  file, status, count;
    real value;
    need_path("held", path);
    file = $fopen(path, "r");
    if (file == 0)
      fail({"cannot open held-node input ", path});
    count = 0;
    forever begin
      next_value(file, value, status);
      if (status != 1 || count == MaxCodes)
        break;
      held_values[count] = value;
      count++;
    end
    $fclose(file);
    if (status != 0 || count == 0)
      fail({"held-node input is garbled or empty: ", path});

    repeat (ResetCycles) @(negedge clk);
    rst_n = 1'b1;

    // input n is set before rising edge n and its code leaves the encoder at
    // edge n + 2, so the code read before edge n + 3 belongs to sample n
    for (int index = 0; index < count + 3; index++) begin
      @(negedge clk);
      if (index >= 3)
        $display("code %0d %0d", index - 3, code);
      if (index < count)
        vin = held_values[index];
    end
  endtask

  initial begin
    if (!$value$plusargs("noise_mv=%f", noise_mv))
      noise_mv = 0.0;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    model.comparators.set_noise(noise_mv, seed);
    need_path("trips", path);
    model.comparators.load(path, ok);
    if (!ok)
      fail("trip points not loaded");

    if (!$value$plusargs("mode=%s", mode))
      fail("no +mode given");
    if (mode == "selftest")
      run_selftest();
    else if (mode == "convert")
      run_convert();
    else
      fail({"unknown mode ", mode});
    $display("end");
    $finish(0);
  end

endmodule
