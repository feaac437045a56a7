module rimtrip_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [30:0] d,
  output logic [4:0]  code
);

  logic        held_rst_n;
  logic [30:0] held;
  logic [31:0] word;
  logic [3:0][3:0] partial;

  // The release of rst_n is budgeted like the other control inputs, which leaves the
  // falling-edge registers too little of their half cycle at the slow corner. One
  // rising-edge register retimes the release for them, and assertion stays asynchronous.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      held_rst_n <= 1'b0;
    else
      held_rst_n <= 1'b1;
  end

  // the comparators resolve 1.5 ns after the rising edge and hold through the
  // low phase, so the falling edge is the capture point with half a period of hold
  always_ff @(negedge clk or negedge held_rst_n) begin
    if (!held_rst_n)
      held <= '0;
    else
      held <= d;
  end

  // Ones count, so a bubble or a sparkle moves the code by one at most. The count
  // of 31 bits does not fit the half cycle after the capture, so only the counts
  // of four groups of eight are taken there and their sum gets a full cycle.
  function automatic logic [3:0] ones(input logic [7:0] bits);
    ones = '0;
    for (int k = 0; k < 8; k++)
      ones = ones + 4'(bits[k]);
  endfunction

  assign word = {1'b0, held};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      partial <= '0;
      code <= '0;
    end else begin
      for (int group = 0; group < 4; group++)
        partial[group] <= ones(word[8 * group +: 8]);
      code <= 5'(partial[0]) + 5'(partial[1]) + 5'(partial[2]) + 5'(partial[3]);
    end
  end

endmodule
