`timescale 1ns/1ps

// the value is set on the falling edge for the rising edge that follows, so
// controls that the logic changes at a rising edge act from the next one
module rimtrip_ramp_model
  import rimtrip_model_pkg::*;
(
  input  logic clk,
  input  logic ramp_reset,
  input  logic ramp_step,
  output real  ramp
);

  real plain [MaxSamples];
  real shifted [MaxSamples];
  int  plain_length = 0;
  int  shifted_length = 0;
  int  sample = 0;

  initial ramp = 0.0;

  function automatic real curve_value(input bit step, input int index);
    int last;
    last = step ? shifted_length - 1 : plain_length - 1;
    if (index <= last)
      return step ? shifted[index] : plain[index];

    // straight on at the slope of the last two samples
    if (step)
      return shifted[last] + (index - last) * (shifted[last] - shifted[last - 1]);
    return plain[last] + (index - last) * (plain[last] - plain[last - 1]);
  endfunction

  always @(negedge clk) begin
    if (ramp_reset) begin
      sample = 0;
      ramp = curve_value(ramp_step, 0);
    end else begin
      ramp = curve_value(ramp_step, sample);
      sample++;
    end
  end

  task automatic read_curve(input string path, input bit step, output bit ok);
    int  file, status, count;
    real value;
    ok = 1'b0;
    count = 0;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open ramp curve %s", path);
      return;
    end
    forever begin
      next_value(file, value, status);
      if (status != 1)
        break;
      if (count == MaxSamples) begin
        status = -1;
        break;
      end
      if (step)
        shifted[count] = value;
      else
        plain[count] = value;
      count++;
    end
    $fclose(file);
    if (status != 0 || count < 2) begin
      $display("error: ramp curve %s is garbled or holds %0d samples", path, count);
      return;
    end
    if (step)
      shifted_length = count;
    else
      plain_length = count;
    ok = 1'b1;
  endtask

  task automatic load(input string plain_path, input string shifted_path, output bit ok);
    bit plain_ok, shifted_ok;
    read_curve(plain_path, 1'b0, plain_ok);
    read_curve(shifted_path, 1'b1, shifted_ok);
    ok = plain_ok && shifted_ok;
  endtask

endmodule

// mux and track-and-hold, taken at the rising edge of clk
module rimtrip_sampler_model (
  input  logic clk,
  input  logic sel_ramp,
  input  real  ramp,
  input  real  vin,
  output real  held
);

  initial held = 0.0;

  always @(posedge clk)
    held = sel_ramp ? ramp : vin;

endmodule

// ladder and comparators
module rimtrip_comparator_model
  import rimtrip_model_pkg::*;
#(
  parameter real DecisionDelay = 1.5
) (
  input  logic        phc,
  input  real         held,
  output logic [30:0] d
);

  real trip [1:Taps];
  real noise_sigma = 0.0;
  int  seed = 1;
  bit  loaded = 1'b0;

  initial d = '0;

  always @(posedge phc) begin
    logic [30:0] decision;
    int          first, second;
    real         noise;
    for (int k = 1; k <= Taps; k++) begin
      noise = 0.0;
      if (noise_sigma > 0.0) begin
        first = $random(seed);
        second = $random(seed);
        noise = noise_sigma * normal(first, second);
      end
      decision[k - 1] = held + noise > trip[k];
    end
    d <= #(DecisionDelay) decision;
  end

  task automatic set_noise(input real sigma_mv, input int noise_seed);
    noise_sigma = sigma_mv * 1e-3;
    seed = noise_seed;
  endtask

  task automatic load(input string path, output bit ok);
    int  file, status, count;
    real value;
    ok = 1'b0;
    count = 0;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open trip points %s", path);
      return;
    end
    forever begin
      next_value(file, value, status);
      if (status != 1)
        break;
      count++;
      if (count > Taps)
        break;
      trip[count] = value;
    end
    $fclose(file);
    if (status != 0 || count != Taps) begin
      $display("error: trip points %s are garbled or not %0d values", path, Taps);
      return;
    end
    loaded = 1'b1;
    ok = 1'b1;
  endtask

endmodule

// phc rises a little after clk, once the sampler has opened, so the comparators
// never race the sampler for held
module rimtrip_model #(
  parameter real PhaseDelay = 0.1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  real         vin,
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

  real         ramp, held;
  logic        phc;
  logic [30:0] d;

  assign #(PhaseDelay) phc = clk;

  rimtrip_ramp_model ramp_model (
    .clk        (clk),
    .ramp_reset (ramp_reset),
    .ramp_step  (ramp_step),
    .ramp       (ramp)
  );

  rimtrip_sampler_model sampler (
    .clk      (clk),
    .sel_ramp (sel_ramp),
    .ramp     (ramp),
    .vin      (vin),
    .held     (held)
  );

  rimtrip_comparator_model comparators (
    .phc  (phc),
    .held (held),
    .d    (d)
  );

  rimtrip_logic logic_core (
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

endmodule
