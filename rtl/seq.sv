// Start-up sequencer. It waits for 16 word clocks and the start bit, trims with bal high,
// waits for the firmware to finish training, trims again at the trained boost code and then
// stays in MISSION. TRIM, TRAIN and RETRIM each end in FAIL with a cause code when they outlast
// their time-out, and a trim that ends at a range end does the same. TRAIN also ends in FAIL
// when the firmware reports that no boost code opens the eye.
module seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        train_done,
  input  logic        train_fail,
  input  logic        trim_done,
  input  logic        trim_fail,
  input  logic [23:0] timeout_trim,
  input  logic [23:0] timeout_train,
  input  logic [23:0] timeout_retrim,
  output logic [2:0]  state,
  output logic [2:0]  cause,
  output logic        trim_start,
  output logic        trim_abort,
  output logic        bal,
  output logic        train_seen
);

  localparam logic [2:0] WAIT_CLOCKS = 3'd0;
  localparam logic [2:0] TRIM        = 3'd1;
  localparam logic [2:0] TRAIN       = 3'd2;
  localparam logic [2:0] RETRIM      = 3'd3;
  localparam logic [2:0] MISSION     = 3'd4;
  localparam logic [2:0] FAIL        = 3'd7;

  localparam logic [2:0] TRIM_TIMEOUT   = 3'd1;
  localparam logic [2:0] TRIM_RANGE     = 3'd2;
  localparam logic [2:0] TRAIN_TIMEOUT  = 3'd3;
  localparam logic [2:0] RETRIM_TIMEOUT = 3'd4;
  localparam logic [2:0] RETRIM_RANGE   = 3'd5;
  localparam logic [2:0] TRAIN_NO_EYE   = 3'd6;

  logic [4:0]  settle;
  logic [23:0] elapsed;
  logic [23:0] timeout;
  logic        timed_out;

  // time-out of the current state, counted from its entry
  always_comb
    case (state)
      TRIM:    timeout = timeout_trim;
      TRAIN:   timeout = timeout_train;
      RETRIM:  timeout = timeout_retrim;
      default: timeout = '1;
    endcase

  assign timed_out = ({1'b0, elapsed} + 25'd1) >= {1'b0, timeout};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= WAIT_CLOCKS;
      cause      <= '0;
      settle     <= '0;
      elapsed    <= '0;
      trim_start <= 1'b0;
      trim_abort <= 1'b0;
      bal        <= 1'b0;
      train_seen <= 1'b0;
    end else begin
      trim_start <= 1'b0;
      trim_abort <= 1'b0;
      if (!settle[4]) settle <= settle + 5'd1;
      if (!timed_out) elapsed <= elapsed + 24'd1;

      case (state)
        WAIT_CLOCKS:
          if (start && settle[4]) begin
            state      <= TRIM;
            elapsed    <= '0;
            trim_start <= 1'b1;
            bal        <= 1'b1;
          end

        TRIM:
          if (trim_done) begin
            elapsed <= '0;
            bal     <= 1'b0;
            if (trim_fail) begin
              state <= FAIL;
              cause <= TRIM_RANGE;
            end else begin
              state <= TRAIN;
            end
          end else if (timed_out) begin
            state      <= FAIL;
            cause      <= TRIM_TIMEOUT;
            bal        <= 1'b0;
            trim_abort <= 1'b1;
          end

        TRAIN:
          if (train_fail) begin
            state <= FAIL;
            cause <= TRAIN_NO_EYE;
          end else if (train_done) begin
            state      <= RETRIM;
            elapsed    <= '0;
            trim_start <= 1'b1;
            bal        <= 1'b1;
            train_seen <= 1'b1;
          end else if (timed_out) begin
            state <= FAIL;
            cause <= TRAIN_TIMEOUT;
          end

        RETRIM:
          if (trim_done) begin
            elapsed <= '0;
            bal     <= 1'b0;
            if (trim_fail) begin
              state <= FAIL;
              cause <= RETRIM_RANGE;
            end else begin
              state <= MISSION;
            end
          end else if (timed_out) begin
            state      <= FAIL;
            cause      <= RETRIM_TIMEOUT;
            bal        <= 1'b0;
            trim_abort <= 1'b1;
          end

        default: ;
      endcase
    end

endmodule
