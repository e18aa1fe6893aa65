// PRBS7 word source, x^7 + x^6 + 1 in Fibonacci form. Every word clock the seven-bit
// register steps 32 times and the new bits fill the next word, bit 0 first in time.
// From state 0x7F this is exactly the pattern the lane benches drive.
module prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  output logic [31:0] word
);

  logic [6:0]  state;
  logic [6:0]  steps [33];
  logic [31:0] word_next;

  // 32 steps of the shift register in one word clock
  assign steps[0] = state;

  for (genvar i = 0; i < 32; i++) begin : step
    assign word_next[i] = steps[i][6] ^ steps[i][5];
    assign steps[i + 1] = {steps[i][5:0], word_next[i]};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= 7'h7F;
      word  <= '0;
    end else begin
      state <= steps[32];
      word  <= word_next;
    end

endmodule
