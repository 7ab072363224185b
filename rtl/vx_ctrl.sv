// ==============================================================================
// vx_ctrl.sv  top level of the Vanext slice logic
// ==============================================================================

module vx_ctrl (
  input  logic               clk312,
  input  logic               clk156,
  input  logic               rst_n,
  input  logic               auto_start,

  // APB, on clk156
  input  logic               psel,
  input  logic               penable,
  input  logic               pwrite,
  input  logic [7:0]         paddr,
  input  logic [31:0]        pwdata,
  output logic [31:0]        prdata,
  output logic               pready,
  output logic               pslverr,

  // slice, on clk312
  input  logic [31:0]        word,
  input  logic [3:0]         mon,
  input  logic [31:0]        agg_word,

  // codes
  output logic [1:0]         ctle_peak,
  output logic [6:0]         delay_code,
  output logic signed [5:0]  tap0,
  output logic signed [5:0]  tap1,
  output logic signed [5:0]  tap2,
  output logic signed [5:0]  victim_code,
  output logic [4:0]         canceller_code,
  output logic signed [7:0]  h1,
  output logic signed [7:0]  thr0,
  output logic signed [7:0]  thr1,
  output logic signed [7:0]  thr2,
  output logic signed [7:0]  thr3,
  output logic [7:0]         thr0_b,
  output logic [7:0]         thr1_b,
  output logic [7:0]         thr2_b,
  output logic [7:0]         thr3_b,
  output logic signed [6:0]  trim0,
  output logic signed [6:0]  trim1,
  output logic signed [6:0]  trim2,
  output logic signed [6:0]  trim3,
  output logic [6:0]         trim0_b,
  output logic [6:0]         trim1_b,
  output logic [6:0]         trim2_b,
  output logic [6:0]         trim3_b,
  output logic signed [7:0]  mon_threshold,
  output logic [7:0]         mon_threshold_b,
  output logic signed [6:0]  mon_trim,
  output logic [6:0]         mon_trim_b,
  output logic [6:0]         mon_delay,

  // status
  output logic [3:0]         state,
  output logic [3:0]         status,
  output logic               mission,
  output logic               error,
  output logic               prbs_locked,
  output logic [63:0]        pattern
);

  // ----------------------------------------------------------------------------
  // Reset synchronisers
  // ----------------------------------------------------------------------------

  // The stages hold "in reset" as ones, so zero-initialised simulators see
  // an edge on the local resets when rst_n falls.

  logic [1:0] hold156, hold312;
  logic       rst156_n, rst312_n;

  always_ff @(posedge clk156 or negedge rst_n)
    if (!rst_n) hold156 <= 2'b11;
    else        hold156 <= {hold156[0], 1'b0};

  always_ff @(posedge clk312 or negedge rst_n)
    if (!rst_n) hold312 <= 2'b11;
    else        hold312 <= {hold312[0], 1'b0};

  assign rst156_n = !hold156[1];
  assign rst312_n = !hold312[1];

  // ----------------------------------------------------------------------------
  // Gearbox
  // ----------------------------------------------------------------------------

  logic [63:0] data, agg;
  logic [7:0]  mon8;

  vx_gearbox gearbox (
    .clk312 (clk312), .rst312_n (rst312_n), .clk156 (clk156), .rst156_n (rst156_n),
    .word (word), .mon (mon), .agg_word (agg_word),
    .data (data), .mon8 (mon8), .agg (agg)
  );

  // ----------------------------------------------------------------------------
  // Register block
  // ----------------------------------------------------------------------------

  logic               start, restart, track_enable, prbs31, prbs_invert, counter_clear;
  logic               generator_enable, checker_on;
  logic [15:0]        timeout_reset, timeout_bias, timeout_offset, timeout_lag;
  logic [15:0]        timeout_delay, timeout_adapt, timeout_lock;
  logic [7:0]         reset_cycles, cal_decisions, cal_settle, code_settle;
  logic [15:0]        bias_settle, lag_minimum, lock_words, track_rounds;
  logic signed [7:0]  level_start;
  logic [3:0]         level_block, delay_step, delay_fine_step, adapt_block, final_block, rail_quarters;
  logic [3:0]         stride_rounds, averaged_rounds, cursor_shift, step_down, final_extra;
  logic [3:0]         fine_score_extra;
  logic [1:0]         sweep_shift, stride_first, dither_shift, adapt_dither;
  logic [3:0]         track_block, track_threshold;
  logic [4:0]         lag_samples, count_samples, timing_samples, timing_weight, cursor_samples;
  logic [2:0]         lag_phase, phase_count;
  logic [6:0]         sweep_first, phase_spacing, delay_first, delay_last;
  logic [7:0]         search_rounds, adapt_rounds;

  logic [2:0]         fail_unit;
  logic               even_offset;
  logic signed [7:0]  lag;
  logic [15:0]        lag_peak, best_score;
  logic [6:0]         best_code, accepted_codes;
  logic [31:0]        prbs_errors, train_cycles;
  logic [47:0]        prbs_bits;

  logic               cal_busy, trim_write, canceller_write, monitor_write;
  logic signed [6:0]  cal_trim0, cal_trim1, cal_trim2, cal_trim3, cal_trim4;
  logic               train_writing, train_victim_zero;
  logic [6:0]         train_delay_code, train_mon_delay;
  logic signed [5:0]  train_tap0, train_tap1, train_tap2;
  logic signed [7:0]  train_mon_threshold;
  logic               engine_reset, cal_forcing, force_thresholds;
  logic signed [7:0]  force_thr0, force_thr1, force_thr2, force_thr3;

  vx_regs regs (
    .clk (clk156), .rst_n (rst156_n),
    .psel (psel), .penable (penable), .pwrite (pwrite), .paddr (paddr), .pwdata (pwdata),
    .prdata (prdata), .pready (pready), .pslverr (pslverr),
    .start (start), .restart (restart), .track_enable (track_enable), .prbs31 (prbs31),
    .prbs_invert (prbs_invert), .counter_clear (counter_clear),
    .generator_enable (generator_enable),
    .checker_on (checker_on),
    .timeout_reset (timeout_reset), .timeout_bias (timeout_bias),
    .timeout_offset (timeout_offset), .timeout_lag (timeout_lag),
    .timeout_delay (timeout_delay), .timeout_adapt (timeout_adapt),
    .timeout_lock (timeout_lock), .reset_cycles (reset_cycles), .bias_settle (bias_settle),
    .cal_decisions (cal_decisions), .cal_settle (cal_settle), .level_start (level_start),
    .level_block (level_block), .lag_samples (lag_samples),
    .lag_minimum (lag_minimum), .sweep_first (sweep_first), .sweep_shift (sweep_shift),
    .phase_spacing (phase_spacing), .phase_count (phase_count), .code_settle (code_settle),
    .delay_first (delay_first), .delay_last (delay_last), .delay_step (delay_step),
    .delay_fine_step (delay_fine_step), .adapt_block (adapt_block), .final_block (final_block),
    .search_rounds (search_rounds), .adapt_rounds (adapt_rounds),
    .averaged_rounds (averaged_rounds), .final_extra (final_extra), .rail_quarters (rail_quarters),
    .stride_first (stride_first), .stride_rounds (stride_rounds), .step_down (step_down),
    .count_samples (count_samples), .fine_score_extra (fine_score_extra), .timing_samples (timing_samples),
    .timing_weight (timing_weight), .cursor_samples (cursor_samples), .cursor_shift (cursor_shift),
    .dither_shift (dither_shift), .adapt_dither (adapt_dither), .lock_words (lock_words), .track_block (track_block),
    .track_threshold (track_threshold), .track_rounds (track_rounds),
    .state (state), .status (status), .fail_unit (fail_unit), .prbs_locked (prbs_locked),
    .even_parity (even_offset), .lag (lag), .lag_phase (lag_phase), .lag_peak (lag_peak),
    .best_score (best_score), .best_code (best_code), .accepted_codes (accepted_codes),
    .prbs_errors (prbs_errors), .prbs_bits (prbs_bits), .train_cycles (train_cycles),
    .hw_trim_write (trim_write), .hw_trim0 (cal_trim0), .hw_trim1 (cal_trim1),
    .hw_trim2 (cal_trim2), .hw_trim3 (cal_trim3), .hw_trim4 (cal_trim4),
    .hw_canceller_write (canceller_write),
    .hw_delay_code (engine_reset ? delay_code : train_delay_code),
    .hw_tap0 (engine_reset ? 6'sd0 : train_tap0),
    .hw_tap1 (engine_reset ? 6'sd0 : train_tap1),
    .hw_tap2 (engine_reset ? 6'sd0 : train_tap2),
    .hw_monitor_write (monitor_write),
    .hw_mon_threshold (engine_reset ? level_start : train_mon_threshold),
    .hw_mon_delay (engine_reset ? sweep_first : train_mon_delay),
    .force_victim_zero (cal_forcing || train_victim_zero),
    .force_monitor_zero (cal_forcing),
    .force_thresholds (force_thresholds),
    .force_thr0 (force_thr0), .force_thr1 (force_thr1),
    .force_thr2 (force_thr2), .force_thr3 (force_thr3),
    .ctle_peak (ctle_peak), .delay_code (delay_code), .tap0 (tap0), .tap1 (tap1),
    .tap2 (tap2), .victim_code (victim_code), .canceller_code (canceller_code), .h1 (h1),
    .thr0 (thr0), .thr1 (thr1), .thr2 (thr2), .thr3 (thr3),
    .thr0_b (thr0_b), .thr1_b (thr1_b), .thr2_b (thr2_b), .thr3_b (thr3_b),
    .trim0 (trim0), .trim1 (trim1), .trim2 (trim2), .trim3 (trim3),
    .trim0_b (trim0_b), .trim1_b (trim1_b), .trim2_b (trim2_b), .trim3_b (trim3_b),
    .mon_threshold (mon_threshold), .mon_threshold_b (mon_threshold_b),
    .mon_trim (mon_trim), .mon_trim_b (mon_trim_b), .mon_delay (mon_delay)
  );

  // ----------------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------------

  logic       cal_request, cal_done, cal_fail, cal_started;
  logic       train_start, train_done, train_fail;
  logic [2:0] train_command;
  logic       check_enable;

  vx_seq sequencer (
    .clk (clk156), .rst_n (rst156_n), .auto_start (auto_start), .start (start),
    .restart (restart),
    .timeout_reset (timeout_reset), .timeout_bias (timeout_bias),
    .timeout_offset (timeout_offset), .timeout_lag (timeout_lag),
    .timeout_delay (timeout_delay), .timeout_adapt (timeout_adapt),
    .timeout_lock (timeout_lock), .reset_cycles (reset_cycles), .bias_settle (bias_settle),
    .cal_done (cal_done && cal_started), .cal_fail (cal_fail && cal_started),
    .train_done (train_done), .train_fail (train_fail), .prbs_locked (prbs_locked),
    .state (state), .status (status), .engine_reset (engine_reset),
    .cal_start (cal_request), .train_start (train_start), .train_command (train_command),
    .check_enable (check_enable), .train_cycles (train_cycles)
  );

  assign mission = state == 4'd8;
  assign error   = state == 4'd9;

  // ----------------------------------------------------------------------------
  // Offset calibration
  // ----------------------------------------------------------------------------
  // The word boundary may fall on either parity, so the even comparators are
  // found first: with the even pair forced to 0 and the odd pair to 1 the
  // even bits read 0. The other three DFE comparators are then forced so that
  // the one under test is selected on every bit of its parity: all three to 1
  // for a p comparator, all three to 0 for an n comparator. Forcing only the
  // other pair can lock the DFE into the parity that never selects it.

  localparam logic signed [7:0] DECIDE_ZERO = 8'sd127, DECIDE_ONE = -8'sd128;

  logic [1:0]  parity_step;
  logic [7:0]  parity_wait;
  logic        cal_go;
  logic [2:0]  unit;
  logic [63:0] previous, position_mask, selected;
  logic        last_bit;
  logic [6:0]  sample_count, sample_ones, even_ones;

  function automatic logic [6:0] ones64(input logic [63:0] value);
    logic [6:0] count;
    count = '0;
    for (int k = 0; k < 64; k++) count = count + 7'(value[k]);
    return count;
  endfunction

  always_ff @(posedge clk156 or negedge rst156_n) begin
    if (!rst156_n) begin
      parity_step <= '0;
      parity_wait <= '0;
      cal_go      <= 1'b0;
      cal_started <= 1'b0;
      even_offset <= 1'b0;
      last_bit    <= 1'b0;
    end else begin
      cal_go   <= 1'b0;
      last_bit <= data[63];
      if (engine_reset) begin
        parity_step <= '0;
        cal_started <= 1'b0;
      end else begin
        case (parity_step)
          2'd0: if (cal_request) begin
            parity_step <= 2'd1;
            parity_wait <= cal_settle;
          end
          2'd1: if (parity_wait == 0) parity_step <= 2'd2;
                else parity_wait <= parity_wait - 8'd1;
          2'd2: begin
            even_offset <= even_ones > 7'd16;
            parity_step <= 2'd3;
            cal_go      <= 1'b1;
            cal_started <= 1'b1;
          end
          default: if (cal_request) begin
            parity_step <= 2'd1;
            parity_wait <= cal_settle;
            cal_started <= 1'b0;
          end
        endcase
      end
    end
  end

  always_comb begin
    even_ones = '0;
    for (int k = 0; k < 64; k += 2) even_ones = even_ones + 7'(data[k]);
  end

  assign previous = {data[62:0], last_bit};

  always_comb begin
    for (int k = 0; k < 64; k++) begin
      position_mask[k] = ((k % 2 == 1) == even_offset) == (unit < 3'd2);
      selected[k]      = position_mask[k] && (previous[k] == (unit == 3'd0 || unit == 3'd2));
    end
  end

  // the selected decisions and then their counts are registered, two cycles
  // inside the settle time after each step
  logic [63:0] selected_held, ones_held;
  logic        monitor_held;

  always_ff @(posedge clk156 or negedge rst156_n) begin
    if (!rst156_n) begin
      selected_held <= '0;
      ones_held     <= '0;
      monitor_held  <= 1'b0;
      sample_count  <= '0;
      sample_ones   <= '0;
    end else begin
      selected_held <= (unit == 3'd4) ? 64'hFF : selected;
      ones_held     <= (unit == 3'd4) ? {56'd0, mon8} : selected & data;
      monitor_held  <= unit == 3'd4;
      sample_count  <= monitor_held ? 7'd8 : ones64(selected_held);
      sample_ones   <= ones64(ones_held);
    end
  end

  vx_offset_cal offset_cal (
    .clk (clk156), .rst_n (rst156_n), .clear (engine_reset), .start (cal_go),
    .decisions (cal_decisions), .settle (cal_settle),
    .sample_valid (1'b1), .sample_count (sample_count), .sample_ones (sample_ones),
    .unit (unit), .busy (cal_busy), .done (cal_done), .fail (cal_fail), .fail_unit (fail_unit),
    .trim0 (cal_trim0), .trim1 (cal_trim1), .trim2 (cal_trim2), .trim3 (cal_trim3),
    .trim4 (cal_trim4)
  );

  assign cal_forcing      = parity_step == 2'd1 || parity_step == 2'd2 || cal_busy || cal_go;
  assign force_thresholds = cal_forcing;
  assign trim_write       = cal_busy;

  always_comb begin
    force_thr0 = DECIDE_ZERO;
    force_thr1 = DECIDE_ZERO;
    force_thr2 = DECIDE_ONE;
    force_thr3 = DECIDE_ONE;
    if (parity_step == 2'd3) begin
      case (unit)
        3'd0: {force_thr0, force_thr1, force_thr2, force_thr3} = {8'sd0, DECIDE_ONE, DECIDE_ONE, DECIDE_ONE};
        3'd1: {force_thr0, force_thr1, force_thr2, force_thr3} = {DECIDE_ZERO, 8'sd0, DECIDE_ZERO, DECIDE_ZERO};
        3'd2: {force_thr0, force_thr1, force_thr2, force_thr3} = {DECIDE_ONE, DECIDE_ONE, 8'sd0, DECIDE_ONE};
        3'd3: {force_thr0, force_thr1, force_thr2, force_thr3} = {DECIDE_ZERO, DECIDE_ZERO, DECIDE_ZERO, 8'sd0};
        default: ;
      endcase
    end
  end

  // ----------------------------------------------------------------------------
  // Canceller training
  // ----------------------------------------------------------------------------

  vx_canceller_train trainer (
    .clk (clk156), .rst_n (rst156_n), .engine_reset (engine_reset),
    .start (train_start), .command (train_command), .track_enable (track_enable),
    .data (data), .mon8 (mon8), .agg (agg),
    .delay_start (delay_code), .tap0_start (tap0), .tap1_start (tap1), .tap2_start (tap2),
    .level_start (level_start), .level_block (level_block),
    .lag_samples (lag_samples), .lag_minimum (lag_minimum),
    .sweep_first (sweep_first), .sweep_shift (sweep_shift),
    .phase_spacing (phase_spacing), .phase_count (phase_count), .code_settle (code_settle),
    .delay_first (delay_first), .delay_last (delay_last), .delay_step (delay_step),
    .delay_fine_step (delay_fine_step), .adapt_block (adapt_block), .final_block (final_block),
    .search_rounds (search_rounds), .adapt_rounds (adapt_rounds), .averaged_rounds (averaged_rounds),
    .rail_quarters (rail_quarters), .stride_first (stride_first), .stride_rounds (stride_rounds),
    .step_down (step_down), .count_samples (count_samples), .fine_score_extra (fine_score_extra), .timing_samples (timing_samples),
    .timing_weight (timing_weight), .cursor_samples (cursor_samples), .cursor_shift (cursor_shift),
    .final_extra (final_extra), .dither_shift (dither_shift), .adapt_dither (adapt_dither), .track_block (track_block), .track_threshold (track_threshold), .track_rounds (track_rounds),
    .done (train_done), .fail (train_fail), .writing (train_writing),
    .victim_zero (train_victim_zero), .delay_code (train_delay_code),
    .tap0 (train_tap0), .tap1 (train_tap1), .tap2 (train_tap2),
    .mon_threshold (train_mon_threshold), .mon_delay (train_mon_delay),
    .lag (lag), .lag_phase (lag_phase), .lag_peak (lag_peak),
    .best_score (best_score), .best_code (best_code), .accepted_codes (accepted_codes)
  );

  // codes set by hand stay while no engine runs
  assign canceller_write = train_writing || state == 4'd1;
  assign monitor_write   = train_writing || state == 4'd1;

  // ----------------------------------------------------------------------------
  // PRBS generator and checker
  // ----------------------------------------------------------------------------

  vx_prbs prbs (
    .clk (clk156), .rst_n (rst156_n), .prbs31 (prbs31), .invert (prbs_invert),
    .gen_enable (generator_enable), .gen_word (pattern),
    .check_enable (check_enable || checker_on), .data (data), .lock_words (lock_words),
    .clear (counter_clear || state == 4'd1), .locked (prbs_locked),
    .errors (prbs_errors), .bits (prbs_bits)
  );

endmodule
