// ==============================================================================
// vx_phase_sweep.sv  monitor codes that sample the UI evenly
// ==============================================================================
// At each sweep code the level of a one is tracked with a zero before it and
// a one after it, and the other way round. The difference is twice the later
// neighbour's cursor less the earlier one's. It rises steadily across the UI
// and drops by its whole range where the sample passes to the next data bit,
// so it measures the sampling instant.

module vx_phase_sweep
  import vx_canceller_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   clear,
  input  logic                   start,

  input  logic [6:0]             sweep_first,
  input  logic [1:0]             sweep_shift,
  input  logic [6:0]             phase_spacing,
  input  logic [2:0]             phase_count,
  input  logic [7:0]             code_settle,
  input  logic [4:0]             timing_samples,
  input  logic signed [7:0]      level_start,

  input  logic [3:0]             sample_count,
  input  logic signed [4:0]      sample_level,
  input  logic [15:0]            samples,
  output logic                   align_pick,
  input  logic                   align_ready,
  input  logic [3:0]             align_best,

  output sample_control_t        control,
  output logic                   done,
  output logic                   threshold_zero,
  output logic signed [7:0]      threshold,
  output logic [6:0]             mon_delay,
  output logic [PHASES-1:0][6:0] phase_codes,
  output logic                   codes_valid
);

  localparam int POINTS  = 32;
  localparam int BLOCK   = 8;     // samples a level step
  localparam int TURNS   = 3;     // level reversals before the average starts
  localparam int WARM    = 255;   // level steps at most before the average
  localparam int AVERAGE = 16;    // level steps averaged at each pattern
  localparam int LATENCY = 3 + multiply_latency(6) + multiply_latency(12);   // cycles of one point's arithmetic

  localparam logic [3:0] S_IDLE = 4'd0, S_SETTLE = 4'd1, S_ALIGN = 4'd2, S_ALIGN_PICK = 4'd3;
  localparam logic [3:0] S_LEVEL = 4'd4, S_RANGE = 4'd5, S_UNIT = 4'd6, S_TARGETS = 4'd7;
  localparam logic [3:0] S_PICK = 4'd8, S_PICK_PHASE = 4'd9, S_END = 4'd10, S_LEVEL_STEP = 4'd11, S_POINT = 4'd12;
  localparam logic [3:0] S_UNIT_END = 4'd13, S_PICK_SCALE = 4'd14;

  logic [3:0]         step, resume;
  logic [7:0]         wait_count;
  logic [4:0]         point;
  logic [5:0]         points;
  logic               pattern_late, warming;
  logic [2:0]         turns;
  logic signed [1:0]  last_move, move;
  logic [7:0]         level_steps;
  logic signed [7:0]  sweep_level [0:1];
  logic [15:0]        level_samples;
  logic signed [15:0] level_sum;
  logic signed [13:0] pattern_sum, late_sum;
  logic signed [13:0] spread [0:POINTS-1];
  logic [7:0]         height [0:POINTS-1];
  logic signed [13:0] spread_low, spread_high;
  logic signed [3:0]  wraps_seen;
  logic               found;
  logic signed [27:0] unwrapped, ui_length, return_length;
  logic               hit_held;
  logic [3:0]         stage;
  logic [34:0]        target_step;
  logic [29:0]        distance [0:PHASES-1];
  logic [6:0]         codes [0:PHASES-1];
  logic [2:0]         pick_phase;
  logic signed [29:0] target, scaled;
  logic [29:0]        gap;

  // ----------------------------------------------------------------------------
  // Arithmetic of one point
  // ----------------------------------------------------------------------------
  // The difference changes fastest near the ends of the UI, where the main
  // cursor is low, so each change is weighted by the square of the main
  // cursor. The products take LATENCY cycles, and the point index must hold
  // that long.

  logic signed [15:0] range_now, change, return_change;
  logic signed [1:0]  wraps_now;
  logic [8:0]         mean_now;
  logic [5:0]         mean_scaled, height_scaled;
  logic               returned_now;

  // this point's and the last point's figures, registered first
  logic signed [13:0] spread_now, spread_last, spread_first;
  logic [7:0]         height_now, height_last;
  logic               first_point;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      spread_now   <= '0;
      spread_last  <= '0;
      spread_first <= '0;
      height_now   <= '0;
      height_last  <= '0;
      first_point  <= 1'b1;
    end else begin
      spread_now   <= spread[point];
      spread_last  <= spread[point - 5'd1];
      spread_first <= spread[0];
      height_now   <= height[point];
      height_last  <= height[point - 5'd1];
      first_point  <= point == 0;
    end
  end

  always_comb begin
    range_now     = 16'(spread_high) - 16'(spread_low);
    change        = first_point ? 16'sd0 : 16'(spread_now) - 16'(spread_last);
    wraps_now     = '0;
    if (2 * change > range_now) begin
      change    = change - range_now;
      wraps_now = -2'sd1;
    end else if (2 * change < -range_now) begin
      change    = change + range_now;
      wraps_now = 2'sd1;
    end
    mean_now      = first_point ? 9'(height_now) : (9'(height_now) + 9'(height_last)) >> 1;
    mean_scaled   = 6'(mean_now >> 2);
    height_scaled = 6'(height_now >> 2);
    return_change = 16'(spread_now) - 16'(spread_first);
    returned_now  = !first_point && spread_now >= spread_first && spread_last < spread_first;
  end

  logic signed [15:0] change_held, return_held;
  logic signed [1:0]  wraps_held;
  logic               returned_held;
  logic [5:0]         mean_held, height_held;
  logic [11:0]        change_weight, return_weight;
  logic [26:0]        change_product, return_product;
  logic signed [27:0] advance, return_advance;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      change_held   <= '0;
      return_held   <= '0;
      wraps_held    <= '0;
      returned_held <= 1'b0;
      mean_held     <= '0;
      height_held   <= '0;
    end else begin
      change_held   <= change;
      return_held   <= return_change;
      wraps_held    <= wraps_now;
      returned_held <= returned_now;
      mean_held     <= mean_scaled;
      height_held   <= height_scaled;
    end
  end

  vx_multiply #(.A(6), .B(6)) mean_square (
    .clk (clk), .rst_n (rst_n), .a (mean_held), .b (mean_held), .product (change_weight));
  vx_multiply #(.A(6), .B(6)) height_square (
    .clk (clk), .rst_n (rst_n), .a (height_held), .b (height_held), .product (return_weight));
  vx_multiply #(.A(15), .B(12)) change_scale (
    .clk (clk), .rst_n (rst_n), .a (change_held[15] ? 15'(-change_held) : 15'(change_held)),
    .b (change_weight), .product (change_product));
  vx_multiply #(.A(15), .B(12)) return_scale (
    .clk (clk), .rst_n (rst_n), .a (return_held[15] ? 15'(-return_held) : 15'(return_held)),
    .b (return_weight), .product (return_product));

  assign advance        = change_held[15] ? -28'(change_product) : 28'(change_product);
  assign return_advance = return_held[15] ? -28'(return_product) : 28'(return_product);

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step           <= S_IDLE;
      resume         <= S_IDLE;
      wait_count     <= '0;
      point          <= '0;
      points         <= '0;
      pattern_late   <= 1'b0;
      warming        <= 1'b0;
      turns          <= '0;
      last_move      <= '0;
      move           <= '0;
      level_steps    <= '0;
      sweep_level[0] <= '0;
      sweep_level[1] <= '0;
      level_samples  <= '0;
      level_sum      <= '0;
      pattern_sum    <= '0;
      late_sum       <= '0;
      spread_low     <= '0;
      spread_high    <= '0;
      wraps_seen     <= '0;
      found          <= 1'b0;
      unwrapped      <= '0;
      ui_length      <= '0;
      return_length  <= '0;
      hit_held       <= 1'b0;
      stage          <= '0;
      target_step    <= '0;
      pick_phase     <= '0;
      target         <= '0;
      scaled         <= '0;
      gap            <= '0;
      threshold_zero <= 1'b0;
      done           <= 1'b0;
      codes_valid    <= 1'b0;
      align_pick     <= 1'b0;
      control        <= '0;
      for (int i = 0; i < POINTS; i++) begin
        spread[i] <= '0;
        height[i] <= '0;
      end
      for (int p = 0; p < PHASES; p++) begin
        distance[p] <= '0;
        codes[p]    <= '0;
      end
    end else if (clear) begin
      step           <= S_IDLE;
      threshold_zero <= 1'b0;
      done           <= 1'b0;
      codes_valid    <= 1'b0;
      align_pick     <= 1'b0;
      control        <= '0;
    end else begin
      done          <= 1'b0;
      codes_valid   <= 1'b0;
      align_pick    <= 1'b0;
      control.clear <= 1'b0;

      case (step)
        S_IDLE: begin
          if (start) begin
            point          <= '0;
            points         <= '0;
            sweep_level[0] <= level_start;
            sweep_level[1] <= level_start;
            threshold_zero <= 1'b1;
            control        <= '0;
            wait_count     <= code_settle;
            resume         <= S_ALIGN;
            step           <= S_SETTLE;
          end
        end

        S_SETTLE: begin
          control.correlate <= 1'b0;
          control.align     <= 1'b0;
          if (wait_count == 0) begin
            step          <= resume;
            control.clear <= 1'b1;
            control.align <= resume == S_ALIGN;
            level_samples <= '0;
            level_sum     <= '0;
          end else begin
            wait_count <= wait_count - 8'd1;
          end
        end

        // monitor against the data bits with the threshold at zero
        S_ALIGN: begin
          if (!control.clear && samples >= (16'd1 << timing_samples)) begin
            control.align <= 1'b0;
            align_pick    <= 1'b1;
            step          <= S_ALIGN_PICK;
          end
        end

        S_ALIGN_PICK: begin
          if (align_ready) begin
            control.pattern_offset <= align_best;
            control.mask           <= MASK_PATTERN;
            threshold_zero         <= 1'b0;
            pattern_late           <= 1'b1;
            control.pattern_late   <= 1'b1;
            warming                <= 1'b1;
            turns                  <= '0;
            last_move              <= '0;
            level_steps            <= '0;
            pattern_sum            <= '0;
            wait_count             <= code_settle;
            resume                 <= S_LEVEL;
            step                   <= S_SETTLE;
          end
        end

        // the sign of a block, then the level step one cycle later
        S_LEVEL: begin
          if (level_samples + 16'(sample_count) >= 16'(BLOCK)) begin
            move          <= (level_sum + 16'(sample_level) > 0) ? 2'sd1
                           : (level_sum + 16'(sample_level) < 0) ? -2'sd1 : 2'sd0;
            level_samples <= '0;
            level_sum     <= '0;
            step          <= S_LEVEL_STEP;
          end else begin
            level_samples <= level_samples + 16'(sample_count);
            level_sum     <= level_sum + 16'(sample_level);
          end
        end

        S_LEVEL_STEP: begin
          logic signed [7:0] moved;
          moved = clamp8(10'(sweep_level[pattern_late]) + 10'(move));
          sweep_level[pattern_late] <= moved;
          level_steps <= level_steps + 8'd1;
          if (move != 0) last_move <= move;
          step <= S_LEVEL;
          if (warming) begin
            // NEXT spreads the level, so a single reversal is no sign of arrival
            if (last_move != 0 && move != 0 && move != last_move) turns <= turns + 3'd1;
            if (turns == 3'(TURNS) || level_steps == 8'(WARM)) begin
              warming     <= 1'b0;
              level_steps <= '0;
            end
          end else if (level_steps + 8'd1 < 8'(AVERAGE)) begin
            pattern_sum <= pattern_sum + 14'(moved);
          end else if (pattern_late) begin
            late_sum             <= pattern_sum + 14'(moved);
            pattern_late         <= 1'b0;
            control.pattern_late <= 1'b0;
            warming              <= 1'b1;
            turns                <= '0;
            last_move            <= '0;
            level_steps          <= '0;
            pattern_sum          <= '0;
            wait_count           <= code_settle;
            resume               <= S_LEVEL;
            step                 <= S_SETTLE;
          end else begin
            pattern_sum <= pattern_sum + 14'(moved);
            step        <= S_POINT;
          end
        end

        // pattern_sum now holds the early pattern's sum
        S_POINT: begin
          logic signed [13:0] difference;
          logic [8:0]         next_code;
          logic signed [14:0] both;
          difference    = late_sum - pattern_sum;
          both          = (15'(late_sum) + 15'(pattern_sum)) >>> 4;
          spread[point] <= difference;
          height[point] <= (both < 0) ? 8'd0 : (both > 15'sd255) ? 8'd255 : 8'(both);
          if (point == 0 || difference < spread_low)  spread_low  <= difference;
          if (point == 0 || difference > spread_high) spread_high <= difference;
          next_code = 9'(sweep_first) + (9'(point + 5'd1) << sweep_shift);
          if (point != 5'(POINTS - 1) && next_code <= 9'd127) begin
            point          <= point + 5'd1;
            threshold_zero <= 1'b1;
            control.mask   <= MASK_ALL;
            wait_count     <= code_settle;
            resume         <= S_ALIGN;
            step           <= S_SETTLE;
          end else begin
            points <= 6'(point) + 6'd1;
            step   <= S_RANGE;
          end
        end

        // One UI is the weighted distance from the first code to the code
        // where the difference returns to its first value after the jump.
        S_RANGE: begin
          unwrapped  <= '0;
          point      <= '0;
          stage      <= '0;
          wraps_seen <= '0;
          found      <= 1'b0;
          step       <= S_UNIT;
        end

        S_UNIT: begin
          logic signed [27:0] position;
          logic signed [3:0]  wraps;
          logic               hit;
          if (stage != 4'(LATENCY - 1)) begin
            stage <= stage + 4'd1;
            // the return found at the last stage is measured one cycle later
            if (stage == 4'd0 && hit_held) begin
              ui_length <= unwrapped - return_length;
              hit_held  <= 1'b0;
            end
          end else begin
            // the alignment may flip back and forth near the jump
            position   = unwrapped + advance;
            wraps      = wraps_seen + 4'(wraps_held);
            hit        = !found && wraps > 0 && wraps_held == 0 && returned_held;
            unwrapped  <= position;
            wraps_seen <= wraps;
            stage      <= '0;
            if (hit) begin
              found         <= 1'b1;
              hit_held      <= 1'b1;
              return_length <= return_advance;
            end
            if (6'(point) + 6'd1 >= points) begin
              // a sweep shorter than one UI takes its whole length
              if (!found && !hit) ui_length <= position;
              target_step <= '0;
              level_steps <= '0;
              step        <= S_UNIT_END;
            end else begin
              point <= point + 5'd1;
            end
          end
        end

        S_UNIT_END: begin
          if (hit_held) begin
            ui_length <= unwrapped - return_length;
            hit_held  <= 1'b0;
          end
          step <= S_TARGETS;
        end

        // the spacing of the phases in UI lengths, by repeated addition
        S_TARGETS: begin
          if (level_steps < 8'(phase_spacing)) begin
            if (!ui_length[27]) target_step <= target_step + 35'(ui_length);
            level_steps <= level_steps + 8'd1;
          end else begin
            unwrapped <= '0;
            point     <= '0;
            stage     <= '0;
            for (int p = 0; p < PHASES; p++) begin
              distance[p] <= '1;
              codes[p]    <= sweep_first;
            end
            step <= S_PICK;
          end
        end

        // each phase takes the sweep code nearest its instant
        S_PICK: begin
          logic signed [27:0] position;
          if (stage != 4'(LATENCY - 1)) begin
            stage <= stage + 4'd1;
          end else begin
            position   = unwrapped + advance;
            unwrapped  <= position;
            step       <= S_PICK_SCALE;
          end
        end

        // position times 100
        S_PICK_SCALE: begin
          // positions lose eight bits first, far below the spacing of the codes
          scaled     <= (30'(unwrapped >>> 8) <<< 6) + (30'(unwrapped >>> 8) <<< 5) + (30'(unwrapped >>> 8) <<< 2);
          target     <= '0;
          pick_phase <= '0;
          stage      <= '0;
          step       <= S_PICK_PHASE;
        end

        // two cycles a phase: the distance, then the comparison
        S_PICK_PHASE: begin
          if (stage == 0) begin
            gap   <= (scaled >= target) ? 30'(scaled - target) : 30'(target - scaled);
            stage <= 4'd1;
          end else begin
            if (pick_phase < phase_count && gap < distance[pick_phase]) begin
              distance[pick_phase] <= gap;
              codes[pick_phase]    <= 7'(9'(sweep_first) + (9'(point) << sweep_shift));
            end
            target <= target + $signed({3'd0, 27'(target_step >> 8)});
            stage  <= '0;
            if (pick_phase != 3'(PHASES - 1)) begin
              pick_phase <= pick_phase + 3'd1;
            end else if (6'(point) + 6'd1 >= points) begin
              step <= S_END;
            end else begin
              point <= point + 5'd1;
              step  <= S_PICK;
            end
          end
        end

        S_END: begin
          codes_valid    <= 1'b1;
          done           <= 1'b1;
          threshold_zero <= 1'b0;
          control        <= '0;
          step           <= S_IDLE;
        end

        default: step <= S_IDLE;
      endcase
    end
  end

  function automatic logic signed [7:0] clamp8(input logic signed [9:0] value);
    if (value > 10'sd127) return 8'sd127;
    if (value < -10'sd128) return -8'sd128;
    return value[7:0];
  endfunction

  assign threshold = sweep_level[pattern_late];
  assign mon_delay = 7'(9'(sweep_first) + (9'(point) << sweep_shift));

  always_comb
    for (int p = 0; p < PHASES; p++) phase_codes[p] = codes[p];

endmodule
