// Comparator clock and majority vote for the trim searches. While run is high, cmp_clk has
// a period of `divider` word clocks and rises at the start of each period, and cmp_out is
// sampled on the word clock edge that ends a period. After each code change the first sample
// is dropped and the next `votes` samples are counted; decide marks the cycle whose edge takes
// the majority and raises cmp_clk again, so the next trial code goes out with that rise.
module trim_vote (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       stop,
  input  logic [7:0] votes_setting,
  input  logic [7:0] divider_setting,
  input  logic       invert,
  input  logic       cmp_out,
  output logic       cmp_clk,
  output logic       decide,
  output logic       decision
);

  logic       active;
  logic [7:0] votes;
  logic [7:0] divider;
  logic [7:0] phase;
  logic [7:0] phase_next;
  logic [7:0] count;
  logic [8:0] ones;
  logic [8:0] ones_next;
  logic       period_end;

  // sample and majority
  // cmp_out is taken without a synchroniser because the comparator answers within half a
  // cmp_clk period of the rise that this block launched.
  assign period_end = active && (phase == divider - 8'd1);
  assign ones_next  = ones + {8'd0, cmp_out ^ invert};
  assign decide     = period_end && (count == votes);
  assign decision   = {ones_next, 1'b0} > {2'b00, votes};

  assign phase_next = period_end ? 8'd0 : phase + 8'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      active  <= 1'b0;
      cmp_clk <= 1'b0;
      phase   <= '0;
      count   <= '0;
      ones    <= '0;
      votes   <= 8'd1;
      divider <= 8'd2;
    end else if (!run || (decide && stop)) begin
      active  <= 1'b0;
      cmp_clk <= 1'b0;
      phase   <= '0;
      count   <= '0;
      ones    <= '0;
    end else if (!active) begin
      // settings hold for the whole run; 0 votes acts as 1, a divider below 2 as 2
      active  <= 1'b1;
      cmp_clk <= 1'b1;
      phase   <= '0;
      count   <= '0;
      ones    <= '0;
      votes   <= (votes_setting == 8'd0) ? 8'd1 : votes_setting;
      divider <= (divider_setting < 8'd2) ? 8'd2 : divider_setting;
    end else begin
      phase   <= phase_next;
      cmp_clk <= phase_next < {1'b0, divider[7:1]};
      if (period_end) begin
        if (decide) begin
          count <= '0;
          ones  <= '0;
        end else begin
          count <= count + 8'd1;
          if (count != 8'd0) ones <= ones_next;
        end
      end
    end

endmodule
