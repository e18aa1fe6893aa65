// Reset, PRBS7 and word-order test of ustro_logic with both clocks stopped during reset
`timescale 1ps / 1ps

module reset_tb;

  localparam int BIT_HALF    = 320;  // clk1g56 at 1.5625 GHz
  localparam int OUTPUTS     = 12;
  localparam int MAX_HALVES  = 4096;
  localparam int PRBS_BITS   = 64;
  localparam int HOST_WORDS  = 40;

  `include "logic_tb.svh"

  // unknown output bits, sticky over every check
  logic [31:0] unknown [OUTPUTS];
  int          checks = 0;

  function automatic logic [31:0] output_value(input int index);
    case (index)
      0:  return bus_rdata;
      1:  return {16'd0, d};
      2:  return {25'd0, boost};
      3:  return {31'd0, trim_sign};
      4:  return {25'd0, trim_mag};
      5:  return {31'd0, bal};
      6:  return {31'd0, swap};
      7:  return {31'd0, cmp_short};
      8:  return {31'd0, cmp_clk};
      9:  return {31'd0, cmp_trim_sign};
      10: return {27'd0, cmp_trim};
      default: return {31'd0, mon_start};
    endcase
  endfunction

  function automatic string output_name(input int index);
    case (index)
      0:  return "bus_rdata";
      1:  return "d";
      2:  return "boost";
      3:  return "trim_sign";
      4:  return "trim_mag";
      5:  return "bal";
      6:  return "swap";
      7:  return "cmp_short";
      8:  return "cmp_clk";
      9:  return "cmp_trim_sign";
      10: return "cmp_trim";
      default: return "mon_start";
    endcase
  endfunction

  task automatic check_outputs();
    logic [31:0] value;
    for (int index = 0; index < OUTPUTS; index++) begin
      value = output_value(index);
      for (int b = 0; b < 32; b++)
        if (value[b] !== 1'b0 && value[b] !== 1'b1) unknown[index][b] = 1'b1;
    end
    checks++;
  endtask

  // outputs are also checked on every change once the first reset has been applied
  logic armed = 1'b0;

  always @(bus_rdata, d, boost, trim_sign, trim_mag, bal, swap, cmp_short, cmp_clk,
           cmp_trim_sign, cmp_trim, mon_start)
    if (armed) check_outputs();

  // d is taken on the falling edge of clk1g56, as the tree does
  logic [15:0] halves [MAX_HALVES];
  int          half_count = 0;

  always @(negedge clk1g56)
    if (rstb === 1'b1 && half_count < MAX_HALVES) begin
      halves[half_count] = d;
      half_count++;
    end

  // PRBS7 reference, b[n] = b[n-7] ^ b[n-6] from seven ones
  logic [PRBS_BITS-1:0] reference;

  initial begin
    logic [6:0] history;
    history = 7'h7F;
    for (int n = 0; n < PRBS_BITS; n++) begin
      reference[n] = history[6] ^ history[5];
      history      = {history[5:0], reference[n]};
    end
  end

  // the first 64 PRBS bits on d, starting at the first half-word that holds reference bits 0..15
  task automatic check_prbs(input int parity, output int errors);
    int start;
    start  = -1;
    errors = PRBS_BITS;
    for (int index = 0; index < 32 && start < 0; index++)
      if (halves[index] === reference[15:0]) start = index;
    if (start >= 0) begin
      errors = 0;
      for (int n = 0; n < PRBS_BITS; n++)
        if (halves[start + n / 16][n % 16] !== reference[n]) errors++;
    end
    $display("prbs7_start_half_p%0d = %0d", parity, start);
    $display("prbs7_bit_errors_p%0d = %0d", parity, errors);
  endtask

  // host words {16'hB000 + k, 16'hA000 + k}: low half A(k) then high half B(k), then A(k+1)
  task automatic check_host_words(input int parity, output int errors);
    int          first;
    int          pairs;
    logic [15:0] half;
    logic [15:0] next;
    half_count = 0;
    bus_write_word(8'h2C, 32'hB000_A000);
    bus_write_word(8'h00, 32'h0000_0002);
    for (int k = 1; k <= HOST_WORDS; k++) bus_write_word(8'h2C, {16'hB000 + 16'(k), 16'hA000 + 16'(k)});
    word_clocks(4);

    // judge only words written one a clock, after the data source switched over
    first = -1;
    for (int index = 0; index < half_count && first < 0; index++)
      if (halves[index] === 16'hA002) first = index;
    errors = (first < 0) ? 1 : 0;
    pairs  = 0;
    for (int index = first; first >= 0 && index + 1 < half_count; index++) begin
      half = halves[index];
      next = halves[index + 1];
      if (half[15:12] == 4'hA && half[11:0] < 12'(HOST_WORDS)) begin
        if (next !== (half | 16'h1000)) errors++;
        else pairs++;
      end else if (half[15:12] == 4'hB && half[11:0] < 12'(HOST_WORDS)) begin
        if (next !== half - 16'h0FFF) errors++;
      end
    end
    if (pairs < HOST_WORDS - 4) errors++;
    $display("host_word_pairs_p%0d = %0d", parity, pairs);
    $display("host_word_order_errors_p%0d = %0d", parity, errors);
  endtask

  // one run: reset with clocks stopped, release, start clocks with the given parity
  task automatic run(input int parity, output int errors);
    logic [31:0] value;
    int          prbs_errors;
    int          host_errors;

    rstb = 1'b0;
    stop_clocks();
    #(10 * BIT_HALF);
    check_outputs();
    rstb = 1'b1;
    #(10 * BIT_HALF);
    check_outputs();

    half_count = 0;
    first_edge = parity + 1;
    clocks_on  = 1'b1;
    word_clocks(40);
    check_prbs(parity, prbs_errors);

    // exercise the trim and the sequencer, then read every register
    word_clocks(300);
    check_outputs();
    bus_write_word(8'h14, 32'h0000_0201);
    bus_write_word(8'h00, 32'h0000_0001);
    word_clocks(300);
    for (int address = 0; address <= 8'h2C; address += 4) begin
      bus_read_word(8'(address), value);
      check_outputs();
    end

    check_host_words(parity, host_errors);
    errors = prbs_errors + host_errors;
  endtask

  int errors_p0;
  int errors_p1;
  int unknown_bits;

  initial begin
    for (int index = 0; index < OUTPUTS; index++) unknown[index] = '0;
    #0 rstb = 1'b0;
    #1 armed = 1'b1;

    run(0, errors_p0);
    run(1, errors_p1);

    unknown_bits = 0;
    for (int index = 0; index < OUTPUTS; index++) begin
      unknown_bits += $countones(unknown[index]);
      if (unknown[index] != '0) $display("unknown_output = %s", output_name(index));
    end
    $display("output_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", unknown_bits);
    if (unknown_bits != 0 || errors_p0 != 0 || errors_p1 != 0) begin
      $display("reset_tb = fail");
      $fatal(1, "reset_tb failed");
    end
    $display("reset_tb = pass");
    $finish;
  end

endmodule
