`timescale 1ns/1ps

// The Icarus shim of d_cosim carries at most 32 bits a port, so the input and
// output vectors are split over two ports each. d_cosim joins the ports in
// declaration order, leftmost bit first, and the ascending ranges make the
// index of a bit in its port match its position in the joined vector.
module rimtrip_cosim (
  input  wire [0:16] control,
  input  wire [0:30] comparators,
  output wire [0:20] status,
  output wire [0:15] histogram
);

  wire [30:0] d;
  wire [3:0]  trim;
  wire [1:0]  ramps;
  wire [5:0]  hist_addr;
  wire [4:0]  code;
  wire [4:0]  pairs;
  wire [15:0] hist_data;
  wire [3:0]  ramp_trim;

  for (genvar k = 0; k < 31; k++) begin : d_bit
    assign d[k] = comparators[k];
  end

  for (genvar k = 0; k < 4; k++) begin : trim_bit
    assign trim[k] = control[5 + k];
    assign status[7 + k] = ramp_trim[k];
  end

  for (genvar k = 0; k < 6; k++) begin : addr_bit
    assign hist_addr[k] = control[9 + k];
  end

  for (genvar k = 0; k < 2; k++) begin : ramps_bit
    assign ramps[k] = control[15 + k];
  end

  for (genvar k = 0; k < 5; k++) begin : count_bit
    assign status[11 + k] = code[k];
    assign status[16 + k] = pairs[k];
  end

  for (genvar k = 0; k < 16; k++) begin : data_bit
    assign histogram[k] = hist_data[k];
  end

  rimtrip_logic core (
    .clk        (control[0]),
    .rst_n      (control[1]),
    .d          (d),
    .start      (control[2]),
    .fast       (control[3]),
    .single     (control[4]),
    .ramps      (ramps),
    .trim       (trim),
    .hist_addr  (hist_addr),
    .code       (code),
    .busy       (status[5]),
    .pairs      (pairs),
    .truncated  (status[6]),
    .hist_data  (hist_data),
    .sel_ramp   (status[4]),
    .ramp_on    (status[1]),
    .ramp_reset (status[0]),
    .ramp_step  (status[2]),
    .ramp_fast  (status[3]),
    .ramp_trim  (ramp_trim)
  );

endmodule
