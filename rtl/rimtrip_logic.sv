module rimtrip_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [30:0] d,
  input  logic        start,
  input  logic        fast,
  input  logic        single,
  input  logic [1:0]  ramps,
  input  logic [3:0]  trim,
  input  logic [5:0]  hist_addr,
  output logic [4:0]  code,
  output logic        busy,
  output logic [4:0]  pairs,
  output logic        truncated,
  output logic [15:0] hist_data,
  output logic        sel_ramp,
  output logic        ramp_on,
  output logic        ramp_reset,
  output logic        ramp_step,
  output logic        ramp_fast,
  output logic [3:0]  ramp_trim
);

  logic       hist_clear;
  logic       hist_count;
  logic [5:0] hist_bin;

  rimtrip_encoder encoder (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d),
    .code  (code)
  );

  rimtrip_sequencer sequencer (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .fast       (fast),
    .single     (single),
    .ramps      (ramps),
    .trim       (trim),
    .code       (code),
    .busy       (busy),
    .pairs      (pairs),
    .truncated  (truncated),
    .sel_ramp   (sel_ramp),
    .ramp_on    (ramp_on),
    .ramp_reset (ramp_reset),
    .ramp_step  (ramp_step),
    .ramp_fast  (ramp_fast),
    .ramp_trim  (ramp_trim),
    .hist_clear (hist_clear),
    .hist_count (hist_count),
    .hist_bin   (hist_bin)
  );

  rimtrip_histogram histogram (
    .clk          (clk),
    .rst_n        (rst_n),
    .clear        (hist_clear),
    .count_enable (hist_count),
    .count_bin    (hist_bin),
    .read_bin     (hist_addr),
    .read_data    (hist_data)
  );

endmodule
