// ==============================================================================
// vx_canceller_train.sv  lag search, delay search, tap adaptation, tracking
// ==============================================================================
// Monitor sample mon8[j] is tagged to data bit 8j, but the retimer and the
// CMOS 1:4 deliver it some bits after that bit's own decision. The lag
// search first finds, at each monitor phase, the data bit 8j + d that the
// sample belongs to. The error sign is the monitor's decision against the
// data level on samples whose data bit is a one after a one. A lag L pairs
// the sample tagged to bit n with aggressor bit n - L, both counted on the
// logic's own word streams.

module vx_canceller_train (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               engine_reset,
  input  logic               start,
  input  logic [2:0]         command,
  input  logic               track_enable,

  input  logic [63:0]        data,
  input  logic [7:0]         mon8,
  input  logic [63:0]        agg,

  input  logic [6:0]         delay_start,
  input  logic signed [7:0]  level_start,
  input  logic [3:0]         level_block,
  input  logic [7:0]         level_margin,
  input  logic [4:0]         lag_samples,
  input  logic [15:0]        lag_minimum,
  input  logic [6:0]         sweep_first,
  input  logic [1:0]         sweep_shift,
  input  logic [6:0]         phase_spacing,
  input  logic [2:0]         phase_count,
  input  logic [7:0]         code_settle,
  input  logic [6:0]         delay_first,
  input  logic [6:0]         delay_last,
  input  logic [3:0]         delay_step,
  input  logic [3:0]         delay_fine_step,
  input  logic [3:0]         adapt_block,
  input  logic [3:0]         final_block,
  input  logic [7:0]         search_rounds,
  input  logic [7:0]         adapt_rounds,
  input  logic [7:0]         segment_steps,
  input  logic [3:0]         rail_quarters,
  input  logic [1:0]         stride_first,
  input  logic [3:0]         stride_rounds,
  input  logic [4:0]         count_samples,
  input  logic [4:0]         timing_samples,
  input  logic [4:0]         timing_weight,
  input  logic [3:0]         track_block,
  input  logic [3:0]         track_threshold,
  input  logic [15:0]        track_rounds,
  input  logic               regressor_filter,
  input  logic signed [3:0]  filter0,
  input  logic signed [3:0]  filter1,
  input  logic signed [3:0]  filter2,

  output logic               done,
  output logic               fail,
  output logic               active,
  output logic               victim_zero,
  output logic [6:0]         delay_code,
  output logic signed [5:0]  tap0,
  output logic signed [5:0]  tap1,
  output logic signed [5:0]  tap2,
  output logic signed [7:0]  mon_threshold,
  output logic [6:0]         mon_delay,
  output logic signed [7:0]  lag,
  output logic [2:0]         lag_phase,
  output logic [15:0]        lag_peak,
  output logic [15:0]        best_outside,
  output logic [6:0]         best_code,
  output logic [6:0]         accepted_codes
);

  localparam logic [2:0] RUN_LAG = 3'd1, RUN_DELAY = 3'd2, RUN_ADAPT = 3'd3, RUN_TRACK = 3'd4;

  localparam logic [4:0] T_IDLE = 5'd0, T_SETTLE = 5'd1, T_LAG_LEVEL = 5'd2, T_LAG_GROUP = 5'd3;
  localparam logic [4:0] T_LAG_NEXT = 5'd4, T_TIME_SET = 5'd5, T_TIME_RUN = 5'd6, T_TIME_NEXT = 5'd7;
  localparam logic [4:0] T_ADAPT_SET = 5'd8, T_ADAPT_RUN = 5'd9, T_ADAPT_NEXT = 5'd10;
  localparam logic [4:0] T_COUNT_SET = 5'd11, T_COUNT_RUN = 5'd12, T_COUNT_NEXT = 5'd13;
  localparam logic [4:0] T_CODE_END = 5'd14, T_CODE_NEXT = 5'd15, T_TRACK_ROUND = 5'd16;
  localparam logic [4:0] T_FINISH = 5'd17, T_ALIGN_RUN = 5'd18, T_ALIGN_PICK = 5'd19;
  localparam logic [4:0] T_AVERAGE = 5'd20, T_AVERAGE_END = 5'd21, T_COUNT_SUM = 5'd22;
  localparam logic [4:0] T_SWEEP_ALIGN = 5'd23, T_SWEEP_LEVEL = 5'd24, T_SWEEP_RANGE = 5'd25;
  localparam logic [4:0] T_SWEEP_PICK = 5'd26, T_SWEEP_END = 5'd27, T_SWEEP_UNIT = 5'd28;
  localparam logic [4:0] T_SWEEP_TARGETS = 5'd29;

  localparam int LAGS = 9;
  localparam int OFFSETS = 16;
  localparam int POINTS = 32;
  localparam int SWEEP_BLOCK   = 8;     // samples a level step of the phase sweep
  localparam int SWEEP_TURNS   = 3;     // level reversals before the average starts
  localparam int SWEEP_WARM    = 255;   // level steps at most before the average
  localparam int SWEEP_AVERAGE = 16;    // level steps averaged at each pattern

  // ----------------------------------------------------------------------------
  // Word history
  // ----------------------------------------------------------------------------
  // Victim samples come from the previous word, so aggressor bits up to 44
  // bits later and earlier are at hand.

  logic [63:0]  data_last, agg_last, agg_older;
  logic [7:0]   mon_last;
  logic [191:0] history;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data_last <= '0;
      mon_last  <= '0;
      agg_last  <= '0;
      agg_older <= '0;
    end else begin
      data_last <= data;
      mon_last  <= mon8;
      agg_last  <= agg;
      agg_older <= agg_last;
    end
  end

  assign history = {agg, agg_last, agg_older};

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------

  logic [4:0]         step, resume;
  logic [2:0]         mode;
  logic [7:0]         wait_count;
  logic [2:0]         phase;
  logic [1:0]         tap_index;
  logic [7:0]         round, rounds;
  logic [7:0]         segment;
  logic [3:0]         group;
  logic               fine_pass;
  logic [6:0]         code, coarse_best, fine_last;
  logic signed [7:0]  base;
  logic signed [7:0]  level [0:7];
  logic [3:0]         tap_offset [0:2][0:7];
  logic [3:0]         monitor_offset [0:7];
  logic signed [15:0] alignment [0:OFFSETS-1];
  logic               threshold_zero;
  logic               tap_negative [0:2][0:7];
  logic signed [5:0]  weight [0:2];
  logic signed [15:0] correlation [0:LAGS-1];
  logic signed [15:0] gradient [0:2];
  logic signed [15:0] level_sum;
  logic [15:0]        samples, level_samples, outside, steps_averaged;
  logic [35:0]        energy;
  logic [3:0]         lag_index;
  logic [17:0]        best_score;
  logic signed [19:0] weight_sum [0:2];
  logic [15:0]        track_count;
  logic [2:0]         average_bit;
  logic [21:0]        remainder [0:2];
  logic [4:0]         quotient [0:2];
  logic [6:0]         left_code, middle_code;
  logic [15:0]        left_count, middle_count;
  logic               left_ok, middle_ok;
  logic signed [7:0]  balance_start;
  logic signed [23:0] drift_sum;
  logic [23:0]        drift_bound;
  logic [1:0]         stride_shift;
  logic [3:0]         stride_count;

  // monitor phase sweep
  logic [6:0]         phase_codes [0:7];
  logic [4:0]         point;
  logic [5:0]         points;
  logic [3:0]         sweep_offset;
  logic               pattern_late;
  logic               warming;
  logic [2:0]         turns;
  logic signed [1:0]  last_move;
  logic [7:0]         level_steps;
  logic               sweeping;
  logic signed [7:0]  sweep_level [0:1];
  logic signed [13:0] pattern_sum;
  logic signed [13:0] late_sum;
  logic signed [13:0] spread [0:POINTS-1];
  logic [7:0]         height [0:POINTS-1];
  logic signed [13:0] spread_low, spread_high;
  logic signed [3:0]  wraps_seen;
  logic               found;
  logic signed [27:0] unwrapped, ui_length;
  logic [1:0]         stage;
  logic signed [27:0] advance_held, return_held;
  logic signed [1:0]  wraps_held;
  logic               returned_held;
  logic signed [37:0] scaled_held;
  logic [34:0]        target_step;
  logic [35:0]        distance [0:7];

  // ----------------------------------------------------------------------------
  // Sample masks and sums
  // ----------------------------------------------------------------------------

  logic         timing, aligning, level_tracking, adapting, sweep_tracking;
  logic [7:0]   valid;
  logic [7:0]   shift;
  logic [73:0]  window;
  logic [3:0]   valid_count;
  logic signed [4:0] level_step;
  logic signed [4:0] lag_step [0:LAGS-1];
  logic signed [4:0] tap_step [0:2];

  assign timing         = step == T_TIME_RUN;
  assign aligning       = step == T_ALIGN_RUN || step == T_SWEEP_ALIGN;
  assign sweep_tracking = step == T_SWEEP_LEVEL;
  assign adapting       = step == T_ADAPT_RUN && (mode != RUN_TRACK || track_enable);
  assign level_tracking = step == T_LAG_LEVEL || step == T_LAG_GROUP || adapting;

  // The error is taken on a one that follows a one, so the first
  // post-cursor, the largest term of the victim's own ISI, drops out of it.
  logic [128:0] data_window;
  logic         data_older_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) data_older_last <= 1'b0;
    else        data_older_last <= data_last[63];

  assign data_window = {data, data_last, data_older_last};

  // The phase sweep tracks the level of a one between a zero and a one, in
  // either order, so the two neighbours' cursors enter with opposite signs.
  always_comb begin
    for (int j = 0; j < 8; j++) begin
      if (timing || aligning)
        valid[j] = 1'b1;
      else if (sweep_tracking)
        valid[j] = data_window[8 * j + 1 + int'(sweep_offset)]
                   && data_window[8 * j + 2 + int'(sweep_offset)] == pattern_late
                   && data_window[8 * j + int'(sweep_offset)] == !pattern_late;
      else
        valid[j] = data_window[8 * j + 1 + int'(monitor_offset[phase])]
                   && data_window[8 * j + int'(monitor_offset[phase])];
    end
  end

  logic signed [4:0] align_step [0:OFFSETS-1];

  always_comb begin
    for (int d = 0; d < OFFSETS; d++) begin
      align_step[d] = '0;
      for (int j = 0; j < 8; j++)
        align_step[d] = align_step[d] + ((mon_last[j] == data_window[8 * j + 1 + d]) ? 5'sd1 : -5'sd1);
    end
  end

  logic [3:0]         best_offset;
  logic signed [15:0] best_alignment;

  always_comb begin
    best_offset    = '0;
    best_alignment = alignment[0];
    for (int d = 1; d < OFFSETS; d++) begin
      if (alignment[d] > best_alignment) begin
        best_alignment = alignment[d];
        best_offset    = 4'(d);
      end
    end
  end

  assign shift  = 8'(8'sd54 - base);
  assign window = 74'(history >> shift);

  function automatic logic regressor(input logic [73:0] bits, input int position,
                                     input logic use_filter, input logic signed [3:0] c0,
                                     input logic signed [3:0] c1, input logic signed [3:0] c2);
    logic signed [6:0] sum;
    if (!use_filter) return bits[position];
    sum = (bits[position]     ? 7'(c0) : -7'(c0))
        + (bits[position - 1] ? 7'(c1) : -7'(c1))
        + (bits[position - 2] ? 7'(c2) : -7'(c2));
    return (sum == 0) ? bits[position] : !sum[6];
  endfunction

  logic [7:0] regressors [0:2];

  always_comb begin
    for (int k = 0; k < 3; k++)
      for (int j = 0; j < 8; j++)
        regressors[k][j] = regressor(window, 8 * j + 10 - int'(tap_offset[k][phase]),
                                     regressor_filter, filter0, filter1, filter2)
                           ^ tap_negative[k][phase];
  end

  always_comb begin
    valid_count = '0;
    level_step  = '0;
    for (int i = 0; i < LAGS; i++) lag_step[i] = '0;
    for (int k = 0; k < 3; k++) tap_step[k] = '0;
    for (int j = 0; j < 8; j++) begin
      if (valid[j]) begin
        valid_count = valid_count + 4'd1;
        level_step  = level_step + (mon_last[j] ? 5'sd1 : -5'sd1);
        for (int i = 0; i < LAGS; i++)
          lag_step[i] = lag_step[i] + ((mon_last[j] == window[8 * j + 10 - i]) ? 5'sd1 : -5'sd1);
        for (int k = 0; k < 3; k++)
          tap_step[k] = tap_step[k] + ((mon_last[j] == regressors[k][j]) ? 5'sd1 : -5'sd1);
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------

  function automatic logic signed [15:0] magnitude(input logic signed [15:0] value);
    return value[15] ? -value : value;
  endfunction

  function automatic logic signed [7:0] clamp8(input logic signed [9:0] value);
    if (value > 10'sd127) return 8'sd127;
    if (value < -10'sd128) return -8'sd128;
    return value[7:0];
  endfunction

  function automatic logic [6:0] clamp_code(input logic signed [8:0] value);
    if (value < 0) return 7'd0;
    if (value > 9'sd127) return 7'd127;
    return value[6:0];
  endfunction

  logic [15:0]        block_length, rail_limit_scaled;
  logic signed [15:0] best_correlation;
  logic [3:0]         best_index;
  logic [5:0]         magnitude0, magnitude2;
  logic signed [7:0]  balance;
  logic [21:0]        rail_bound;

  always_comb begin
    best_index       = '0;
    best_correlation = magnitude(correlation[0]);
    for (int i = 1; i < LAGS; i++) begin
      if (magnitude(correlation[i]) > best_correlation) begin
        best_correlation = magnitude(correlation[i]);
        best_index       = 4'(i);
      end
    end
  end

  assign block_length = 16'd1 << ((mode == RUN_TRACK) ? track_block :
                                  (mode == RUN_ADAPT) ? final_block : adapt_block);
  assign magnitude0   = weight[0][5] ? 6'(-weight[0]) : 6'(weight[0]);
  assign magnitude2   = weight[2][5] ? 6'(-weight[2]) : 6'(weight[2]);
  assign balance      = 8'(magnitude2) - 8'(magnitude0);

  // A code scores twice the residual NEXT of itself and that of each
  // accepted neighbour, its own figure standing in for a missing neighbour.
  // The sum averages out the noise of the short adaptations, and a code in
  // the middle of a wide good region wins over one at its edge. Its own
  // figure counts twice, because a coarse step spans 11 to 15 ps in the
  // upper half of the delay range, and an equal weight let two good neighbours
  // carry a poorer code past a sharp best one.

  function automatic logic [17:0] score(input logic [15:0] own, input logic left_here,
                                        input logic [15:0] left, input logic right_here,
                                        input logic [15:0] right);
    return 18'(left_here ? left : own) + (18'(own) << 1) + 18'(right_here ? right : own);
  endfunction

  // a weight averaged over the last round is on its rail when its mean
  // magnitude exceeds 31 less rail_quarters quarter codes
  assign rail_bound = 22'(7'd124 - 7'(rail_quarters)) * 22'(steps_averaged);

  // position change of the phase sweep from the last point to this one
  logic signed [15:0] sweep_range, sweep_change, return_change;
  logic signed [1:0]  sweep_wraps;
  logic [8:0]         sweep_mean;
  logic [5:0]         mean_scaled, height_scaled;
  logic [11:0]        sweep_weight, point_weight;
  logic signed [27:0] sweep_advance, return_advance;

  always_comb begin
    sweep_range  = 16'(spread_high) - 16'(spread_low);
    sweep_change = (point == 0) ? 16'sd0 : 16'(spread[point]) - 16'(spread[point - 5'd1]);
    sweep_wraps  = '0;
    if (2 * sweep_change > sweep_range) begin
      sweep_change = sweep_change - sweep_range;
      sweep_wraps  = -2'sd1;
    end else if (2 * sweep_change < -sweep_range) begin
      sweep_change = sweep_change + sweep_range;
      sweep_wraps  = 2'sd1;
    end
    sweep_mean     = (point == 0) ? 9'(height[point]) : (9'(height[point]) + 9'(height[point - 5'd1])) >> 1;
    mean_scaled    = 6'(sweep_mean >> 2);
    height_scaled  = 6'(height[point] >> 2);
    sweep_weight   = 12'(mean_scaled) * 12'(mean_scaled);
    point_weight   = 12'(height_scaled) * 12'(height_scaled);
    return_change  = 16'(spread[point]) - 16'(spread[0]);
    sweep_advance  = 28'($signed(sweep_change[14:0]) * $signed({1'b0, sweep_weight}));
    return_advance = 28'($signed(return_change[14:0]) * $signed({1'b0, point_weight}));
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step           <= T_IDLE;
      resume         <= T_IDLE;
      mode           <= '0;
      wait_count     <= '0;
      phase          <= '0;
      tap_index      <= '0;
      round          <= '0;
      rounds         <= '0;
      segment        <= '0;
      group          <= '0;
      energy         <= '0;
      lag_index      <= '0;
      fine_pass      <= 1'b0;
      code           <= 7'd64;
      coarse_best    <= '0;
      fine_last      <= '0;
      base           <= '0;
      samples        <= '0;
      level_samples  <= '0;
      level_sum      <= '0;
      outside        <= '0;
      steps_averaged <= '0;
      track_count    <= '0;
      balance_start  <= '0;
      drift_sum      <= '0;
      drift_bound    <= '0;
      average_bit    <= '0;
      stride_shift   <= '0;
      stride_count   <= '0;
      point          <= '0;
      points         <= '0;
      sweep_offset   <= '0;
      pattern_late   <= 1'b0;
      warming        <= 1'b0;
      turns          <= '0;
      last_move      <= '0;
      level_steps    <= '0;
      sweeping       <= 1'b0;
      sweep_level[0] <= '0;
      sweep_level[1] <= '0;
      pattern_sum    <= '0;
      late_sum       <= '0;
      spread_low     <= '0;
      spread_high    <= '0;
      unwrapped      <= '0;
      ui_length      <= '0;
      stage          <= '0;
      advance_held   <= '0;
      return_held    <= '0;
      wraps_held     <= '0;
      returned_held  <= 1'b0;
      scaled_held    <= '0;
      wraps_seen     <= '0;
      found          <= 1'b0;
      target_step    <= '0;
      for (int i = 0; i < POINTS; i++) begin
        spread[i] <= '0;
        height[i] <= '0;
      end
      for (int p = 0; p < 8; p++) begin
        phase_codes[p] <= '0;
        distance[p]    <= '0;
      end
      for (int k = 0; k < 3; k++) begin
        remainder[k] <= '0;
        quotient[k]  <= '0;
      end
      left_code      <= '0;
      middle_code    <= '0;
      left_count     <= '0;
      middle_count   <= '0;
      left_ok        <= 1'b0;
      middle_ok      <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
      victim_zero    <= 1'b0;
      lag            <= '0;
      lag_phase      <= '0;
      lag_peak       <= '0;
      best_outside   <= 16'hFFFF;
      best_code      <= '0;
      accepted_codes <= '0;
      threshold_zero <= 1'b0;
      for (int p = 0; p < 8; p++) begin
        level[p]          <= '0;
        monitor_offset[p] <= '0;
      end
      for (int d = 0; d < OFFSETS; d++) alignment[d] <= '0;
      for (int k = 0; k < 3; k++) begin
        weight[k]     <= '0;
        gradient[k]   <= '0;
        weight_sum[k] <= '0;
        for (int p = 0; p < 8; p++) begin
          tap_offset[k][p]   <= 4'd4;
          tap_negative[k][p] <= 1'b0;
        end
      end
      for (int i = 0; i < LAGS; i++) correlation[i] <= '0;
    end else if (engine_reset) begin
      step           <= T_IDLE;
      done           <= 1'b0;
      fail           <= 1'b0;
      victim_zero    <= 1'b0;
      threshold_zero <= 1'b0;
      code           <= delay_start;
      lag            <= '0;
      lag_phase      <= '0;
      lag_peak       <= '0;
      best_outside   <= 16'hFFFF;
      best_code      <= '0;
      accepted_codes <= '0;
      for (int p = 0; p < 8; p++) level[p] <= level_start;
      for (int k = 0; k < 3; k++) weight[k] <= '0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      // sweep arithmetic of the current point, one cycle behind
      advance_held  <= sweep_advance;
      return_held   <= return_advance;
      wraps_held    <= sweep_wraps;
      returned_held <= point != 0 && spread[point] >= spread[0] && spread[point - 5'd1] < spread[0];

      // data level on ones, at the phase in use
      if (level_tracking) begin
        if (level_samples + 16'(valid_count) >= (16'd1 << level_block)) begin
          if (level_sum + 16'(level_step) > 0)
            level[phase] <= clamp8(10'(level[phase]) + 10'sd1);
          else if (level_sum + 16'(level_step) < 0)
            level[phase] <= clamp8(10'(level[phase]) - 10'sd1);
          level_samples <= '0;
          level_sum     <= '0;
        end else begin
          level_samples <= level_samples + 16'(valid_count);
          level_sum     <= level_sum + 16'(level_step);
        end
      end

      case (step)
        T_IDLE: begin
          victim_zero <= 1'b0;
          if (start) begin
            mode <= command;
            case (command)
              RUN_LAG: begin
                phase          <= '0;
                lag_peak       <= '0;
                for (int k = 0; k < 3; k++) weight[k] <= '0;
                point          <= '0;
                points         <= '0;
                sweeping       <= 1'b1;
                sweep_level[0] <= level_start;
                sweep_level[1] <= level_start;
                threshold_zero <= 1'b1;
                wait_count     <= code_settle;
                resume         <= T_SWEEP_ALIGN;
                step           <= T_SETTLE;
              end
              RUN_DELAY: begin
                left_ok        <= 1'b0;
                middle_ok      <= 1'b0;
                code           <= delay_first;
                fine_pass      <= 1'b0;
                best_outside   <= 16'hFFFF;
                best_score     <= '1;
                best_code      <= delay_first;
                accepted_codes <= '0;
                phase          <= '0;
                tap_index      <= '0;
                step           <= T_TIME_SET;
              end
              RUN_ADAPT: begin
                code      <= best_code;
                phase     <= '0;
                tap_index <= '0;
                step      <= T_TIME_SET;
              end
              RUN_TRACK: begin
                rounds        <= 8'd1;
                round         <= '0;
                stride_shift  <= '0;
                phase         <= '0;
                track_count   <= '0;
                balance_start <= balance;
                drift_sum     <= '0;
                drift_bound   <= '0;
                step          <= T_ADAPT_SET;
              end
              default: ;
            endcase
          end
        end

        T_SETTLE: begin
          if (wait_count == 0) begin
            step          <= resume;
            samples       <= '0;
            level_samples <= '0;
            level_sum     <= '0;
            for (int i = 0; i < LAGS; i++) correlation[i] <= '0;
            for (int d = 0; d < OFFSETS; d++) alignment[d] <= '0;
            for (int k = 0; k < 3; k++) gradient[k] <= '0;
          end else begin
            wait_count <= wait_count - 8'd1;
          end
        end

        // ------------------------------------------------------------------
        // Monitor alignment: threshold at zero, the sample follows its bit
        // ------------------------------------------------------------------

        T_ALIGN_RUN: begin
          if (samples >= (16'd1 << timing_samples)) begin
            step <= T_ALIGN_PICK;
          end else begin
            samples <= samples + 16'(valid_count);
            for (int d = 0; d < OFFSETS; d++) alignment[d] <= alignment[d] + 16'(align_step[d]);
          end
        end

        T_ALIGN_PICK: begin
          monitor_offset[phase] <= best_offset;
          threshold_zero        <= 1'b0;
          wait_count            <= code_settle;
          resume                <= T_LAG_LEVEL;
          step                  <= T_SETTLE;
        end

        // ------------------------------------------------------------------
        // Monitor phase sweep
        // ------------------------------------------------------------------
        // At each sweep code the level of a one is tracked with a zero before
        // it and a one after it, and the other way round. The difference is
        // twice the later neighbour's cursor less the earlier one's. It rises
        // steadily across the UI and drops by its whole range where the
        // sample passes to the next data bit, so it measures the instant.

        T_SWEEP_ALIGN: begin
          if (samples >= (16'd1 << timing_samples)) begin
            sweep_offset   <= best_offset;
            threshold_zero <= 1'b0;
            pattern_late   <= 1'b1;
            warming        <= 1'b1;
            turns          <= '0;
            last_move      <= '0;
            level_steps    <= '0;
            pattern_sum    <= '0;
            wait_count     <= code_settle;
            resume         <= T_SWEEP_LEVEL;
            step           <= T_SETTLE;
          end else begin
            samples <= samples + 16'(valid_count);
            for (int d = 0; d < OFFSETS; d++) alignment[d] <= alignment[d] + 16'(align_step[d]);
          end
        end

        T_SWEEP_LEVEL: begin
          if (level_samples + 16'(valid_count) >= 16'(SWEEP_BLOCK)) begin
            logic signed [1:0]  move;
            logic signed [7:0]  moved;
            logic signed [13:0] total;
            move = (level_sum + 16'(level_step) > 0) ? 2'sd1
                 : (level_sum + 16'(level_step) < 0) ? -2'sd1 : 2'sd0;
            moved = clamp8(10'(sweep_level[pattern_late]) + 10'(move));
            sweep_level[pattern_late] <= moved;
            level_samples <= '0;
            level_sum     <= '0;
            level_steps   <= level_steps + 8'd1;
            if (move != 0) last_move <= move;
            total = pattern_sum + 14'(moved);
            if (warming) begin
              // NEXT spreads the level, so a single reversal is no sign of arrival
              if (last_move != 0 && move != 0 && move != last_move) turns <= turns + 3'd1;
              if (turns == 3'(SWEEP_TURNS) || level_steps == 8'(SWEEP_WARM)) begin
                warming     <= 1'b0;
                level_steps <= '0;
              end
            end else if (level_steps + 8'd1 < 8'(SWEEP_AVERAGE)) begin
              pattern_sum <= total;
            end else if (pattern_late) begin
              late_sum     <= total;
              pattern_late <= 1'b0;
              warming      <= 1'b1;
              turns        <= '0;
              last_move    <= '0;
              level_steps  <= '0;
              pattern_sum  <= '0;
              wait_count   <= code_settle;
              resume       <= T_SWEEP_LEVEL;
              step         <= T_SETTLE;
            end else begin
              logic signed [13:0] difference;
              logic [8:0]         next_code;
              logic signed [14:0] both;
              difference    = late_sum - total;
              both          = (15'(late_sum) + 15'(total)) >>> 4;
              spread[point] <= difference;
              height[point] <= (both < 0) ? 8'd0 : (both > 15'sd255) ? 8'd255 : 8'(both);
              if (point == 0 || difference < spread_low)  spread_low  <= difference;
              if (point == 0 || difference > spread_high) spread_high <= difference;
              next_code = 9'(sweep_first) + (9'(point + 5'd1) << sweep_shift);
              if (point != 5'(POINTS - 1) && next_code <= 9'd127) begin
                point          <= point + 5'd1;
                threshold_zero <= 1'b1;
                wait_count     <= code_settle;
                resume         <= T_SWEEP_ALIGN;
                step           <= T_SETTLE;
              end else begin
                points <= 6'(point) + 6'd1;
                step   <= T_SWEEP_RANGE;
              end
            end
          end else begin
            level_samples <= level_samples + 16'(valid_count);
            level_sum     <= level_sum + 16'(level_step);
          end
        end

        // The difference changes fastest near the ends of the UI, where the
        // main cursor is low, so each change is weighted by the square of the
        // main cursor. One UI is the weighted distance from the first code to
        // the code where its difference returns after the jump.
        T_SWEEP_RANGE: begin
          unwrapped  <= '0;
          point      <= '0;
          stage      <= '0;
          wraps_seen <= '0;
          found      <= 1'b0;
          step       <= T_SWEEP_UNIT;
        end

        // two cycles a point, the first for the held arithmetic
        T_SWEEP_UNIT: begin
          logic signed [27:0] position;
          logic signed [3:0]  wraps;
          logic               hit;
          if (stage == 0) begin
            stage <= 2'd1;
          end else begin
            // the alignment may flip back and forth near the jump
            position   = unwrapped + advance_held;
            wraps      = wraps_seen + 4'(wraps_held);
            hit        = !found && wraps > 0 && wraps_held == 0 && returned_held;
            unwrapped  <= position;
            wraps_seen <= wraps;
            stage      <= '0;
            if (hit) begin
              found     <= 1'b1;
              ui_length <= position - return_held;
            end
            if (6'(point) + 6'd1 >= points) begin
              // a sweep shorter than one UI takes its whole length
              if (!found && !hit) ui_length <= position;
              target_step <= '0;
              level_steps <= '0;
              step        <= T_SWEEP_TARGETS;
            end else begin
              point <= point + 5'd1;
            end
          end
        end

        // the spacing of the phases in UI lengths, by repeated addition
        T_SWEEP_TARGETS: begin
          if (level_steps < 8'(phase_spacing)) begin
            if (!ui_length[27]) target_step <= target_step + 35'(ui_length);
            level_steps <= level_steps + 8'd1;
          end else begin
            unwrapped <= '0;
            point     <= '0;
            stage     <= '0;
            for (int p = 0; p < 8; p++) begin
              distance[p]    <= '1;
              phase_codes[p] <= sweep_first;
            end
            step <= T_SWEEP_PICK;
          end
        end

        // each phase takes the sweep code nearest its instant, three cycles a point
        T_SWEEP_PICK: begin
          logic signed [27:0] position;
          logic signed [37:0] gap;
          case (stage)
            2'd0: stage <= 2'd1;
            2'd1: begin
              position    = unwrapped + advance_held;
              unwrapped   <= position;
              scaled_held <= 38'(position) * 38'sd100;
              stage       <= 2'd2;
            end
            default: begin
              for (int p = 0; p < 8; p++) begin
                gap = scaled_held - $signed({3'd0, 35'(38'(p) * 38'(target_step))});
                if (gap < 0) gap = -gap;
                if (3'(p) < phase_count && 36'(gap) < distance[p]) begin
                  distance[p]    <= 36'(gap);
                  phase_codes[p] <= 7'(9'(sweep_first) + (9'(point) << sweep_shift));
                end
              end
              stage <= '0;
              if (6'(point) + 6'd1 >= points) step <= T_SWEEP_END;
              else point <= point + 5'd1;
            end
          endcase
        end

        T_SWEEP_END: begin
          sweeping       <= 1'b0;
          phase          <= '0;
          threshold_zero <= 1'b1;
          wait_count     <= code_settle;
          resume         <= T_ALIGN_RUN;
          step           <= T_SETTLE;
        end

        // ------------------------------------------------------------------
        // Lag search
        // ------------------------------------------------------------------

        T_LAG_LEVEL: begin
          if (samples >= (16'd1 << lag_samples)) begin
            step    <= T_LAG_GROUP;
            group   <= '0;
            base    <= -8'sd40;
            samples <= '0;
            for (int i = 0; i < LAGS; i++) correlation[i] <= '0;
          end else begin
            samples <= samples + 16'(valid_count);
          end
        end

        T_LAG_GROUP: begin
          if (samples >= (16'd1 << lag_samples)) begin
            step <= T_LAG_NEXT;
          end else begin
            samples <= samples + 16'(valid_count);
            for (int i = 0; i < LAGS; i++) correlation[i] <= correlation[i] + 16'(lag_step[i]);
          end
        end

        T_LAG_NEXT: begin
          if (best_correlation > lag_peak) begin
            lag_peak  <= best_correlation;
            lag       <= base + 8'(best_index);
            lag_phase <= phase;
          end
          samples <= '0;
          for (int i = 0; i < LAGS; i++) correlation[i] <= '0;
          if (group != 4'd8) begin
            group <= group + 4'd1;
            base  <= base + 8'sd9;
            step  <= T_LAG_GROUP;
          end else if (phase + 3'd1 < phase_count) begin
            // the NEXT pulse may fall between the samples of one phase
            phase          <= phase + 3'd1;
            threshold_zero <= 1'b1;
            wait_count     <= code_settle;
            resume         <= T_ALIGN_RUN;
            step           <= T_SETTLE;
          end else begin
            step <= T_FINISH;
          end
        end

        // ------------------------------------------------------------------
        // Tap timing: victim at zero gain, one tap on, monitor at zero
        // ------------------------------------------------------------------

        T_TIME_SET: begin
          victim_zero <= 1'b1;
          base        <= lag - 8'sd4;
          for (int k = 0; k < 3; k++)
            weight[k] <= (2'(k) == tap_index) ? 6'(timing_weight) : 6'sd0;
          wait_count  <= code_settle;
          resume      <= T_TIME_RUN;
          step        <= T_SETTLE;
        end

        T_TIME_RUN: begin
          if (samples >= (16'd1 << timing_samples)) begin
            step <= T_TIME_NEXT;
          end else begin
            samples <= samples + 16'(valid_count);
            for (int i = 0; i < LAGS; i++) correlation[i] <= correlation[i] + 16'(lag_step[i]);
          end
        end

        T_TIME_NEXT: begin
          tap_offset[tap_index][phase]   <= best_index;
          tap_negative[tap_index][phase] <= correlation[best_index][15];
          if (tap_index != 2'd2) begin
            tap_index <= tap_index + 2'd1;
            step      <= T_TIME_SET;
          end else if (phase + 3'd1 < phase_count) begin
            tap_index <= '0;
            phase     <= phase + 3'd1;
            step      <= T_TIME_SET;
          end else begin
            victim_zero <= 1'b0;
            for (int k = 0; k < 3; k++) begin
              weight[k]     <= '0;
              weight_sum[k] <= '0;
            end
            steps_averaged <= '0;
            rounds         <= (mode == RUN_DELAY) ? search_rounds : adapt_rounds;
            round          <= '0;
            stride_shift   <= stride_first;
            stride_count   <= '0;
            phase          <= '0;
            step           <= T_ADAPT_SET;
          end
        end

        // ------------------------------------------------------------------
        // Sign-sign adaptation, one segment at each phase in turn
        // ------------------------------------------------------------------

        T_ADAPT_SET: begin
          segment    <= '0;
          wait_count <= code_settle;
          resume     <= T_ADAPT_RUN;
          step       <= T_SETTLE;
        end

        T_ADAPT_RUN: begin
          if (segment >= segment_steps) begin
            step <= T_ADAPT_NEXT;
          end else if (adapting) begin
            if (samples + 16'(valid_count) >= block_length) begin
              for (int k = 0; k < 3; k++) begin
                logic signed [15:0] total;
                logic signed [6:0]  stepped;
                logic signed [5:0]  moved;
                total   = gradient[k] + 16'(tap_step[k]);
                stepped = 7'(weight[k]);
                if (total > 0) stepped = stepped - (7'sd1 <<< stride_shift);
                if (total < 0) stepped = stepped + (7'sd1 <<< stride_shift);
                moved = (stepped < -7'sd31) ? -6'sd31 : (stepped > 7'sd31) ? 6'sd31 : 6'(stepped);
                weight[k]   <= moved;
                gradient[k] <= '0;
                if (round + 8'd1 == rounds && mode != RUN_TRACK)
                  weight_sum[k] <= weight_sum[k] + 20'(moved);
              end
              if (round + 8'd1 == rounds && mode != RUN_TRACK) steps_averaged <= steps_averaged + 16'd1;
              // drift of the outer weights summed over every mission step
              if (mode == RUN_TRACK) begin
                drift_sum   <= drift_sum + 24'(balance - balance_start);
                drift_bound <= drift_bound + 24'(track_threshold);
              end
              samples <= '0;
              segment <= segment + 8'd1;
            end else begin
              samples <= samples + 16'(valid_count);
              for (int k = 0; k < 3; k++) gradient[k] <= gradient[k] + 16'(tap_step[k]);
            end
          end
        end

        T_ADAPT_NEXT: begin
          if (phase + 3'd1 < phase_count) begin
            phase <= phase + 3'd1;
            step  <= T_ADAPT_SET;
          end else begin
            phase <= '0;
            if (mode == RUN_TRACK) begin
              step <= T_TRACK_ROUND;
            end else if (round + 8'd1 < rounds) begin
              // the weight step halves after its rounds, down to one code
              round <= round + 8'd1;
              step  <= T_ADAPT_SET;
              if (stride_count + 4'd1 >= stride_rounds) begin
                stride_count <= '0;
                if (stride_shift != 0) stride_shift <= stride_shift - 2'd1;
              end else begin
                stride_count <= stride_count + 4'd1;
              end
            end else begin
              // weights averaged over the last round, rounded to codes
              average_bit <= 3'd4;
              for (int k = 0; k < 3; k++) begin
                remainder[k] <= (weight_sum[k][19] ? 22'(-weight_sum[k]) : 22'(weight_sum[k]))
                                + 22'(steps_averaged >> 1);
                quotient[k]  <= '0;
              end
              step <= T_AVERAGE;
            end
          end
        end

        T_AVERAGE: begin
          for (int k = 0; k < 3; k++) begin
            logic [21:0] part;
            part = 22'(steps_averaged) << average_bit;
            if (remainder[k] >= part) begin
              remainder[k]              <= remainder[k] - part;
              quotient[k][average_bit]  <= 1'b1;
            end
          end
          if (average_bit == 0) step <= T_AVERAGE_END;
          else average_bit <= average_bit - 3'd1;
        end

        T_AVERAGE_END: begin
          if (steps_averaged != 0)
            for (int k = 0; k < 3; k++)
              weight[k] <= weight_sum[k][19] ? -6'(quotient[k]) : 6'(quotient[k]);
          if (mode == RUN_DELAY) begin
            energy <= '0;
            step   <= T_COUNT_SET;
          end else begin
            step <= T_FINISH;
          end
        end

        // ------------------------------------------------------------------
        // Residual NEXT: error sign against the aggressor bits at each lag
        // ------------------------------------------------------------------
        // The squared correlations sum the residual cursors' energy, and the
        // victim's own ISI, which no tap weight can change, only adds noise.

        T_COUNT_SET: begin
          wait_count <= code_settle;
          resume     <= T_COUNT_RUN;
          step       <= T_SETTLE;
        end

        T_COUNT_RUN: begin
          if (samples >= (16'd1 << count_samples)) begin
            lag_index <= '0;
            step      <= T_COUNT_SUM;
          end else begin
            samples <= samples + 16'(valid_count);
            for (int i = 0; i < LAGS; i++) correlation[i] <= correlation[i] + 16'(lag_step[i]);
          end
        end

        T_COUNT_SUM: begin
          logic signed [31:0] square;
          square = 32'(correlation[lag_index]) * 32'(correlation[lag_index]);
          energy <= energy + 36'(unsigned'(square));
          if (lag_index == 4'(LAGS - 1)) step <= T_COUNT_NEXT;
          else lag_index <= lag_index + 4'd1;
        end

        T_COUNT_NEXT: begin
          if (phase + 3'd1 < phase_count) begin
            phase <= phase + 3'd1;
            step  <= T_COUNT_SET;
          end else begin
            // in units of the noise floor of one lag at one phase
            outside <= ((energy >> count_samples) > 36'hFFFF) ? 16'hFFFF : 16'(energy >> count_samples);
            phase   <= '0;
            step    <= T_CODE_END;
          end
        end

        // ------------------------------------------------------------------
        // Candidate delay codes, coarse then fine
        // ------------------------------------------------------------------

        T_CODE_END: begin
          logic       reject;
          logic [17:0] middle_score;
          reject = 1'b0;
          for (int k = 0; k < 3; k++) begin
            logic [21:0] mean4;
            mean4 = weight_sum[k][19] ? 22'(-weight_sum[k]) << 2 : 22'(weight_sum[k]) << 2;
            if (mean4 > rail_bound) reject = 1'b1;
          end
          if (!reject) accepted_codes <= accepted_codes + 7'd1;
          middle_score = score(middle_count, left_ok, left_count, !reject, outside);
          if (middle_ok && middle_score < best_score) begin
            best_score   <= middle_score;
            best_outside <= middle_count;
            best_code    <= middle_code;
          end
          left_code    <= middle_code;
          left_count   <= middle_count;
          left_ok      <= middle_ok;
          middle_code  <= code;
          middle_count <= outside;
          middle_ok    <= !reject;
          step         <= T_CODE_NEXT;
        end

        T_CODE_NEXT: begin
          logic [8:0]  candidate, last;
          logic        more;
          logic [17:0] middle_score;
          phase     <= '0;
          tap_index <= '0;
          more      = 1'b0;
          candidate = '0;
          last      = 9'(fine_last);
          if (!fine_pass) begin
            if (delay_step != 0 && 9'(code) + 9'(delay_step) <= 9'(delay_last)) begin
              more      = 1'b1;
              candidate = 9'(code) + 9'(delay_step);
            end
          end else begin
            candidate = 9'(code) + 9'(delay_fine_step);
            if (candidate == 9'(coarse_best)) candidate = candidate + 9'(delay_fine_step);
            more = candidate <= 9'(fine_last);
          end

          if (more) begin
            code <= candidate[6:0];
            step <= T_TIME_SET;
          end else begin
            // close the pass: score its last code, then start the fine pass
            middle_score = score(middle_count, left_ok, left_count, 1'b0, 16'd0);
            left_ok   <= 1'b0;
            middle_ok <= 1'b0;
            step      <= T_FINISH;
            if (middle_ok && middle_score < best_score) begin
              best_score   <= middle_score;
              best_outside <= middle_count;
              best_code    <= middle_code;
            end
            if (!fine_pass && delay_fine_step != 0) begin
              logic [6:0] centre;
              centre = (middle_ok && middle_score < best_score) ? middle_code : best_code;
              if (accepted_codes != 0) begin
                // the coarse winner is not measured again
                last      = 9'(clamp_code(9'(centre) + 9'(delay_step >> 1)));
                candidate = 9'(clamp_code(9'(centre) - 9'(delay_step >> 1)));
                if (candidate == 9'(centre)) candidate = candidate + 9'(delay_fine_step);
                fine_pass   <= 1'b1;
                coarse_best <= centre;
                fine_last   <= last[6:0];
                if (candidate <= last) begin
                  code <= candidate[6:0];
                  step <= T_TIME_SET;
                end
              end
            end
          end
        end

        // ------------------------------------------------------------------
        // Mission: slow adaptation and delay tracking
        // ------------------------------------------------------------------

        T_TRACK_ROUND: begin
          step <= T_ADAPT_SET;
          if (track_enable) begin
            if (track_count + 16'd1 >= track_rounds) begin
              // the mean drift, not one dithering snapshot, moves the code
              track_count <= '0;
              drift_sum   <= '0;
              drift_bound <= '0;
              if (drift_bound != 0 && drift_sum >= $signed(drift_bound) && code != 7'd127)
                code <= code + 7'd1;
              else if (drift_bound != 0 && -drift_sum >= $signed(drift_bound) && code != 7'd0)
                code <= code - 7'd1;
            end else begin
              track_count <= track_count + 16'd1;
            end
          end
        end

        // ------------------------------------------------------------------
        // Result
        // ------------------------------------------------------------------

        T_FINISH: begin
          step        <= T_IDLE;
          victim_zero <= 1'b0;
          case (mode)
            RUN_LAG:   if (lag_peak < lag_minimum) fail <= 1'b1; else done <= 1'b1;
            RUN_DELAY: begin
              if (accepted_codes == 0) begin
                fail <= 1'b1;
              end else begin
                done <= 1'b1;
                code <= best_code;
              end
            end
            default:   done <= 1'b1;
          endcase
        end

        default: step <= T_IDLE;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Codes
  // ----------------------------------------------------------------------------

  logic signed [7:0] level_now;

  assign level_now = level[phase];
  assign active    = step != T_IDLE;

  assign delay_code = code;
  assign tap0       = weight[0];
  assign tap1       = weight[1];
  assign tap2       = weight[2];
  assign mon_delay  = sweeping ? 7'(9'(sweep_first) + (9'(point) << sweep_shift)) : phase_codes[phase];

  always_comb begin
    if (victim_zero || threshold_zero)
      mon_threshold = '0;
    else if (sweeping)
      mon_threshold = sweep_level[pattern_late];
    else
      mon_threshold = level_now;
  end

endmodule
