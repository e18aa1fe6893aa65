// ustro_logic with its bench clocks and host bus tasks, shared by the Icarus testbenches.
// The including module sets BIT_HALF, and first_edge picks the clk1g56 edge of the first clkword rise.

logic        clkword = 1'b0;
logic        clk1g56 = 1'b0;
logic        rstb;
logic [7:0]  bus_addr = '0;
logic [31:0] bus_wdata = '0;
logic        bus_write = 1'b0;
logic        bus_read = 1'b0;
logic [31:0] bus_rdata;
logic [15:0] d;
logic [6:0]  boost;
logic        trim_sign;
logic [6:0]  trim_mag;
logic        bal;
logic        swap;
logic        cmp_short;
logic        cmp_clk;
logic        cmp_trim_sign;
logic [4:0]  cmp_trim;
logic        cmp_out = 1'b0;
logic        mon_start;
logic        mon_done = 1'b0;
logic [15:0] mon_score = '0;

ustro_logic dut (.*);

// clocks: clkword rises on clk1g56 rising edge number first_edge, then on every second one
logic clocks_on = 1'b0;
int   first_edge = 1;
int   bit_edges;

initial forever begin
  wait (clocks_on);
  bit_edges = 0;
  while (clocks_on) begin
    #(BIT_HALF);
    bit_edges++;
    clk1g56 = 1'b1;
    if (bit_edges >= first_edge) clkword = ((bit_edges - first_edge) % 2 == 0);
    #(BIT_HALF);
    clk1g56 = 1'b0;
  end
  clkword = 1'b0;
end

task automatic stop_clocks();
  clocks_on = 1'b0;
  #(4 * BIT_HALF);
endtask

task automatic word_clocks(input int count);
  repeat (count) @(posedge clkword);
  #(BIT_HALF / 2);
endtask

// host bus, driven away from the clkword edges
task automatic bus_write_word(input logic [7:0] address, input logic [31:0] value);
  bus_addr  = address;
  bus_wdata = value;
  bus_write = 1'b1;
  word_clocks(1);
  bus_write = 1'b0;
endtask

task automatic bus_read_word(input logic [7:0] address, output logic [31:0] value);
  bus_addr = address;
  bus_read = 1'b1;
  word_clocks(1);
  bus_read = 1'b0;
  value    = bus_rdata;
endtask
