// trim_loop as a d_cosim instance, at the offset bench's settings (one vote, cmp_clk at the word clock divided by two)
module trim_cosim (
  input  logic [2:0]  from_spice,
  output logic [19:0] to_spice
);

  logic       clk;
  logic       rst_n;
  logic       cmp_out;
  logic       started;
  logic       start;
  logic [7:0] clocks;
  logic       busy;
  logic       done;
  logic       fail;
  logic [7:0] pad_code;
  logic [5:0] cmp_code;
  logic [7:0] final_code;
  logic [7:0] trip_low;
  logic [7:0] trip_high;
  logic       swap;
  logic       cmp_short;
  logic       cmp_clk;

  // d_cosim hands the first port of a vector to its MSB, so these read in the deck's order.
  // decide comes from inside trim_loop and marks the word clock that takes each counted vote.
  assign {clk, rst_n, cmp_out} = from_spice;
  assign to_spice = {pad_code[7], pad_code[0], pad_code[1], pad_code[2], pad_code[3], pad_code[4], pad_code[5],
                     pad_code[6], swap, cmp_short, cmp_clk, cmp_code[5], cmp_code[0], cmp_code[1], cmp_code[2],
                     cmp_code[3], cmp_code[4], loop.decide, done, fail};

  // start for the first clock after reset
  assign start = !started;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started <= 1'b0;
      clocks  <= '0;
    end else begin
      started <= 1'b1;
      if (!done) clocks <= clocks + 8'd1;
    end

  trim_loop loop (
    .clk             (clk),
    .rst_n           (rst_n),
    .start           (start),
    .abort           (1'b0),
    .votes           (8'd1),
    .divider         (8'd2),
    .override_enable (1'b0),
    .override_code   (8'd0),
    .cmp_out         (cmp_out),
    .busy            (busy),
    .done            (done),
    .fail            (fail),
    .pad_code        (pad_code),
    .cmp_code        (cmp_code),
    .final_code      (final_code),
    .trip_low        (trip_low),
    .trip_high       (trip_high),
    .swap            (swap),
    .cmp_short       (cmp_short),
    .cmp_clk         (cmp_clk)
  );

  // the codes are read from the log, because they never appear on the trim pins
  always_ff @(posedge clk)
    if (done)
      $display("trim_cosim result fail=%0d final=%0d trip_low=%0d trip_high=%0d cmp_code=%0d clocks=%0d",
               fail, final_code, trip_low, trip_high, cmp_code, clocks);

endmodule
