// Offset trim: three successive-approximation searches run back to back on one cmp_clk,
// first the comparator's own code with cmp_short high, then the pad code with swap low and
// with swap high. Each search takes its sign from a decision at code 0 and then tries one
// magnitude bit per decision from the MSB. A search that ends at a range end sets trim_fail
// and ends the run; otherwise the pad code becomes the mean of the two pad trip codes.
module trim_loop (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic [7:0] votes,
  input  logic [7:0] divider,
  input  logic       override_enable,
  input  logic [7:0] override_code,
  input  logic       cmp_out,
  output logic       busy,
  output logic       done,
  output logic       fail,
  output logic [7:0] pad_code,
  output logic [5:0] cmp_code,
  output logic [7:0] final_code,
  output logic [7:0] trip_low,
  output logic [7:0] trip_high,
  output logic       swap,
  output logic       cmp_short,
  output logic       cmp_clk
);

  typedef enum logic [1:0] {
    COMPARATOR = 2'd0,
    PAD_LOW    = 2'd1,
    PAD_HIGH   = 2'd2
  } search_t;

  search_t    search;
  logic       sign_step;
  logic [2:0] bit_index;
  logic       decide;
  logic       decision;
  logic [7:0] trial;
  logic       trial_sign;
  logic [7:0] step_code;
  logic [2:0] step_bit;
  logic       search_end;
  logic       range_end;
  logic       run_end;
  logic [7:0] applied_code;
  logic [7:0] mean_kept;
  logic [7:0] mean_cleared;
  logic [7:0] mean;

  // signed sign-magnitude mean, rounded half away from zero
  function automatic logic [7:0] mean_code(input logic [7:0] a, input logic [7:0] b);
    logic signed [8:0] value_a;
    logic signed [8:0] value_b;
    logic signed [8:0] sum;
    logic        [8:0] size;
    value_a = a[7] ? $signed({2'b00, a[6:0]}) : -$signed({2'b00, a[6:0]});
    value_b = b[7] ? $signed({2'b00, b[6:0]}) : -$signed({2'b00, b[6:0]});
    sum     = value_a + value_b;
    size    = (sum < 0) ? $unsigned(-sum) : $unsigned(sum);
    size    = size + 9'd1;
    return {sum > 0, size[7:1]};
  endfunction

  // one successive-approximation step on the current trial
  assign trial      = (search == COMPARATOR) ? {cmp_code[5], 2'b00, cmp_code[4:0]} : pad_code;
  assign trial_sign = trial[7];

  always_comb begin
    step_code  = trial;
    step_bit   = bit_index;
    search_end = 1'b0;
    if (sign_step) begin
      step_bit  = (search == COMPARATOR) ? 3'd4 : 3'd6;
      step_code = {decision, 7'd0};
      step_code[step_bit] = 1'b1;
    end else begin
      if (decision != trial_sign) step_code[bit_index] = 1'b0;
      if (bit_index == 3'd0) begin
        search_end = 1'b1;
      end else begin
        step_bit = bit_index - 3'd1;
        step_code[step_bit] = 1'b1;
      end
    end
  end

  assign range_end    = (search == COMPARATOR) ? (step_code[4:0] == 5'h1F) : (step_code[6:0] == 7'h7F);
  assign run_end      = search_end && (range_end || search == PAD_HIGH);
  assign applied_code = override_enable ? override_code : final_code;
  // The last decision of a search only settles bit 0, so both means are formed from registers
  // and the decision picks one. This keeps the mean's adders off the cmp_out path.
  assign mean_kept    = mean_code(trip_low, {trial[7:1], 1'b1});
  assign mean_cleared = mean_code(trip_low, {trial[7:1], 1'b0});
  assign mean         = step_code[0] ? mean_kept : mean_cleared;

  trim_vote vote (
    .clk             (clk),
    .rst_n           (rst_n),
    .run             (busy),
    .stop            (run_end),
    .votes_setting   (votes),
    .divider_setting (divider),
    .invert          (swap),
    .cmp_out         (cmp_out),
    .cmp_clk         (cmp_clk),
    .decide          (decide),
    .decision        (decision)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      search     <= COMPARATOR;
      sign_step  <= 1'b1;
      bit_index  <= '0;
      pad_code   <= '0;
      cmp_code   <= '0;
      final_code <= '0;
      trip_low   <= '0;
      trip_high  <= '0;
      swap       <= 1'b0;
      cmp_short  <= 1'b0;
    end else begin
      done <= 1'b0;
      if (!(busy && search != COMPARATOR)) pad_code <= applied_code;

      if (abort) begin
        busy      <= 1'b0;
        swap      <= 1'b0;
        cmp_short <= 1'b0;
      end else if (start && !busy) begin
        busy      <= 1'b1;
        fail      <= 1'b0;
        search    <= COMPARATOR;
        sign_step <= 1'b1;
        cmp_code  <= '0;
        cmp_short <= 1'b1;
        swap      <= 1'b0;
      end else if (busy && decide) begin
        sign_step <= 1'b0;
        bit_index <= step_bit;
        if (search == COMPARATOR) cmp_code <= {step_code[7], step_code[4:0]};
        else                      pad_code <= step_code;

        // next search, or the end of the run
        if (search_end) begin
          sign_step <= 1'b1;
          if (search == PAD_LOW)  trip_low  <= step_code;
          if (search == PAD_HIGH) trip_high <= step_code;
          if (range_end) begin
            fail      <= 1'b1;
            done      <= 1'b1;
            busy      <= 1'b0;
            cmp_short <= 1'b0;
            swap      <= 1'b0;
            pad_code  <= applied_code;
          end else begin
            case (search)
              COMPARATOR: begin
                search    <= PAD_LOW;
                cmp_short <= 1'b0;
                pad_code  <= '0;
              end
              PAD_LOW: begin
                search   <= PAD_HIGH;
                swap     <= 1'b1;
                pad_code <= '0;
              end
              default: begin
                final_code <= mean;
                pad_code   <= override_enable ? override_code : mean;
                busy       <= 1'b0;
                done       <= 1'b1;
                swap       <= 1'b0;
              end
            endcase
          end
        end
      end
    end

endmodule
