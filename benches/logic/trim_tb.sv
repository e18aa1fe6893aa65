// Trim loop and sequencer against a behavioural comparator with fixed offsets
`timescale 1ps / 1ps

module trim_tb;

  localparam int  BIT_HALF = 320;
  localparam real CMP_STEP = 1.7;  // comparator trim step in DAC LSB

  `include "logic_tb.svh"

  function automatic int signed_code(input logic [7:0] code);
    return code[7] ? int'(code[6:0]) : -int'(code[6:0]);
  endfunction

  // Comparator: decides on each cmp_clk rise from the codes held since the previous rise,
  // so a code is judged only after it has been applied for a whole cmp_clk period.
  real  pad_offset;
  real  cmp_offset;
  real  seen;
  logic [7:0] held_pad = '0;
  logic [5:0] held_cmp = '0;
  logic       held_swap = 1'b0;
  logic       held_short = 1'b0;
  int         flip_every = 0;
  int         answers = 0;

  // with flip_every set, every answer of that number is inverted, so only a majority gets it right
  always @(posedge cmp_clk) begin
    if (held_short)     seen = 0.0;
    else if (held_swap) seen = -(pad_offset - signed_code(held_pad));
    else                seen = pad_offset - signed_code(held_pad);
    answers++;
    cmp_out <= (seen + cmp_offset - CMP_STEP * signed_code({held_cmp[5], 2'b00, held_cmp[4:0]}) > 0.0)
               ^ (flip_every > 0 && answers % flip_every == 0);
    #1;
    held_pad   = {trim_sign, trim_mag};
    held_cmp   = {cmp_trim_sign, cmp_trim};
    held_swap  = swap;
    held_short = cmp_short;
  end

  // cmp_clk rises and their spacing in word clocks
  int rises;
  int period;
  int period_min;
  int period_max;

  always @(posedge clkword) period++;

  always @(posedge cmp_clk) begin
    if (rises > 0) begin
      if (period < period_min) period_min = period;
      if (period > period_max) period_max = period;
    end
    rises++;
    period = 0;
  end

  int failures = 0;

  task automatic expect_equal(input string name, input int value, input int expected);
    $display("%s = %0d", name, value);
    if (value != expected) begin
      $display("%s_expected = %0d", name, expected);
      failures++;
    end
  endtask

  task automatic wait_state_left(input logic [2:0] from, output logic [31:0] status);
    int polls;
    polls = 0;
    do begin
      word_clocks(8);
      bus_read_word(8'h04, status);
      polls++;
    end while (status[2:0] == from && polls < 2000);
  endtask

  task automatic run_case(input string name, input real pad, input real comparator,
                          input int votes, input int divider, input bit range_fail,
                          input int flips = 0, input bit no_eye = 1'b0);
    logic [31:0] status;
    logic [31:0] result;
    int          code;
    int          decisions;

    pad_offset = pad;
    cmp_offset = comparator;
    flip_every = flips;
    answers    = 0;
    rstb       = 1'b0;
    clocks_on  = 1'b0;
    #(20 * BIT_HALF);
    rstb      = 1'b1;
    clocks_on = 1'b1;
    word_clocks(20);

    bus_write_word(8'h14, 32'(votes) | (32'(divider) << 8));
    rises      = 0;
    period_min = 1 << 30;
    period_max = 0;
    bus_write_word(8'h00, 32'h1);
    wait_state_left(3'd1, status);
    bus_read_word(8'h0C, result);

    decisions = range_fail ? 6 + 8 : 6 + 8 + 8;
    $display("case = %s", name);
    expect_equal({name, "_cmp_clk_rises"}, rises, decisions * (votes + 1));
    expect_equal({name, "_cmp_clk_period_min"}, period_min, divider);
    expect_equal({name, "_cmp_clk_period_max"}, period_max, divider);
    $display("%s_cmp_code = %0d", name, signed_code({result[29], 2'b00, result[28:24]}));
    $display("%s_trip_low = %0d", name, signed_code(result[15:8]));
    $display("%s_trip_high = %0d", name, signed_code(result[23:16]));

    if (range_fail) begin
      expect_equal({name, "_state"}, int'(status[2:0]), 7);
      expect_equal({name, "_cause"}, int'(status[6:4]), 2);
      expect_equal({name, "_trim_fail"}, int'(status[8]), 1);
      return;
    end

    code = signed_code(result[7:0]);
    expect_equal({name, "_state"}, int'(status[2:0]), 2);
    expect_equal({name, "_trim_fail"}, int'(status[8]), 0);
    $display("%s_final_code = %0d", name, code);
    expect_equal({name, "_within_one_lsb"}, int'(pad - code <= 1.0 && pad - code >= -1.0), 1);
    expect_equal({name, "_applied_code"}, signed_code({trim_sign, trim_mag}), code);

    // no open eye at any code: FAIL with its own cause, no RETRIM
    if (no_eye) begin
      rises = 0;
      bus_write_word(8'h00, 32'h11);
      wait_state_left(3'd2, status);
      expect_equal({name, "_fail_state"}, int'(status[2:0]), 7);
      expect_equal({name, "_fail_cause"}, int'(status[6:4]), 6);
      expect_equal({name, "_train_done"}, int'(status[9]), 0);
      expect_equal({name, "_cmp_clk_rises_after"}, rises, 0);
      expect_equal({name, "_bal_in_fail"}, int'(bal), 0);
      return;
    end

    // train_done, then RETRIM at the same offsets
    rises = 0;
    bus_write_word(8'h00, 32'h5);
    wait_state_left(3'd2, status);
    if (status[2:0] == 3'd3) wait_state_left(3'd3, status);
    bus_read_word(8'h0C, result);
    expect_equal({name, "_mission_state"}, int'(status[2:0]), 4);
    expect_equal({name, "_retrim_cmp_clk_rises"}, rises, decisions * (votes + 1));
    expect_equal({name, "_mission_code"}, signed_code({trim_sign, trim_mag}), code);
    expect_equal({name, "_bal_in_mission"}, int'(bal), 0);
    expect_equal({name, "_cmp_clk_in_mission"}, int'(cmp_clk), 0);
  endtask

  initial begin
    #0 rstb = 1'b0;
    run_case("votes1_div2", 30.0, 10.0, 1, 2, 1'b0);
    run_case("votes8_div4", 30.0, 10.0, 8, 4, 1'b0);
    run_case("negative_votes3_div3", -45.0, -12.0, 3, 3, 1'b0);
    run_case("opposite_votes8_div4", 30.0, -10.0, 8, 4, 1'b0);
    run_case("flipped_votes8_div4", 30.0, 10.0, 8, 4, 1'b0, 5);
    run_case("range_140", 140.0, 10.0, 8, 4, 1'b1);
    run_case("no_eye_votes1_div2", 30.0, 10.0, 1, 2, 1'b0, 0, 1'b1);
    $display("trim_failures = %0d", failures);
    if (failures != 0) begin
      $display("trim_tb = fail");
      $fatal(1, "trim_tb failed");
    end
    $display("trim_tb = pass");
    $finish;
  end

endmodule
