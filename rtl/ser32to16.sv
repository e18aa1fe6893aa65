// 32:16 serialiser from the word clock to clk1g56, word bits 0 to 15 first. A toggle flop
// on clkword marks each new word and clk1g56 compares it with its own copy, so the low half
// leaves on the clk1g56 edge halfway through the word whatever the phase of the two resets.
// The high half is captured on that same edge, so the word register is never sampled on the
// edge where it changes.
module ser32to16 (
  input  logic        clkword,
  input  logic        rst_word_n,
  input  logic        clk1g56,
  input  logic        rst_bit_n,
  input  logic [31:0] word,
  output logic [15:0] d
);

  logic        toggle;
  logic        toggle_seen;
  logic        word_middle;
  logic [15:0] high_half;

  // word clock side
  always_ff @(posedge clkword or negedge rst_word_n)
    if (!rst_word_n) toggle <= 1'b0;
    else             toggle <= ~toggle;

  // clk1g56 side
  // toggle is taken without a synchroniser because both clocks come edge-aligned from one
  // divider chain, so the path is timed as a synchronous one with its hold check met.
  assign word_middle = toggle ^ toggle_seen;

  always_ff @(posedge clk1g56 or negedge rst_bit_n)
    if (!rst_bit_n) begin
      toggle_seen <= 1'b0;
      high_half   <= '0;
      d           <= '0;
    end else begin
      toggle_seen <= toggle;
      if (word_middle) begin
        d         <= word[15:0];
        high_half <= word[31:16];
      end else begin
        d <= high_half;
      end
    end

endmodule
