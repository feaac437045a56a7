module rimtrip_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [30:0] d,
  output logic [4:0]  code
);

  logic [30:0] held;
  logic [4:0]  ones;

  // the comparators resolve 1.5 ns after the rising edge and hold through the
  // low phase, so the falling edge is the capture point with half a period of hold
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      held <= '0;
    else
      held <= d;
  end

  // ones count, so a bubble or a sparkle moves the code by one at most
  always_comb begin
    ones = '0;
    for (int k = 0; k < 31; k++)
      ones = ones + 5'(held[k]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= '0;
    else
      code <= ones;
  end

endmodule
