// ==============================================================================
// vx_canceller_train.sv  trainer top: sample path, shared state, engines
// ==============================================================================
// Monitor sample mon8[j] is tagged to data bit 8j, but the retimer and the
// CMOS 1:4 deliver it some bits after that bit's own decision, so each phase
// keeps the data bit 8j + d that its samples belong to. A lag L pairs the
// sample tagged to bit n with aggressor bit n - L, both counted on the
// logic's own word streams.

module vx_canceller_train
  import vx_canceller_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic               engine_reset,
  input  logic               start,
  input  logic [2:0]         command,
  input  logic               track_enable,

  input  logic [63:0]        data,
  input  logic [7:0]         mon8,
  input  logic [63:0]        agg,

  // codes in the register block, where a tracking run starts
  input  logic [6:0]         delay_start,
  input  logic signed [5:0]  tap0_start,
  input  logic signed [5:0]  tap1_start,
  input  logic signed [5:0]  tap2_start,

  input  logic signed [7:0]  level_start,
  input  logic [3:0]         level_block,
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
  input  logic [3:0]         averaged_rounds,
  input  logic [3:0]         rail_quarters,
  input  logic [1:0]         stride_first,
  input  logic [3:0]         step_down,
  input  logic [3:0]         stride_rounds,
  input  logic [4:0]         count_samples,
  input  logic [3:0]         fine_score_extra,
  input  logic [4:0]         timing_samples,
  input  logic [4:0]         timing_weight,
  input  logic [4:0]         cursor_samples,
  input  logic [3:0]         cursor_shift,
  input  logic [3:0]         final_extra,
  input  logic [1:0]         dither_shift,
  input  logic [1:0]         adapt_dither,
  input  logic [3:0]         track_block,
  input  logic [3:0]         track_threshold,
  input  logic [15:0]        track_rounds,

  output logic               done,
  output logic               fail,
  output logic               writing,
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
  output logic [15:0]        best_score,
  output logic [6:0]         best_code,
  output logic [6:0]         accepted_codes
);

  // ----------------------------------------------------------------------------
  // Word history
  // ----------------------------------------------------------------------------
  // Victim samples come from the previous word, so aggressor bits up to 44
  // bits later and earlier are at hand.

  logic [63:0]  data_last, agg_last, agg_older;
  logic [7:0]   mon_last;
  logic         data_older_last;
  logic [191:0] history;
  logic [128:0] data_window;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data_last       <= '0;
      mon_last        <= '0;
      agg_last        <= '0;
      agg_older       <= '0;
      data_older_last <= 1'b0;
    end else begin
      data_last       <= data;
      mon_last        <= mon8;
      agg_last        <= agg;
      agg_older       <= agg_last;
      data_older_last <= data_last[63];
    end
  end

  assign history     = {agg, agg_last, agg_older};
  assign data_window = {data, data_last, data_older_last};

  // ----------------------------------------------------------------------------
  // Engines and their control of the sample path
  // ----------------------------------------------------------------------------

  localparam logic [1:0] OWNER_NONE = 2'd0, OWNER_SWEEP = 2'd1, OWNER_LAG = 2'd2, OWNER_DELAY = 2'd3;

  logic [1:0]      owner;
  sample_control_t sweep_control, lag_control, delay_control, control;
  train_state_t    state;

  logic            sweep_start, sweep_done, sweep_threshold_zero;
  logic            lag_start, lag_done, lag_fail, lag_threshold_zero;
  logic            delay_done, delay_fail, delay_writing;
  logic            delay_threshold_dither;
  logic [6:0]      sweep_mon_delay;
  logic signed [7:0] sweep_threshold;
  logic [PHASES-1:0][6:0] sweep_codes;
  logic            sweep_codes_valid;
  logic            offset_write;
  logic [2:0]      offset_phase;
  logic [3:0]      offset_value;
  logic signed [7:0] lag_found;

  always_comb begin
    case (owner)
      OWNER_SWEEP: control = sweep_control;
      OWNER_LAG:   control = lag_control;
      OWNER_DELAY: control = delay_control;
      default:     control = '0;
    endcase
  end

  logic [2:0]               phase_now;
  logic [1:0]               mask_now;
  logic signed [7:0]        base_now;
  logic [3:0]               pattern_offset;
  logic                     pattern_late, sums_clear, sums_correlate, sums_align, sums_level;
  logic [PHASES-1:0][6:0]   phase_codes;
  logic [PHASES-1:0][3:0]   monitor_offsets;
  logic signed [7:0]        lag_held;

  // plain copies of the controls, used as indices
  assign phase_now            = control.phase;
  assign mask_now             = control.mask;
  assign base_now             = control.base;
  assign pattern_offset       = control.pattern_offset;
  assign pattern_late         = control.pattern_late;
  assign sums_clear           = control.clear;
  assign sums_correlate       = control.correlate;
  assign sums_align           = control.align;
  assign sums_level           = control.level;
  assign state.phase_code     = phase_codes;
  assign state.monitor_offset = monitor_offsets;
  assign state.lag            = lag_held;

  // ----------------------------------------------------------------------------
  // Sample masks and sums
  // ----------------------------------------------------------------------------
  // The mask and window settings, each sample's matches and the sums of one
  // word are registered in turn, so an engine sees a change of its settings
  // three cycles late. Every engine waits out a settle time or a few cycles
  // before it starts its sums after such a change.

  logic [7:0]  valid;
  logic [7:0]  shift;
  logic [73:0] window;
  logic [3:0]  offset_held, pattern_held;
  logic [1:0]  mask_held;
  logic        late_held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shift        <= 8'd54;
      offset_held  <= '0;
      pattern_held <= '0;
      mask_held    <= MASK_ALL;
      late_held    <= 1'b0;
    end else begin
      shift        <= 8'(8'sd54 - base_now);
      offset_held  <= monitor_offsets[phase_now];
      pattern_held <= pattern_offset;
      mask_held    <= mask_now;
      late_held    <= pattern_late;
    end
  end

  assign window = 74'(history >> shift);

  always_comb begin
    for (int j = 0; j < 8; j++) begin
      case (mask_held)
        MASK_PATTERN:
          valid[j] = data_window[8 * j + 1 + int'(pattern_held)]
                     && data_window[8 * j + 2 + int'(pattern_held)] == late_held
                     && data_window[8 * j + int'(pattern_held)] == !late_held;
        MASK_ERROR:
          valid[j] = data_window[8 * j + 1 + int'(offset_held)] && data_window[8 * j + int'(offset_held)];
        default:
          valid[j] = 1'b1;
      endcase
    end
  end

  logic [3:0]                    word_count, sample_count;
  logic signed [4:0]             word_level, sample_level;
  logic signed [4:0]             word_lag [LAGS], sample_lag [LAGS];
  logic signed [4:0]             word_align [OFFSETS], sample_align [OFFSETS];

  // one bit a sample: valid, decision, match with each lag's and each data
  // offset's bit
  logic [7:0]              valid_held, mon_held;
  logic [8*LAGS-1:0]       lag_match;
  logic [8*OFFSETS-1:0]    align_match;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      valid_held  <= '0;
      mon_held    <= '0;
      lag_match   <= '0;
      align_match <= '0;
    end else begin
      valid_held <= valid;
      mon_held   <= mon_last;
      for (int j = 0; j < 8; j++) begin
        for (int i = 0; i < LAGS; i++) lag_match[8 * i + j] <= mon_last[j] == window[8 * j + 10 - i];
        for (int d = 0; d < OFFSETS; d++) align_match[8 * d + j] <= mon_last[j] == data_window[8 * j + 1 + d];
      end
    end
  end

  always_comb begin
    word_count = '0;
    word_level = '0;
    for (int i = 0; i < LAGS; i++) word_lag[i] = '0;
    for (int d = 0; d < OFFSETS; d++) begin
      word_align[d] = '0;
      for (int j = 0; j < 8; j++) word_align[d] = word_align[d] + (align_match[8 * d + j] ? 5'sd1 : -5'sd1);
    end
    for (int j = 0; j < 8; j++) begin
      if (valid_held[j]) begin
        word_count = word_count + 4'd1;
        word_level = word_level + (mon_held[j] ? 5'sd1 : -5'sd1);
        for (int i = 0; i < LAGS; i++) word_lag[i] = word_lag[i] + (lag_match[8 * i + j] ? 5'sd1 : -5'sd1);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample_count <= '0;
      sample_level <= '0;
      for (int i = 0; i < LAGS; i++) sample_lag[i] <= '0;
      for (int d = 0; d < OFFSETS; d++) sample_align[d] <= '0;
    end else begin
      sample_count <= word_count;
      sample_level <= word_level;
      for (int i = 0; i < LAGS; i++) sample_lag[i] <= word_lag[i];
      for (int d = 0; d < OFFSETS; d++) sample_align[d] <= word_align[d];
    end
  end

  // ----------------------------------------------------------------------------
  // Correlations, alignment and data level
  // ----------------------------------------------------------------------------

  correlations_t                  correlation;
  logic signed [15:0]             alignment [OFFSETS];
  logic [15:0]                    samples;
  logic signed [7:0]              level [PHASES];
  logic [15:0]                    level_samples;
  logic signed [15:0]             level_sum;

  function automatic logic signed [7:0] clamp8(input logic signed [9:0] value);
    if (value > 10'sd127) return 8'sd127;
    if (value < -10'sd128) return -8'sd128;
    return value[7:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      correlation   <= '0;
      samples       <= '0;
      level_samples <= '0;
      for (int d = 0; d < OFFSETS; d++) alignment[d] <= '0;
      for (int p = 0; p < PHASES; p++) level[p] <= '0;
      level_sum     <= '0;
    end else if (engine_reset) begin
      correlation   <= '0;
      samples       <= '0;
      for (int d = 0; d < OFFSETS; d++) alignment[d] <= '0;
      level_samples <= '0;
      level_sum     <= '0;
      for (int p = 0; p < PHASES; p++) level[p] <= level_start;
    end else if (sums_clear) begin
      correlation   <= '0;
      samples       <= '0;
      for (int d = 0; d < OFFSETS; d++) alignment[d] <= '0;
      level_samples <= '0;
      level_sum     <= '0;
    end else begin
      if (sums_correlate || sums_align || sums_level) samples <= samples + 16'(sample_count);
      if (sums_correlate)
        for (int i = 0; i < LAGS; i++) correlation[i] <= $signed(correlation[i]) + 16'(sample_lag[i]);
      if (sums_align)
        for (int d = 0; d < OFFSETS; d++) alignment[d] <= alignment[d] + 16'(sample_align[d]);

      // data level on ones, at the phase in use
      if (sums_level) begin
        if (level_samples + 16'(sample_count) >= (16'd1 << level_block)) begin
          if (level_sum + 16'(sample_level) > 0)
            level[phase_now] <= clamp8(10'(level[phase_now]) + 10'sd1);
          else if (level_sum + 16'(sample_level) < 0)
            level[phase_now] <= clamp8(10'(level[phase_now]) - 10'sd1);
          level_samples <= '0;
          level_sum     <= '0;
        end else begin
          level_samples <= level_samples + 16'(sample_count);
          level_sum     <= level_sum + 16'(sample_level);
        end
      end
    end
  end

  // Best alignment, one offset a cycle. A pick starts when an engine raises
  // align_pick and ends with align_ready and the offset of the largest count.
  logic        sweep_align_pick, lag_align_pick;
  logic        align_pick, align_ready, picking;
  logic [4:0]  align_index;
  logic [3:0]  align_best;
  logic signed [15:0] align_value;

  assign align_pick = (owner == OWNER_SWEEP) ? sweep_align_pick : (owner == OWNER_LAG) ? lag_align_pick : 1'b0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      picking     <= 1'b0;
      align_ready <= 1'b0;
      align_index <= '0;
      align_best  <= '0;
      align_value <= '0;
    end else begin
      align_ready <= 1'b0;
      if (engine_reset) begin
        picking <= 1'b0;
      end else if (align_pick && !picking) begin
        picking     <= 1'b1;
        align_index <= 5'd1;
        align_best  <= '0;
        align_value <= alignment[0];
      end else if (picking) begin
        if (align_index == 5'(OFFSETS)) begin
          picking     <= 1'b0;
          align_ready <= 1'b1;
        end else begin
          if (alignment[align_index[3:0]] > align_value) begin
            align_value <= alignment[align_index[3:0]];
            align_best  <= align_index[3:0];
          end
          align_index <= align_index + 5'd1;
        end
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Shared state
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_codes     <= '0;
      monitor_offsets <= '0;
      lag_held        <= '0;
    end else if (engine_reset) begin
      monitor_offsets <= '0;
    end else begin
      if (sweep_codes_valid) phase_codes <= sweep_codes;
      if (offset_write) monitor_offsets[offset_phase] <= offset_value;
      if (lag_done) lag_held <= lag_found;
    end
  end

  // ----------------------------------------------------------------------------
  // Dispatch
  // ----------------------------------------------------------------------------
  // A lag run is the phase sweep followed by the lag search.

  logic delay_start_run;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      owner <= OWNER_NONE;
      done  <= 1'b0;
      fail  <= 1'b0;
    end else if (engine_reset) begin
      owner <= OWNER_NONE;
      done  <= 1'b0;
      fail  <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;
      case (owner)
        OWNER_NONE:  if (start && command == RUN_LAG) owner <= OWNER_SWEEP;
                     else if (start && command != RUN_NONE) owner <= OWNER_DELAY;
        OWNER_SWEEP: if (sweep_done) owner <= OWNER_LAG;
        OWNER_LAG: begin
          if (lag_done || lag_fail) begin
            owner <= OWNER_NONE;
            done  <= lag_done;
            fail  <= lag_fail;
          end
        end
        default: begin
          if (delay_done || delay_fail) begin
            owner <= OWNER_NONE;
            done  <= delay_done;
            fail  <= delay_fail;
          end
        end
      endcase
    end
  end

  assign sweep_start     = owner == OWNER_NONE && start && command == RUN_LAG;
  assign lag_start       = owner == OWNER_SWEEP && sweep_done;
  assign delay_start_run = owner == OWNER_NONE && start && command != RUN_NONE && command != RUN_LAG;

  // ----------------------------------------------------------------------------
  // Phase sweep
  // ----------------------------------------------------------------------------

  vx_phase_sweep phase_sweep (
    .clk (clk), .rst_n (rst_n), .clear (engine_reset), .start (sweep_start),
    .sweep_first (sweep_first), .sweep_shift (sweep_shift), .phase_spacing (phase_spacing),
    .phase_count (phase_count), .code_settle (code_settle), .timing_samples (timing_samples),
    .level_start (level_start),
    .sample_count (sample_count), .sample_level (sample_level), .samples (samples),
    .align_pick (sweep_align_pick), .align_ready (align_ready), .align_best (align_best),
    .control (sweep_control), .done (sweep_done),
    .threshold_zero (sweep_threshold_zero), .threshold (sweep_threshold),
    .mon_delay (sweep_mon_delay), .phase_codes (sweep_codes), .codes_valid (sweep_codes_valid)
  );

  // ----------------------------------------------------------------------------
  // Monitor alignment and lag search
  // ----------------------------------------------------------------------------

  vx_lag_search lag_search (
    .clk (clk), .rst_n (rst_n), .clear (engine_reset), .start (lag_start),
    .phase_count (phase_count), .code_settle (code_settle), .timing_samples (timing_samples),
    .lag_samples (lag_samples), .lag_minimum (lag_minimum),
    .samples (samples), .correlation (correlation),
    .align_pick (lag_align_pick), .align_ready (align_ready), .align_best (align_best),
    .control (lag_control), .done (lag_done), .fail (lag_fail),
    .threshold_zero (lag_threshold_zero),
    .offset_write (offset_write), .offset_phase (offset_phase), .offset_value (offset_value),
    .lag (lag_found), .lag_phase (lag_phase), .lag_peak (lag_peak)
  );

  // ----------------------------------------------------------------------------
  // Delay search, adaptation and tracking
  // ----------------------------------------------------------------------------

  logic signed [5:0] weight0, weight1, weight2;
  logic [6:0]        code;

  vx_delay_search delay_search (
    .clk (clk), .rst_n (rst_n), .clear (engine_reset), .start (delay_start_run), .command (command),
    .track_enable (track_enable), .state (state),
    .delay_start (delay_start), .tap0_start (tap0_start), .tap1_start (tap1_start), .tap2_start (tap2_start),
    .phase_count (phase_count), .code_settle (code_settle),
    .delay_first (delay_first), .delay_last (delay_last), .delay_step (delay_step),
    .delay_fine_step (delay_fine_step), .adapt_block (adapt_block), .final_block (final_block),
    .search_rounds (search_rounds), .adapt_rounds (adapt_rounds), .averaged_rounds (averaged_rounds),
    .rail_quarters (rail_quarters), .stride_first (stride_first), .stride_rounds (stride_rounds),
    .step_down (step_down), .count_samples (count_samples), .fine_score_extra (fine_score_extra), .timing_weight (timing_weight),
    .cursor_samples (cursor_samples), .cursor_shift (cursor_shift), .final_extra (final_extra),
    .track_block (track_block), .track_threshold (track_threshold), .track_rounds (track_rounds),
    .samples (samples), .correlation (correlation),
    .control (delay_control), .done (delay_done), .fail (delay_fail),
    .writing (delay_writing), .victim_zero (victim_zero),
    .threshold_dither (delay_threshold_dither),
    .delay_code (code), .tap0 (weight0), .tap1 (weight1), .tap2 (weight2),
    .best_score (best_score), .best_code (best_code), .accepted_codes (accepted_codes)
  );

  // ----------------------------------------------------------------------------
  // Codes
  // ----------------------------------------------------------------------------
  // The timing step sweeps the monitor threshold in a sawtooth of 32 cycles
  // (plus and minus 64 codes at the reset step), so the tap's correlation grows
  // in proportion to its cursor instead of saturating on the largest one.

  logic [4:0]        dither_count;
  logic signed [7:0] dither_level;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) dither_count <= '0;
    else        dither_count <= dither_count + 5'd1;

  assign dither_level = 8'($signed({1'b0, dither_count}) - 6'sd16) <<< dither_shift;

  // Around the data level the adaptation may dither the threshold too, so
  // that the error sign's correlation grows with the residual alike at every
  // phase, whatever the spread of the victim's own ISI there.
  logic signed [9:0] adapt_offset;

  assign adapt_offset = 10'($signed({1'b0, dither_count}) - 6'sd16) <<< (adapt_dither - 2'd1);

  assign writing    = owner == OWNER_SWEEP || owner == OWNER_LAG || (owner == OWNER_DELAY && delay_writing);
  assign delay_code = code;
  assign tap0       = weight0;
  assign tap1       = weight1;
  assign tap2       = weight2;
  assign mon_delay  = (owner == OWNER_SWEEP) ? sweep_mon_delay : phase_codes[phase_now];
  assign lag        = lag_held;

  always_comb begin
    if (owner == OWNER_SWEEP)
      mon_threshold = sweep_threshold_zero ? 8'sd0 : sweep_threshold;
    else if (owner == OWNER_LAG && lag_threshold_zero)
      mon_threshold = '0;
    else if (owner == OWNER_DELAY && delay_threshold_dither)
      mon_threshold = dither_level;
    else if (owner == OWNER_DELAY && sums_level && adapt_dither != 0)
      mon_threshold = clamp8(10'(level[phase_now]) + adapt_offset);
    else
      mon_threshold = level[phase_now];
  end

endmodule
