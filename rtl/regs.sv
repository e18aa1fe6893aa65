// Register block on the host bus, clkword domain. Writes take effect at the edge where
// bus_write is high and reads are registered on the edge where bus_read is high. It also
// holds the free-running word clock counter and turns the boost code into the thermometer.
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  input  logic        bus_write,
  input  logic        bus_read,
  output logic [31:0] bus_rdata,
  // control
  output logic        start,
  output logic        data_host,
  output logic        train_done,
  output logic        trim_override,
  output logic        train_fail,
  output logic [6:0]  boost,
  output logic [7:0]  override_code,
  output logic [7:0]  votes,
  output logic [7:0]  divider,
  output logic [23:0] timeout_trim,
  output logic [23:0] timeout_train,
  output logic [23:0] timeout_retrim,
  output logic [31:0] host_word,
  output logic        mon_start,
  // status
  input  logic [2:0]  state,
  input  logic [2:0]  cause,
  input  logic        trim_fail,
  input  logic        train_seen,
  input  logic        trim_busy,
  input  logic [7:0]  final_code,
  input  logic [7:0]  trip_low,
  input  logic [7:0]  trip_high,
  input  logic [5:0]  cmp_code,
  input  logic        mon_done,
  input  logic [15:0] mon_score   // two's complement, 0.1 mV
);

  localparam logic [7:0] CTRL           = 8'h00;
  localparam logic [7:0] STATUS         = 8'h04;
  localparam logic [7:0] BOOST          = 8'h08;
  localparam logic [7:0] TRIM_RESULT    = 8'h0C;
  localparam logic [7:0] TRIM_OVERRIDE  = 8'h10;
  localparam logic [7:0] TRIM_CONFIG    = 8'h14;
  localparam logic [7:0] TIMEOUT_TRIM   = 8'h18;
  localparam logic [7:0] TIMEOUT_TRAIN  = 8'h1C;
  localparam logic [7:0] TIMEOUT_RETRIM = 8'h20;
  localparam logic [7:0] CLKWORD_COUNT  = 8'h24;
  localparam logic [7:0] MONITOR        = 8'h28;
  localparam logic [7:0] HOST_WORD      = 8'h2C;

  logic [2:0]  boost_code;
  logic [31:0] clkword_count;
  logic [31:0] read_value;

  always_comb
    case (bus_addr)
      CTRL:           read_value = {27'd0, train_fail, trim_override, train_done, data_host, start};
      STATUS:         read_value = {21'd0, trim_busy, train_seen, trim_fail, 1'b0, cause, 1'b0, state};
      BOOST:          read_value = {29'd0, boost_code};
      TRIM_RESULT:    read_value = {2'b00, cmp_code, trip_high, trip_low, final_code};
      TRIM_OVERRIDE:  read_value = {24'd0, override_code};
      TRIM_CONFIG:    read_value = {16'd0, divider, votes};
      TIMEOUT_TRIM:   read_value = {8'd0, timeout_trim};
      TIMEOUT_TRAIN:  read_value = {8'd0, timeout_train};
      TIMEOUT_RETRIM: read_value = {8'd0, timeout_retrim};
      CLKWORD_COUNT:  read_value = clkword_count;
      MONITOR:        read_value = {mon_score, 15'd0, mon_done};
      HOST_WORD:      read_value = host_word;
      default:        read_value = '0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bus_rdata      <= '0;
      start          <= 1'b0;
      data_host      <= 1'b0;
      train_done     <= 1'b0;
      trim_override  <= 1'b0;
      train_fail     <= 1'b0;
      boost_code     <= '0;
      boost          <= '0;
      override_code  <= '0;
      votes          <= 8'd8;
      divider        <= 8'd4;
      timeout_trim   <= 24'd4096;
      timeout_train  <= 24'd45000;
      timeout_retrim <= 24'd4096;
      host_word      <= '0;
      mon_start      <= 1'b0;
      clkword_count  <= '0;
    end else begin
      clkword_count <= clkword_count + 32'd1;
      boost         <= 7'((8'd1 << boost_code) - 8'd1);
      mon_start     <= bus_write && bus_addr == MONITOR && bus_wdata[0];
      if (bus_read) bus_rdata <= read_value;

      if (bus_write)
        case (bus_addr)
          CTRL:           {train_fail, trim_override, train_done, data_host, start} <= bus_wdata[4:0];
          BOOST:          boost_code <= bus_wdata[2:0];
          TRIM_OVERRIDE:  override_code <= bus_wdata[7:0];
          TRIM_CONFIG:    {divider, votes} <= bus_wdata[15:0];
          TIMEOUT_TRIM:   timeout_trim <= bus_wdata[23:0];
          TIMEOUT_TRAIN:  timeout_train <= bus_wdata[23:0];
          TIMEOUT_RETRIM: timeout_retrim <= bus_wdata[23:0];
          HOST_WORD:      host_word <= bus_wdata;
          default: ;
        endcase
    end

endmodule
