// ==============================================================================
// vx_delay_search.sv  delay search, tap adaptation and tracking
// ==============================================================================
// The delay search and the adaptation share one objective: the correlation of
// the error sign with the aggressor bits at the nine lags around the found
// lag, at every monitor phase. Each weight moves on that correlation
// projected on its own tap's cursor vector, measured at each code, so taps
// that carry the same bit at one phase are told apart at the others.

module vx_delay_search
  import vx_canceller_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               start,
  input  logic [2:0]         command,
  input  logic               track_enable,
  input  train_state_t       state,

  input  logic [6:0]         delay_start,
  input  logic signed [5:0]  tap0_start,
  input  logic signed [5:0]  tap1_start,
  input  logic signed [5:0]  tap2_start,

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
  input  logic [3:0]         averaged_rounds,
  input  logic [3:0]         rail_quarters,
  input  logic [1:0]         stride_first,
  input  logic [3:0]         step_down,
  input  logic [3:0]         stride_rounds,
  input  logic [4:0]         count_samples,
  input  logic [3:0]         fine_score_extra,
  input  logic [4:0]         timing_weight,
  input  logic [4:0]         cursor_samples,
  input  logic [3:0]         cursor_shift,
  input  logic [3:0]         final_extra,
  input  logic [3:0]         track_block,
  input  logic [3:0]         track_threshold,
  input  logic [15:0]        track_rounds,

  input  logic [15:0]        samples,
  input  correlations_t      correlation,

  output sample_control_t    control,
  output logic               done,
  output logic               fail,
  output logic               writing,
  output logic               victim_zero,
  output logic               threshold_dither,
  output logic [6:0]         delay_code,
  output logic signed [5:0]  tap0,
  output logic signed [5:0]  tap1,
  output logic signed [5:0]  tap2,
  output logic [15:0]        best_score,
  output logic [6:0]         best_code,
  output logic [6:0]         accepted_codes
);

  localparam logic [4:0] D_IDLE = 5'd0, D_SETTLE = 5'd1, D_TIME_SET = 5'd2, D_TIME_RUN = 5'd3;
  localparam logic [4:0] D_TIME_STORE = 5'd4, D_ADAPT_START = 5'd5, D_VISIT_SET = 5'd6, D_VISIT_RUN = 5'd7;
  localparam logic [4:0] D_PROJECT = 5'd8, D_GRADIENT = 5'd9, D_STEP = 5'd10, D_AVERAGE = 5'd11;
  localparam logic [4:0] D_AVERAGE_END = 5'd12, D_SCORE_SET = 5'd13, D_SCORE_RUN = 5'd14, D_SCORE_SUM = 5'd15;
  localparam logic [4:0] D_CODE_END = 5'd16, D_CODE_NEXT = 5'd17, D_FINE_START = 5'd18, D_TRACK_START = 5'd19;
  localparam logic [4:0] D_TRACK_ROUND = 5'd20, D_HOLD = 5'd21, D_FINISH = 5'd22, D_NEXT = 5'd23;
  localparam logic [4:0] D_GRAM = 5'd24, D_SOLVE = 5'd25, D_GRADIENT_SUM = 5'd26, D_SUM = 5'd27;
  localparam logic [4:0] D_SCORE_ADD = 5'd28;

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------

  logic [4:0]         step, resume;
  logic [2:0]         mode;
  logic [7:0]         wait_count;
  logic [2:0]         phase;
  logic [1:0]         tap_index;
  logic [7:0]         round, rounds, average_from;
  logic [1:0]         stride_shift;
  logic [3:0]         stride_count;
  logic               fine_pass;
  logic [6:0]         code, coarse_code, fine_last;
  logic signed [5:0]  weight [0:TAPS-1];
  logic signed [11:0] weight_fine [0:TAPS-1];   // six fraction bits
  logic signed [5:0]  hold [0:TAPS-1];
  logic signed [5:0]  best_weight [0:TAPS-1];
  logic signed [5:0]  coarse_weight [0:TAPS-1];
  logic [15:0]        coarse_score;
  logic [6:0]         fine_accepted;

  // cursor vectors: tap, phase, lag
  logic signed [5:0]  cursor [0:TAPS-1][0:PHASES-1][0:LAGS-1];
  logic signed [23:0] projection [0:PHASES-1][0:TAPS-1];
  logic signed [26:0] gradient [0:TAPS-1];
  logic signed [24:0] change [0:TAPS-1];
  logic signed [23:0] previous [0:TAPS-1];

  logic signed [19:0] weight_sum [0:TAPS-1];
  logic [15:0]        steps_averaged;
  logic [22:0]        rail_bound;
  logic [2:0]         average_bit;
  logic [21:0]        divisor;
  logic [21:0]        remainder [0:TAPS-1];
  logic [4:0]         quotient [0:TAPS-1];
  logic [23:0]        energy;
  logic [21:0]        phase_energy;

  logic signed [7:0]  balance_start;
  logic signed [23:0] drift_sum;
  logic [23:0]        drift_bound;
  logic [15:0]        track_count;
  logic               track_due;

  logic [15:0]        block_length;
  logic [5:0]         magnitude0, magnitude2;
  logic signed [7:0]  balance;

  // the fine pass decides between neighbouring codes, so its scores take
  // more samples; each is scaled back to the same units
  logic [4:0] score_log2;

  assign score_log2 = fine_pass ? count_samples + 5'(fine_score_extra) : count_samples;

  // the final code's cursors take more samples, scaled to the same codes
  logic [4:0] timing_log2;
  logic [4:0] timing_shift;

  assign timing_log2  = (mode == RUN_ADAPT) ? cursor_samples + 5'(final_extra) : cursor_samples;
  assign timing_shift = (mode == RUN_ADAPT) ? 5'(cursor_shift) + 5'(final_extra) : 5'(cursor_shift);

  assign block_length = 16'd1 << ((mode == RUN_TRACK) ? track_block :
                                  (mode == RUN_ADAPT) ? final_block : adapt_block);
  assign magnitude0   = weight[0][5] ? 6'(-weight[0]) : 6'(weight[0]);
  assign magnitude2   = weight[2][5] ? 6'(-weight[2]) : 6'(weight[2]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      balance   <= '0;
      track_due <= 1'b0;
    end else begin
      balance   <= 8'(magnitude2) - 8'(magnitude0);
      track_due <= track_count + 16'd1 >= track_rounds;
    end
  end

  // ----------------------------------------------------------------------------
  // Products over the lags
  // ----------------------------------------------------------------------------
  // Three multipliers take one lag a cycle from a snapshot of the
  // correlations: against each tap's cursor for a projection, or against the
  // correlation itself for the residual energy.

  logic signed [15:0] snapshot [0:LAGS-1];
  logic               mac_start, mac_square, mac_running, mac_done;
  logic [3:0]         mac_feed;
  localparam int MAC_DELAY = 1 + multiply_latency(15);

  logic [MAC_DELAY-1:0]      mac_valid;
  logic [MAC_DELAY-1:0][2:0] mac_sign;
  logic [14:0]        mac_a, operand_a;
  logic [TAPS-1:0][14:0] mac_b, operand_b;
  logic [TAPS-1:0][29:0] mac_product;
  logic signed [35:0] mac_sum [0:TAPS-1];
  logic [2:0]         feed_sign;

  function automatic logic [14:0] magnitude15(input logic signed [15:0] value);
    return value[15] ? 15'(-value) : 15'(value);
  endfunction

  always_comb begin
    logic signed [15:0] value;
    value = snapshot[mac_feed < 4'(LAGS) ? mac_feed : 4'd0];
    mac_a = magnitude15(value);
    for (int k = 0; k < TAPS; k++) begin
      logic signed [5:0] factor;
      factor       = cursor[k][phase][mac_feed < 4'(LAGS) ? mac_feed : 4'd0];
      mac_b[k]     = mac_square ? magnitude15(value) : 15'(factor[5] ? 6'(-factor) : 6'(factor));
      feed_sign[k] = mac_square ? 1'b0 : value[15] ^ factor[5];
    end
  end

  // operands are registered ahead of the multipliers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      operand_a <= '0;
      operand_b <= '0;
    end else begin
      operand_a <= mac_a;
      operand_b <= mac_b;
    end
  end

  for (genvar k = 0; k < TAPS; k++) begin : products
    vx_multiply #(.A(15), .B(15)) multiplier (
      .clk (clk), .rst_n (rst_n), .a (operand_a), .b (operand_b[k]), .product (mac_product[k]));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mac_running <= 1'b0;
      mac_done    <= 1'b0;
      mac_feed    <= '0;
      mac_valid   <= '0;
      mac_sign    <= '0;
      for (int k = 0; k < TAPS; k++) mac_sum[k] <= '0;
    end else begin
      mac_done  <= 1'b0;
      mac_valid <= {mac_valid[MAC_DELAY-2:0], mac_running && mac_feed < 4'(LAGS)};
      mac_sign  <= {mac_sign[MAC_DELAY-2:0], feed_sign};
      if (mac_start) begin
        mac_running <= 1'b1;
        mac_feed    <= '0;
        for (int k = 0; k < TAPS; k++) mac_sum[k] <= '0;
      end else if (mac_running) begin
        if (mac_feed < 4'(LAGS)) mac_feed <= mac_feed + 4'd1;
        else if (mac_valid == '0) begin
          mac_running <= 1'b0;
          mac_done    <= 1'b1;
        end
      end
      if (mac_valid[MAC_DELAY-1])
        for (int k = 0; k < TAPS; k++)
          mac_sum[k] <= mac_sign[MAC_DELAY-1][k] ? mac_sum[k] - 36'(mac_product[k]) : mac_sum[k] + 36'(mac_product[k]);
    end
  end

  // ----------------------------------------------------------------------------
  // Solved steps
  // ----------------------------------------------------------------------------

  logic                  gram_start, gram_done, solvable, solve_start, solve_done, reduced;
  logic [TAPS-1:0]       held;
  logic [2:0]            read_phase;
  logic [3:0]            read_lag;
  logic [TAPS-1:0][5:0]  read_cursor;
  logic [TAPS-1:0][26:0] gradient_port;
  logic [TAPS-1:0][11:0] delta;
  logic [3:0]            block_log2;

  always_comb begin
    for (int k = 0; k < TAPS; k++) begin
      read_cursor[k]   = cursor[k][read_phase][read_lag < 4'(LAGS) ? read_lag : 4'd0];
      gradient_port[k] = gradient[k];
    end
  end

  assign block_log2 = (mode == RUN_TRACK) ? track_block : (mode == RUN_ADAPT) ? final_block : adapt_block;

  vx_tap_solver solver (
    .clk (clk), .rst_n (rst_n), .clear (clear),
    .gram_start (gram_start), .phase_count (phase_count), .read_phase (read_phase), .read_lag (read_lag),
    .read_cursor (read_cursor), .gram_done (gram_done), .solvable (solvable),
    .step_start (solve_start), .held (held), .gradient (gradient_port), .block_log2 (block_log2), .step_down (step_down),
    .step_done (solve_done), .delta (delta)
  );

  function automatic logic signed [5:0] code_of(input logic signed [11:0] fine);
    logic signed [12:0] rounded;
    rounded = (13'(fine) + 13'sd32) >>> 6;
    if (rounded > 13'sd31) return 6'sd31;
    if (rounded < -13'sd31) return -6'sd31;
    return rounded[5:0];
  endfunction

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  function automatic logic signed [5:0] saturate6(input logic signed [15:0] value);
    if (value > 16'sd31) return 6'sd31;
    if (value < -16'sd31) return -6'sd31;
    return value[5:0];
  endfunction

  function automatic logic [6:0] clamp_code(input logic signed [8:0] value);
    if (value < 0) return 7'd0;
    if (value > 9'sd127) return 7'd127;
    return value[6:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step             <= D_IDLE;
      resume           <= D_IDLE;
      mode             <= RUN_NONE;
      wait_count       <= '0;
      phase            <= '0;
      tap_index        <= '0;
      round            <= '0;
      rounds           <= '0;
      average_from     <= '0;
      stride_shift     <= '0;
      stride_count     <= '0;
      fine_pass        <= 1'b0;
      code             <= 7'd64;
      coarse_code      <= '0;
      fine_last        <= '0;
      coarse_score     <= '1;
      fine_accepted    <= '0;
      steps_averaged   <= '0;
      rail_bound       <= '0;
      average_bit      <= '0;
      divisor          <= '0;
      energy           <= '0;
      phase_energy     <= '0;
      balance_start    <= '0;
      drift_sum        <= '0;
      drift_bound      <= '0;
      track_count      <= '0;
      control          <= '0;
      done             <= 1'b0;
      fail             <= 1'b0;
      victim_zero      <= 1'b0;
      threshold_dither <= 1'b0;
      mac_start        <= 1'b0;
      mac_square       <= 1'b0;
      gram_start       <= 1'b0;
      solve_start      <= 1'b0;
      held             <= '0;
      reduced          <= 1'b0;
      best_score       <= '1;
      best_code        <= '0;
      accepted_codes   <= '0;
      for (int i = 0; i < LAGS; i++) snapshot[i] <= '0;
      for (int k = 0; k < TAPS; k++) begin
        weight[k]        <= '0;
        weight_fine[k]   <= '0;
        hold[k]          <= '0;
        best_weight[k]   <= '0;
        coarse_weight[k] <= '0;
        gradient[k]      <= '0;
        change[k]        <= '0;
        previous[k]      <= '0;
        weight_sum[k]    <= '0;
        remainder[k]     <= '0;
        quotient[k]      <= '0;
        for (int p = 0; p < PHASES; p++) begin
          projection[p][k] <= '0;
          for (int i = 0; i < LAGS; i++) cursor[k][p][i] <= '0;
        end
      end
    end else if (clear) begin
      step             <= D_IDLE;
      mode             <= RUN_NONE;
      code             <= delay_start;
      control          <= '0;
      done             <= 1'b0;
      fail             <= 1'b0;
      victim_zero      <= 1'b0;
      threshold_dither <= 1'b0;
      mac_start        <= 1'b0;
      gram_start       <= 1'b0;
      solve_start      <= 1'b0;
      for (int k = 0; k < TAPS; k++) begin
        weight[k]      <= '0;
        weight_fine[k] <= '0;
        hold[k]        <= '0;
      end
    end else begin
      done          <= 1'b0;
      fail          <= 1'b0;
      mac_start     <= 1'b0;
      gram_start    <= 1'b0;
      solve_start   <= 1'b0;
      control.clear <= 1'b0;

      case (step)
        D_IDLE: begin
          if (start) begin
            mode      <= command;
            phase     <= '0;
            tap_index <= '0;
            control   <= '0;
            case (command)
              RUN_DELAY: begin
                code           <= delay_first;
                fine_pass      <= 1'b0;
                best_score     <= '1;
                best_code      <= delay_first;
                accepted_codes <= '0;
                for (int k = 0; k < TAPS; k++) hold[k] <= '0;
                step <= D_TIME_SET;
              end
              RUN_ADAPT: begin
                code <= best_code;
                for (int k = 0; k < TAPS; k++) hold[k] <= best_weight[k];
                step <= D_TIME_SET;
              end
              RUN_TRACK: step <= D_TRACK_START;
              default:   step <= D_IDLE;
            endcase
          end
        end

        D_SETTLE: begin
          if (wait_count == 0) begin
            step              <= resume;
            control.clear     <= 1'b1;
            control.correlate <= 1'b1;
            // the adaptation and the score dither the threshold about the
            // data level, so both weigh the residual alike at every phase
            control.level     <= resume == D_VISIT_RUN || resume == D_SCORE_RUN;
          end else begin
            wait_count <= wait_count - 8'd1;
          end
        end

        // ------------------------------------------------------------------
        // Tap timing: victim at zero gain, one tap on, threshold dithered
        // ------------------------------------------------------------------

        D_TIME_SET: begin
          victim_zero      <= 1'b1;
          threshold_dither <= 1'b1;
          control.mask     <= MASK_ALL;
          control.phase    <= phase;
          control.base     <= state.lag - 8'sd4;
          for (int k = 0; k < TAPS; k++)
            weight[k] <= (2'(k) == tap_index) ? 6'(timing_weight) : 6'sd0;
          wait_count <= code_settle;
          resume     <= D_TIME_RUN;
          step       <= D_SETTLE;
        end

        D_TIME_RUN: begin
          if (!control.clear && samples >= (16'd1 << timing_log2)) begin
            control.correlate <= 1'b0;
            step              <= D_TIME_STORE;
          end
        end

        D_TIME_STORE: begin
          for (int i = 0; i < LAGS; i++)
            cursor[tap_index][phase][i] <= saturate6($signed(correlation[i]) >>> timing_shift);
          if (tap_index != 2'd2) begin
            tap_index <= tap_index + 2'd1;
            step      <= D_TIME_SET;
          end else if (phase + 3'd1 < phase_count) begin
            tap_index <= '0;
            phase     <= phase + 3'd1;
            step      <= D_TIME_SET;
          end else begin
            gram_start <= 1'b1;
            step       <= D_GRAM;
          end
        end

        D_GRAM: if (gram_done) step <= D_ADAPT_START;

        // ------------------------------------------------------------------
        // Adaptation: one weight step after every phase visit
        // ------------------------------------------------------------------

        D_ADAPT_START: begin
          victim_zero      <= 1'b0;
          threshold_dither <= 1'b0;
          for (int k = 0; k < TAPS; k++) begin
            weight[k]      <= hold[k];
            weight_fine[k] <= 12'(hold[k]) <<< 6;
            weight_sum[k]  <= '0;
            gradient[k]   <= '0;
            for (int p = 0; p < PHASES; p++) projection[p][k] <= '0;
          end
          steps_averaged <= '0;
          rail_bound     <= '0;
          if (mode == RUN_DELAY) begin
            rounds       <= search_rounds;
            average_from <= (search_rounds > 8'(averaged_rounds)) ? search_rounds - 8'(averaged_rounds) : 8'd0;
          end else begin
            rounds       <= adapt_rounds;
            average_from <= adapt_rounds >> 1;
          end
          round        <= '0;
          stride_shift <= stride_first;
          stride_count <= '0;
          phase        <= '0;
          step         <= D_VISIT_SET;
        end

        D_VISIT_SET: begin
          if (mode == RUN_TRACK && !track_enable) begin
            step <= D_HOLD;
          end else begin
            control.mask  <= MASK_ERROR;
            control.phase <= phase;
            control.base  <= state.lag - 8'sd4;
            wait_count    <= code_settle;
            resume        <= D_VISIT_RUN;
            step          <= D_SETTLE;
          end
        end

        D_VISIT_RUN: begin
          if (mode == RUN_TRACK && !track_enable) begin
            control.correlate <= 1'b0;
            control.level     <= 1'b0;
            step              <= D_HOLD;
          end else if (!control.clear && samples >= block_length) begin
            for (int i = 0; i < LAGS; i++) snapshot[i] <= $signed(correlation[i]);
            control.correlate <= 1'b0;
            control.level     <= 1'b0;
            mac_start         <= 1'b1;
            mac_square        <= 1'b0;
            step              <= D_PROJECT;
          end
        end

        D_PROJECT: begin
          for (int k = 0; k < TAPS; k++) previous[k] <= projection[phase][k];
          if (mac_done) step <= D_GRADIENT;
        end

        // the running projection keeps every phase's last correlation
        D_GRADIENT: begin
          for (int k = 0; k < TAPS; k++) begin
            change[k]            <= 25'($signed(mac_sum[k][23:0])) - 25'(previous[k]);
            projection[phase][k] <= mac_sum[k][23:0];
          end
          step <= D_GRADIENT_SUM;
        end

        D_GRADIENT_SUM: begin
          for (int k = 0; k < TAPS; k++) gradient[k] <= gradient[k] + 27'(change[k]);
          held        <= '0;
          reduced     <= 1'b0;
          solve_start <= 1'b1;
          step        <= D_SOLVE;
        end

        // a tap on its rail that the step pushes further is held, and the
        // others are solved again without it
        D_SOLVE: begin
          if (solve_done) begin
            logic [TAPS-1:0] pushed;
            for (int k = 0; k < TAPS; k++)
              pushed[k] = solvable && ((weight_fine[k] >= 12'sd1984 && $signed(delta[k]) < 0)
                                    || (weight_fine[k] <= -12'sd1984 && $signed(delta[k]) > 0));
            if (!reduced && pushed != 0) begin
              held        <= pushed;
              reduced     <= 1'b1;
              solve_start <= 1'b1;
            end else begin
              step <= D_STEP;
            end
          end
        end

        D_STEP: begin
          for (int k = 0; k < TAPS; k++) begin
            logic signed [6:0]  stepped;
            logic signed [12:0] fine;
            logic signed [5:0]  moved;
            if (solvable) begin
              fine = 13'(weight_fine[k]) - 13'($signed(delta[k]));
              if (fine > 13'sd1984) fine = 13'sd1984;
              if (fine < -13'sd1984) fine = -13'sd1984;
              moved = code_of(fine[11:0]);
              weight_fine[k] <= fine[11:0];
            end else begin
              // no usable Gram matrix: a sign step of the own projection
              stepped = 7'(weight[k]);
              if (gradient[k] > 0) stepped = stepped - (7'sd1 <<< stride_shift);
              if (gradient[k] < 0) stepped = stepped + (7'sd1 <<< stride_shift);
              moved = (stepped < -7'sd31) ? -6'sd31 : (stepped > 7'sd31) ? 6'sd31 : 6'(stepped);
              weight_fine[k] <= 12'(moved) <<< 6;
            end
            weight[k] <= moved;
          end
          step <= D_SUM;
        end

        // sums of the stepped weights, one cycle after the step
        D_SUM: begin
          if (mode != RUN_TRACK && round >= average_from) begin
            for (int k = 0; k < TAPS; k++) weight_sum[k] <= weight_sum[k] + 20'(weight[k]);
            steps_averaged <= steps_averaged + 16'd1;
            rail_bound     <= rail_bound + 23'(7'd124 - 7'(rail_quarters));
          end
          // drift of the outer weights summed over every mission step
          if (mode == RUN_TRACK) begin
            drift_sum   <= drift_sum + 24'(balance - balance_start);
            drift_bound <= drift_bound + 24'(track_threshold);
          end
          step <= D_NEXT;
        end

        D_NEXT: begin
          if (phase + 3'd1 < phase_count) begin
            phase <= phase + 3'd1;
            step  <= D_VISIT_SET;
          end else begin
            phase <= '0;
            if (mode == RUN_TRACK) begin
              step <= D_TRACK_ROUND;
            end else if (round + 8'd1 < rounds) begin
              // the weight step halves after its rounds, down to one code
              round <= round + 8'd1;
              step  <= D_VISIT_SET;
              if (stride_count + 4'd1 >= stride_rounds) begin
                stride_count <= '0;
                if (stride_shift != 0) stride_shift <= stride_shift - 2'd1;
              end else begin
                stride_count <= stride_count + 4'd1;
              end
            end else begin
              average_bit <= 3'd4;
              divisor     <= 22'(steps_averaged) << 4;
              step        <= D_AVERAGE;
              for (int k = 0; k < TAPS; k++) begin
                remainder[k] <= (weight_sum[k][19] ? 22'(-weight_sum[k]) : 22'(weight_sum[k]))
                                + 22'(steps_averaged >> 1);
                quotient[k]  <= '0;
              end
            end
          end
        end

        // averages rounded to codes, one quotient bit a cycle
        D_AVERAGE: begin
          for (int k = 0; k < TAPS; k++) begin
            if (remainder[k] >= divisor) begin
              remainder[k]             <= remainder[k] - divisor;
              quotient[k][average_bit] <= 1'b1;
            end
          end
          divisor <= divisor >> 1;
          if (average_bit == 0) step <= D_AVERAGE_END;
          else average_bit <= average_bit - 3'd1;
        end

        D_AVERAGE_END: begin
          if (steps_averaged != 0)
            for (int k = 0; k < TAPS; k++) begin
              weight[k]      <= weight_sum[k][19] ? -6'(quotient[k]) : 6'(quotient[k]);
              weight_fine[k] <= weight_sum[k][19] ? -(12'(quotient[k]) <<< 6) : 12'(quotient[k]) <<< 6;
              hold[k]        <= weight_sum[k][19] ? -6'(quotient[k]) : 6'(quotient[k]);
            end
          if (mode == RUN_DELAY) begin
            energy <= '0;
            phase  <= '0;
            step   <= D_SCORE_SET;
          end else begin
            step <= D_FINISH;
          end
        end

        // ------------------------------------------------------------------
        // Residual score: squared correlations, equal samples at each code
        // ------------------------------------------------------------------

        D_SCORE_SET: begin
          control.mask  <= MASK_ERROR;
          control.phase <= phase;
          control.base  <= state.lag - 8'sd4;
          wait_count    <= code_settle;
          resume        <= D_SCORE_RUN;
          step          <= D_SETTLE;
        end

        D_SCORE_RUN: begin
          if (!control.clear && samples >= (16'd1 << score_log2)) begin
            for (int i = 0; i < LAGS; i++) snapshot[i] <= $signed(correlation[i]);
            control.correlate <= 1'b0;
            control.level     <= 1'b0;
            mac_start         <= 1'b1;
            mac_square        <= 1'b1;
            step              <= D_SCORE_SUM;
          end
        end

        // each phase's sum is scaled down before it is added
        D_SCORE_SUM: begin
          if (mac_done) begin
            phase_energy <= 22'(36'(unsigned'(mac_sum[0])) >> score_log2);
            step         <= D_SCORE_ADD;
          end
        end

        D_SCORE_ADD: begin
          energy <= energy + 24'(phase_energy);
          if (phase + 3'd1 < phase_count) begin
            phase <= phase + 3'd1;
            step  <= D_SCORE_SET;
          end else begin
            phase <= '0;
            step  <= D_CODE_END;
          end
        end

        // ------------------------------------------------------------------
        // Candidate codes, coarse then fine
        // ------------------------------------------------------------------

        D_CODE_END: begin
          logic        reject;
          logic [15:0] score;
          reject = 1'b0;
          for (int k = 0; k < TAPS; k++) begin
            logic [22:0] mean4;
            mean4 = weight_sum[k][19] ? 23'(-weight_sum[k]) << 2 : 23'(weight_sum[k]) << 2;
            if (mean4 > rail_bound) reject = 1'b1;
          end
          // in units of the noise floor of one lag at one phase
          score = (energy > 24'hFFFF) ? 16'hFFFF : 16'(energy);
          if (!reject) begin
            accepted_codes <= accepted_codes + 7'd1;
            if (fine_pass) fine_accepted <= fine_accepted + 7'd1;
            if (score < best_score) begin
              best_score <= score;
              best_code  <= code;
              for (int k = 0; k < TAPS; k++) best_weight[k] <= weight[k];
            end
          end
          step <= D_CODE_NEXT;
        end

        D_CODE_NEXT: begin
          logic [8:0] candidate;
          phase     <= '0;
          tap_index <= '0;
          if (!fine_pass) begin
            candidate = 9'(code) + 9'(delay_step);
            if (delay_step != 0 && candidate <= 9'(delay_last)) begin
              code <= candidate[6:0];
              step <= D_TIME_SET;
            end else if (delay_fine_step != 0 && accepted_codes != 0) begin
              // the coarse winner is measured again among the fine codes
              fine_pass     <= 1'b1;
              fine_accepted <= '0;
              coarse_code   <= best_code;
              coarse_score  <= best_score;
              fine_last     <= clamp_code(9'(best_code) + 9'(delay_step >> 1));
              code          <= best_code;
              best_score    <= '1;
              for (int k = 0; k < TAPS; k++) begin
                coarse_weight[k] <= best_weight[k];
                hold[k]          <= best_weight[k];
              end
              step <= D_FINE_START;
            end else begin
              step <= D_FINISH;
            end
          end else begin
            candidate = 9'(code) + 9'(delay_fine_step);
            if (candidate <= 9'(fine_last)) begin
              code <= candidate[6:0];
              step <= D_TIME_SET;
            end else begin
              if (fine_accepted == 0) begin
                best_code  <= coarse_code;
                best_score <= coarse_score;
                for (int k = 0; k < TAPS; k++) best_weight[k] <= coarse_weight[k];
              end
              step <= D_FINISH;
            end
          end
        end

        // lowest fine code on the winner's grid within half a coarse step
        D_FINE_START: begin
          if (code >= 7'(delay_fine_step)
              && 8'(coarse_code) - 8'(code) + 8'(delay_fine_step) <= 8'(delay_step >> 1))
            code <= code - 7'(delay_fine_step);
          else
            step <= D_TIME_SET;
        end

        // ------------------------------------------------------------------
        // Mission: slow adaptation and delay tracking
        // ------------------------------------------------------------------
        // A tracking run starts from the codes in the register block, so
        // codes written by hand while tracking was off are kept.

        D_TRACK_START: begin
          if (track_enable) begin
            code          <= delay_start;
            weight[0]      <= tap0_start;
            weight[1]      <= tap1_start;
            weight[2]      <= tap2_start;
            weight_fine[0] <= 12'(tap0_start) <<< 6;
            weight_fine[1] <= 12'(tap1_start) <<< 6;
            weight_fine[2] <= 12'(tap2_start) <<< 6;
            rounds        <= 8'd1;
            round         <= '0;
            stride_shift  <= '0;
            phase         <= '0;
            track_count   <= '0;
            balance_start <= balance;
            drift_sum     <= '0;
            drift_bound   <= '0;
            victim_zero   <= 1'b0;
            for (int k = 0; k < TAPS; k++) begin
              gradient[k] <= '0;
              for (int p = 0; p < PHASES; p++) projection[p][k] <= '0;
            end
            step <= D_VISIT_SET;
          end else begin
            step <= D_HOLD;
          end
        end

        D_HOLD: begin
          control <= '0;
          if (track_enable) step <= D_TRACK_START;
        end

        D_TRACK_ROUND: begin
          step <= D_VISIT_SET;
          if (track_due) begin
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

        // ------------------------------------------------------------------
        // Result
        // ------------------------------------------------------------------

        D_FINISH: begin
          step             <= D_IDLE;
          control          <= '0;
          victim_zero      <= 1'b0;
          threshold_dither <= 1'b0;
          if (mode == RUN_DELAY) begin
            if (accepted_codes == 0) begin
              fail <= 1'b1;
            end else begin
              done <= 1'b1;
              code <= best_code;
              for (int k = 0; k < TAPS; k++) weight[k] <= best_weight[k];
            end
          end else begin
            done <= 1'b1;
          end
        end

        default: step <= D_IDLE;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Codes
  // ----------------------------------------------------------------------------

  // a tracking run loads the register's codes before it writes any
  assign writing        = step != D_IDLE && step != D_HOLD && step != D_TRACK_START;
  assign delay_code     = code;
  assign tap0           = weight[0];
  assign tap1           = weight[1];
  assign tap2           = weight[2];

endmodule
