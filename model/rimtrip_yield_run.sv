`timescale 1ns/1ps

module rimtrip_yield_run
  import rimtrip_model_pkg::*;
;

  localparam int Units = 32;

  real swept [1:Taps];
  real unit_value [1:Units];
  real trip [1:Taps];
  real offset_sigma, ladder_sigma, refp, refn;
  real total, partial, nominal, tap;
  int  samples, seed, good, first, second;
  bit  rising;
  string path;

  task automatic fail(input string message);
    $display("error: %s", message);
    $fatal(1);
  endtask

  task automatic read_trips(input string name);
    int  file, status, count;
    real value;
    file = $fopen(name, "r");
    if (file == 0)
      fail({"cannot open trip points ", name});
    count = 0;
    forever begin
      next_value(file, value, status);
      if (status != 1)
        break;
      count++;
      if (count > Taps)
        break;
      swept[count] = value;
    end
    $fclose(file);
    if (status != 0 || count != Taps)
      fail({"trip points are garbled or not 31 values: ", name});
  endtask

  function automatic real draw();
    first = $random(seed);
    second = $random(seed);
    return normal(first, second);
  endfunction

  initial begin
    if (!$value$plusargs("trips=%s", path))
      fail("no +trips given");
    if (!$value$plusargs("offset_mv=%f", offset_sigma) || !$value$plusargs("ladder_sigma=%f", ladder_sigma)
        || !$value$plusargs("samples=%d", samples) || !$value$plusargs("seed=%d", seed)
        || !$value$plusargs("refp=%f", refp) || !$value$plusargs("refn=%f", refn))
      fail("+offset_mv, +ladder_sigma, +samples, +seed, +refp and +refn are all needed");
    if (samples < 1)
      fail("+samples must be at least 1");
    read_trips(path);
    offset_sigma = offset_sigma * 1e-3;

    good = 0;
    for (int sample = 0; sample < samples; sample++) begin
      total = 0.0;
      for (int unit = 1; unit <= Units; unit++) begin
        unit_value[unit] = 1.0 + ladder_sigma * draw();
        total += unit_value[unit];
      end

      // swept trips moved by the tap's shift and the offset
      partial = 0.0;
      for (int k = 1; k <= Taps; k++) begin
        partial += unit_value[k];
        tap = refn + (refp - refn) * partial / total;
        nominal = refn + (refp - refn) * k / Units;
        trip[k] = swept[k] - nominal + tap + offset_sigma * draw();
      end

      // good when the trips rise strictly
      rising = 1'b1;
      for (int k = 2; k <= Taps; k++)
        if (!(trip[k] > trip[k - 1]))
          rising = 1'b0;
      if (rising)
        good++;
    end

    $display("good %0d", good);
    $display("samples %0d", samples);
    $display("end");
    $finish(0);
  end

endmodule
