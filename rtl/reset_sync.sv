// Reset synchroniser: asserts with rstb, releases on the second clock edge after rstb rises
module reset_sync (
  input  logic clk,
  input  logic rstb,
  output logic rst_n
);

  logic stage;

  always_ff @(posedge clk or negedge rstb)
    if (!rstb) {rst_n, stage} <= 2'b00;
    else       {rst_n, stage} <= {stage, 1'b1};

endmodule
