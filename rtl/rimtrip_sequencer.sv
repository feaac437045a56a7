module rimtrip_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       fast,
  input  logic       single,
  input  logic [1:0] ramps,
  input  logic [3:0] trim,
  input  logic [4:0] code,
  output logic       busy,
  output logic [4:0] pairs,
  output logic       truncated,
  output logic       sel_ramp,
  output logic       ramp_on,
  output logic       ramp_reset,
  output logic       ramp_step,
  output logic       ramp_fast,
  output logic [3:0] ramp_trim,
  output logic       hist_clear,
  output logic       hist_count,
  output logic [5:0] hist_bin
);

  localparam int ResetCycles = 32;
  localparam int StepDelay = 2;
  localparam int WindowStart = 8;
  localparam int ZeroRun = 8;
  localparam int FastTimeout = 384;
  localparam int SlowTimeout = 1536;
  localparam int FullPairs = 16;

  typedef enum logic [1:0] {
    Idle,
    Settle,
    Run
  } state_t;

  state_t      state;
  logic [10:0] count;
  logic        shifted;
  logic        single_run;
  logic        one_ramp;
  logic        pair_done;
  logic [2:0]  zeros;
  logic        sample_valid, sample_last;
  logic        taken_valid, taken_last;
  logic        partial_valid, partial_last;
  logic        window_valid, window_last;
  logic [10:0] timeout;
  logic        zero_close;
  logic        window_close;
  logic        sequencer_clk;

  // In Run, count is the index of the sample taken at the coming edge, counted
  // from the release edge as sample 0. A sample's flags travel three stages, so
  // they meet its code as it leaves the encoder.
  assign timeout = ramp_fast ? 11'(FastTimeout) : 11'(SlowTimeout);
  assign sample_valid = state == Run && count >= 11'(WindowStart) && count < timeout;
  assign sample_last = count == timeout - 11'd1;

  assign zero_close = window_valid && code == 5'd0 && zeros == 3'(ZeroRun - 1);
  assign window_close = window_valid && (zero_close || window_last);
  assign pair_done = shifted || one_ramp;

  assign hist_clear = state == Idle && start;
  assign hist_count = window_valid;
  assign hist_bin = {shifted, code};

  // Gated in idle. start opens the gate for the edge that sees it, and busy keeps
  // it open up to the end edge of the last ramp, after which no register changes.
  sg13g2_lgcp_1 clock_gate (
    .CLK  (clk),
    .GATE (busy || start),
    .GCLK (sequencer_clk)
  );

  always_ff @(posedge sequencer_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= Idle;
      count <= '0;
      shifted <= 1'b0;
      single_run <= 1'b0;
      one_ramp <= 1'b0;
      zeros <= '0;
      taken_valid <= 1'b0;
      taken_last <= 1'b0;
      partial_valid <= 1'b0;
      partial_last <= 1'b0;
      window_valid <= 1'b0;
      window_last <= 1'b0;
      busy <= 1'b0;
      sel_ramp <= 1'b0;
      pairs <= '0;
      truncated <= 1'b0;
      ramp_on <= 1'b0;
      ramp_reset <= 1'b1;
      ramp_step <= 1'b0;
      ramp_fast <= 1'b0;
      ramp_trim <= '0;
    end else begin
      taken_valid <= sample_valid;
      taken_last <= sample_last;
      partial_valid <= taken_valid;
      partial_last <= taken_last;
      window_valid <= partial_valid;
      window_last <= partial_last;
      if (window_valid)
        zeros <= (code == 5'd0) ? zeros + 3'd1 : 3'd0;

      case (state)
        Idle: begin
          if (start) begin
            state <= Settle;
            count <= 11'd1;
            // ramps 1 and 2 run one kind of ramp, 0 and 3 run pairs
            shifted <= ramps == 2'd2;
            one_ramp <= ramps == 2'd1 || ramps == 2'd2;
            single_run <= single;
            ramp_fast <= fast;
            ramp_trim <= trim;
            busy <= 1'b1;
            sel_ramp <= 1'b1;
            pairs <= '0;
            truncated <= 1'b0;
          end
        end

        Settle: begin
          count <= count + 11'd1;
          if (count == 11'(ResetCycles)) begin
            state <= Run;
            count <= 11'd1;
            ramp_reset <= 1'b0;
            ramp_on <= 1'b1;
          end
        end

        Run: begin
          count <= count + 11'd1;
          if (shifted && count == 11'(StepDelay))
            ramp_step <= 1'b1;

          // samples already in the pipeline belong to the closed window
          if (window_close) begin
            count <= 11'd1;
            zeros <= '0;
            taken_valid <= 1'b0;
            partial_valid <= 1'b0;
            window_valid <= 1'b0;
            ramp_reset <= 1'b1;
            ramp_on <= 1'b0;
            ramp_step <= 1'b0;
            if (!one_ramp)
              shifted <= !shifted;
            if (!zero_close)
              truncated <= 1'b1;
            if (pair_done)
              pairs <= pairs + 5'd1;
            if (pair_done && (single_run || pairs == 5'(FullPairs - 1))) begin
              state <= Idle;
              busy <= 1'b0;
              sel_ramp <= 1'b0;
            end else begin
              state <= Settle;
            end
          end
        end

        default: state <= Idle;
      endcase
    end
  end

endmodule
