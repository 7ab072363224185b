// ==============================================================================
// vx_seq.sv  bring-up sequencer with a time-out on every state
// ==============================================================================

module vx_seq
  import vx_canceller_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        auto_start,
  input  logic        start,
  input  logic        restart,

  input  logic [15:0] timeout_reset,
  input  logic [15:0] timeout_bias,
  input  logic [15:0] timeout_offset,
  input  logic [15:0] timeout_lag,
  input  logic [15:0] timeout_delay,
  input  logic [15:0] timeout_adapt,
  input  logic [15:0] timeout_lock,
  input  logic [7:0]  reset_cycles,
  input  logic [15:0] bias_settle,

  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        train_done,
  input  logic        train_fail,
  input  logic        prbs_locked,

  output logic [3:0]  state,
  output logic [3:0]  status,
  output logic        engine_reset,
  output logic        cal_start,
  output logic        train_start,
  output logic [2:0]  train_command,
  output logic        check_enable,
  output logic [31:0] train_cycles
);

  // ----------------------------------------------------------------------------
  // States and status codes
  // ----------------------------------------------------------------------------

  localparam logic [3:0] IDLE = 4'd0, RESET = 4'd1, BIAS = 4'd2, OFFSET = 4'd3, LAG = 4'd4;
  localparam logic [3:0] DELAY = 4'd5, ADAPT = 4'd6, LOCK = 4'd7, MISSION = 4'd8, ERROR = 4'd9;

  // a time-out reports the number of its state
  localparam logic [3:0] OFFSET_FAIL = 4'd10, LAG_FAIL = 4'd11, DELAY_FAIL = 4'd12;

  logic [3:0]  next;
  logic [5:0]  prescale;
  logic [15:0] units, limit;
  logic [15:0] dwell;
  logic        entered, expired, counting, cycles_full;

  always_comb begin
    case (state)
      RESET:   limit = timeout_reset;
      BIAS:    limit = timeout_bias;
      OFFSET:  limit = timeout_offset;
      LAG:     limit = timeout_lag;
      DELAY:   limit = timeout_delay;
      ADAPT:   limit = timeout_adapt;
      LOCK:    limit = timeout_lock;
      default: limit = 16'hFFFF;
    endcase
  end

  assign counting = state != IDLE && state != MISSION && state != ERROR;
  assign expired  = counting && units >= limit;

  // ----------------------------------------------------------------------------
  // Transitions
  // ----------------------------------------------------------------------------

  logic [3:0] failure;

  always_comb begin
    next    = state;
    failure = '0;
    if (restart) begin
      next = IDLE;
    end else if (expired) begin
      next    = ERROR;
      failure = state;
    end else begin
      case (state)
        IDLE:    if (start || auto_start) next = RESET;
        RESET:   if (dwell >= {8'd0, reset_cycles}) next = BIAS;
        BIAS:    if (dwell >= bias_settle) next = OFFSET;
        OFFSET: begin
          if (cal_fail) begin
            next    = ERROR;
            failure = OFFSET_FAIL;
          end else if (cal_done && !entered) begin
            next = LAG;
          end
        end
        LAG, DELAY: begin
          if (train_fail && !entered) begin
            next    = ERROR;
            failure = (state == LAG) ? LAG_FAIL : DELAY_FAIL;
          end else if (train_done && !entered) begin
            next = state + 4'd1;
          end
        end
        ADAPT:   if (train_done && !entered) next = LOCK;
        LOCK:    if (prbs_locked) next = MISSION;
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      status        <= '0;
      entered       <= 1'b0;
      prescale      <= '0;
      units         <= '0;
      dwell         <= '0;
      cal_start     <= 1'b0;
      train_start   <= 1'b0;
      train_command <= RUN_NONE;
      train_cycles  <= '0;
      cycles_full   <= 1'b0;
    end else begin
      cal_start   <= 1'b0;
      train_start <= 1'b0;
      entered     <= 1'b0;

      if (next == ERROR && state != ERROR) status <= failure;

      if (next != state) begin
        state    <= next;
        entered  <= 1'b1;
        prescale <= '0;
        units    <= '0;
        dwell    <= '0;
        if (next == RESET) status <= '0;
        cal_start     <= next == OFFSET;
        train_start   <= next == LAG || next == DELAY || next == ADAPT || next == MISSION;
        train_command <= (next == LAG)     ? RUN_LAG   :
                         (next == DELAY)   ? RUN_DELAY :
                         (next == ADAPT)   ? RUN_ADAPT :
                         (next == MISSION) ? RUN_TRACK : RUN_NONE;
      end else begin
        prescale <= prescale + 6'd1;
        if (prescale == 6'd63 && units != 16'hFFFF) units <= units + 16'd1;
        if (dwell != 16'hFFFF) dwell <= dwell + 16'd1;
      end

      // cleared in the first cycle of the reset state, saturating near the top
      if (entered && state == RESET) train_cycles <= '0;
      else if (counting && !cycles_full) train_cycles <= train_cycles + 32'd1;
      cycles_full <= &train_cycles[31:1];
    end
  end

  // the error state stops every engine, so none writes codes from there
  assign engine_reset = state == IDLE || state == RESET || state == ERROR;
  assign check_enable = state == LOCK || state == MISSION;

endmodule
