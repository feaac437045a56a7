`timescale 1ns/1ps

module rimtrip_reset_test;

  localparam real Period = 5.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [30:0] d = '0;
  logic        start = 1'b0;
  logic        fast = 1'b1;
  logic        single = 1'b1;
  logic [1:0]  ramps = 2'd0;
  logic [3:0]  trim = 4'd5;
  logic [5:0]  hist_addr = 6'd0;
  logic [4:0]  code;
  logic        busy;
  logic [4:0]  pairs;
  logic        truncated;
  logic [15:0] hist_data;
  logic        sel_ramp, ramp_on, ramp_reset, ramp_step, ramp_fast;
  logic [3:0]  ramp_trim;

  always #(Period / 2.0) clk = !clk;

  rimtrip_logic dut (.*);

  localparam int OutputBits = 37;

  logic [OutputBits - 1:0] outputs;
  int          unknown_bits = 0;
  int          looks = 0;
  bit          watching = 1'b0;

  assign outputs = {code, busy, pairs, truncated, hist_data, sel_ramp, ramp_on, ramp_reset,
                    ramp_step, ramp_fast, ramp_trim};

  // bit by bit, because $isunknown of Icarus misses unknown bits in wide words
  task automatic look();
    looks++;
    for (int bit_index = 0; bit_index < OutputBits; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
        unknown_bits++;
  endtask

  // a falling ramp of one code every four cycles from release, and hist_addr
  // walking through every bin
  int level = 31;
  int cycle = 0;

  always @(posedge clk) begin
    cycle++;
    if (ramp_reset === 1'b1)
      level = 31;
    else if (ramp_on === 1'b1 && cycle % 4 == 0 && level > 0)
      level--;
    d <= #1.5 (31'h7fffffff >> (31 - level));
    hist_addr <= hist_addr + 6'd1;
  end

  always @(negedge clk)
    if (watching)
      look();

  initial begin
    // outputs are unknown until reset is first asserted, which is not counted
    repeat (2) @(negedge clk);
    #1 rst_n = 1'b0;
    #0.1 look();
    watching = 1'b1;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    repeat (3) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (busy === 1'b1 && cycle < 4000)
      @(negedge clk);
    repeat (70) @(negedge clk);

    // reset again in the middle of a self-test
    single = 1'b0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (100) @(negedge clk);
    #1 rst_n = 1'b0;
    #0.1 look();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(negedge clk);

    $display("looks = %0d", looks);
    $display("unknown_outputs = %0d", unknown_bits);
    $display("end");
    $finish(0);
  end

endmodule
