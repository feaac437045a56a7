`timescale 1ns/1ps

module convert_tb;

  localparam real Period = 5.0;
  localparam real Decision = 0.5;
  localparam int Samples = 1024;
  localparam int Cycles = 127;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [30:0] d = '0;
  wire  [4:0]  code;
  wire         busy;
  wire  [4:0]  pairs;
  wire         truncated;
  wire  [15:0] hist_data;
  wire         sel_ramp, ramp_on, ramp_reset, ramp_step, ramp_fast;
  wire  [3:0]  ramp_trim;

  rimtrip_logic dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .d          (d),
    .start      (1'b0),
    .fast       (1'b1),
    .single     (1'b1),
    .ramps      (2'd0),
    .trim       (4'd7),
    .hist_addr  (6'd17),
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

  always #(Period / 2) clk = !clk;

  // full-scale sine, 127 periods in 1024 samples, as the comparators' thermometer code
  function automatic int tripped(input int n);
    return int'($floor(16.0 + 15.9 * $sin(2.0 * 3.14159265358979 * Cycles * n / Samples)));
  endfunction

  int errors = 0;

  initial begin
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (4) @(posedge clk);

    $dumpfile("convert.vcd");
    $dumpvars(0, dut);
    for (int n = 0; n < Samples; n++) begin
      @(posedge clk);
      #(Decision);
      if (n > 1 && code !== 5'(tripped(n - 2)))
        errors++;
      if (busy !== 1'b0 || hist_data !== 16'd0)
        errors++;
      d = (31'(1) << tripped(n)) - 31'(1);
    end
    @(posedge clk);
    $dumpflush;
    $display("converted %0d samples, %0d errors", Samples, errors);
    $finish;
  end

endmodule
