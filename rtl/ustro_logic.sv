// USTRO transmitter logic: host registers, data source, 32:16 serialiser, offset trim and
// start-up sequencer. Everything runs on clkword except the serialiser's output side, which
// runs on clk1g56. Each domain has its own reset synchroniser, so every flop resets
// asynchronously while rstb holds the clock dividers and releases on its own clock.
module ustro_logic (
  input  logic        clkword,
  input  logic        clk1g56,
  input  logic        rstb,
  // host bus
  input  logic [7:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  input  logic        bus_write,
  input  logic        bus_read,
  output logic [31:0] bus_rdata,
  // lane
  output logic [15:0] d,
  output logic [6:0]  boost,
  output logic        trim_sign,
  output logic [6:0]  trim_mag,
  output logic        bal,
  output logic        swap,
  output logic        cmp_short,
  output logic        cmp_clk,
  output logic        cmp_trim_sign,
  output logic [4:0]  cmp_trim,
  input  logic        cmp_out,
  // eye monitor
  output logic        mon_start,
  input  logic        mon_done,
  input  logic [15:0] mon_score   // two's complement, 0.1 mV
);

  logic        rst_word_n;
  logic        rst_bit_n;

  logic        start;
  logic        data_host;
  logic        train_done;
  logic        trim_override;
  logic        train_fail;
  logic [7:0]  override_code;
  logic [7:0]  votes;
  logic [7:0]  divider;
  logic [23:0] timeout_trim;
  logic [23:0] timeout_train;
  logic [23:0] timeout_retrim;
  logic [31:0] host_word;

  logic [2:0]  state;
  logic [2:0]  cause;
  logic        trim_start;
  logic        trim_abort;
  logic        train_seen;

  logic        trim_busy;
  logic        trim_done;
  logic        trim_fail;
  logic [7:0]  pad_code;
  logic [5:0]  cmp_code;
  logic [7:0]  final_code;
  logic [7:0]  trip_low;
  logic [7:0]  trip_high;

  logic [31:0] prbs_word;
  logic [31:0] word;

  // one reset synchroniser per clock domain
  reset_sync word_reset (
    .clk   (clkword),
    .rstb  (rstb),
    .rst_n (rst_word_n)
  );

  reset_sync bit_reset (
    .clk   (clk1g56),
    .rstb  (rstb),
    .rst_n (rst_bit_n)
  );

  regs registers (
    .clk            (clkword),
    .rst_n          (rst_word_n),
    .bus_addr       (bus_addr),
    .bus_wdata      (bus_wdata),
    .bus_write      (bus_write),
    .bus_read       (bus_read),
    .bus_rdata      (bus_rdata),
    .start          (start),
    .data_host      (data_host),
    .train_done     (train_done),
    .trim_override  (trim_override),
    .train_fail     (train_fail),
    .boost          (boost),
    .override_code  (override_code),
    .votes          (votes),
    .divider        (divider),
    .timeout_trim   (timeout_trim),
    .timeout_train  (timeout_train),
    .timeout_retrim (timeout_retrim),
    .host_word      (host_word),
    .mon_start      (mon_start),
    .state          (state),
    .cause          (cause),
    .trim_fail      (trim_fail),
    .train_seen     (train_seen),
    .trim_busy      (trim_busy),
    .final_code     (final_code),
    .trip_low       (trip_low),
    .trip_high      (trip_high),
    .cmp_code       (cmp_code),
    .mon_done       (mon_done),
    .mon_score      (mon_score)
  );

  seq sequencer (
    .clk            (clkword),
    .rst_n          (rst_word_n),
    .start          (start),
    .train_done     (train_done),
    .train_fail     (train_fail),
    .trim_done      (trim_done),
    .trim_fail      (trim_fail),
    .timeout_trim   (timeout_trim),
    .timeout_train  (timeout_train),
    .timeout_retrim (timeout_retrim),
    .state          (state),
    .cause          (cause),
    .trim_start     (trim_start),
    .trim_abort     (trim_abort),
    .bal            (bal),
    .train_seen     (train_seen)
  );

  trim_loop trim (
    .clk             (clkword),
    .rst_n           (rst_word_n),
    .start           (trim_start),
    .abort           (trim_abort),
    .votes           (votes),
    .divider         (divider),
    .override_enable (trim_override),
    .override_code   (override_code),
    .cmp_out         (cmp_out),
    .busy            (trim_busy),
    .done            (trim_done),
    .fail            (trim_fail),
    .pad_code        (pad_code),
    .cmp_code        (cmp_code),
    .final_code      (final_code),
    .trip_low        (trip_low),
    .trip_high       (trip_high),
    .swap            (swap),
    .cmp_short       (cmp_short),
    .cmp_clk         (cmp_clk)
  );

  assign {trim_sign, trim_mag}    = pad_code;
  assign {cmp_trim_sign, cmp_trim} = cmp_code;

  // word source
  prbs7 pattern (
    .clk   (clkword),
    .rst_n (rst_word_n),
    .word  (prbs_word)
  );

  always_ff @(posedge clkword or negedge rst_word_n)
    if (!rst_word_n) word <= '0;
    else             word <= data_host ? host_word : prbs_word;

  ser32to16 serialiser (
    .clkword    (clkword),
    .rst_word_n (rst_word_n),
    .clk1g56    (clk1g56),
    .rst_bit_n  (rst_bit_n),
    .word       (word),
    .d          (d)
  );

endmodule
