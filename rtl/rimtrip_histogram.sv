module rimtrip_histogram (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        count_enable,
  input  logic [5:0]  count_bin,
  input  logic [5:0]  read_bin,
  output logic [15:0] read_data
);

  logic [15:0] counts [64];
  logic        counts_clk;

  assign read_data = counts[read_bin];

  // kit gating cell, so the 1024 count registers see no clock edge while converting
  sg13g2_lgcp_1 clock_gate (
    .CLK  (clk),
    .GATE (clear || count_enable),
    .GCLK (counts_clk)
  );

  // Every bin has its own incrementer. A shared one behind a 64-way read of the
  // addressed bin does not fit the cycle at the slow corner.
  for (genvar b = 0; b < 64; b++) begin : bin
    logic [15:0] incremented;

    assign incremented = (counts[b] == 16'hffff) ? counts[b] : counts[b] + 16'd1;

    always_ff @(posedge counts_clk or negedge rst_n) begin
      if (!rst_n)
        counts[b] <= '0;
      else if (clear)
        counts[b] <= '0;
      else if (count_enable && count_bin == 6'(b))
        counts[b] <= incremented;
    end
  end

endmodule
