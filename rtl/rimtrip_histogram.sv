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
  logic [15:0] current;
  logic [15:0] incremented;

  assign current = counts[count_bin];
  assign incremented = (current == 16'hffff) ? current : current + 16'd1;
  assign read_data = counts[read_bin];

  for (genvar b = 0; b < 64; b++) begin : bin
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        counts[b] <= '0;
      else if (clear)
        counts[b] <= '0;
      else if (count_enable && count_bin == 6'(b))
        counts[b] <= incremented;
    end
  end

endmodule
