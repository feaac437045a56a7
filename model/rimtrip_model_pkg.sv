`timescale 1ns/1ps

package rimtrip_model_pkg;

  localparam real Pi = 3.141592653589793;
  localparam int Taps = 31;
  localparam int MaxSamples = 8192;

  // standard normal from two $random draws (Box-Muller)
  function automatic real normal(input int first, input int second);
    logic [31:0] bits_first, bits_second;
    real uniform_first, uniform_second;
    bits_first = first;
    bits_second = second;
    uniform_first = (real'(bits_first) + 0.5) / 4294967296.0;
    uniform_second = (real'(bits_second) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(uniform_first)) * $cos(2.0 * Pi * uniform_second);
  endfunction

  // next number of an open file, status 1 when read, 0 at the end, -1 on anything else
  task automatic next_value(input int file, output real value, output int status);
    int got;
    got = $fscanf(file, "%f", value);
    // $fscanf gives 0 rather than -1 after trailing white space, hence $feof
    status = got == 1 ? 1 : $feof(file) ? 0 : -1;
  endtask

endpackage
