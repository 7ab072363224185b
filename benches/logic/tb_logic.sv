// ==============================================================================
// tb_logic.sv  self-checking bench of vx_ctrl around the slice model
// ==============================================================================
`timescale 1ps / 1ps

module tb_logic;

  // ----------------------------------------------------------------------------
  // Model, pattern source and logic
  // ----------------------------------------------------------------------------

  logic        clk312, clk156;
  logic [31:0] model_word, model_agg, pattern_word, pattern_agg, word, agg_word;
  logic [3:0]  model_mon, pattern_mon, mon;
  logic        use_model, rst_n, auto_start;

  logic        psel, penable, pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata, prdata;
  logic        pready, pslverr;

  logic [1:0]  ctle_peak;
  logic [6:0]  delay_code, mon_delay;
  logic [5:0]  tap0, tap1, tap2, victim_code;
  logic [6:0]  mon_trim, mon_trim_b;
  logic [4:0]  canceller_code;
  logic [7:0]  h1, thr0, thr1, thr2, thr3, thr0_b, thr1_b, thr2_b, thr3_b;
  logic [6:0]  trim0, trim1, trim2, trim3, trim0_b, trim1_b, trim2_b, trim3_b;
  logic [7:0]  mon_threshold, mon_threshold_b;
  logic [3:0]  state, status;
  logic        mission, error, prbs_locked;
  logic [63:0] pattern;

  vx_model model (
    .clk312 (clk312), .clk156 (clk156), .word (model_word), .mon (model_mon),
    .agg_word (model_agg),
    .ctle_peak (ctle_peak), .delay_code (delay_code), .tap_w0 (tap0), .tap_w1 (tap1),
    .tap_w2 (tap2), .victim_code (victim_code), .canceller_code (canceller_code),
    .thr_evp (thr0), .thr_evn (thr1), .thr_odp (thr2), .thr_odn (thr3),
    .thr_mnt (mon_threshold),
    .thr_evp_b (thr0_b), .thr_evn_b (thr1_b), .thr_odp_b (thr2_b), .thr_odn_b (thr3_b),
    .thr_mnt_b (mon_threshold_b),
    .trim_evp (trim0), .trim_evn (trim1), .trim_odp (trim2), .trim_odn (trim3),
    .trim_mnt (mon_trim),
    .trim_evp_b (trim0_b), .trim_evn_b (trim1_b), .trim_odp_b (trim2_b), .trim_odn_b (trim3_b),
    .trim_mnt_b (mon_trim_b),
    .mon_delay (mon_delay)
  );

  assign word     = use_model ? model_word : pattern_word;
  assign mon      = use_model ? model_mon  : pattern_mon;
  assign agg_word = use_model ? model_agg  : pattern_agg;

  vx_ctrl dut (.*);

  // ----------------------------------------------------------------------------
  // Register map and states
  // ----------------------------------------------------------------------------

  localparam logic [7:0] A_CONTROL = 8'h00, A_STATUS = 8'h04, A_ANALOG = 8'h08, A_TRIM = 8'h0C;
  localparam logic [7:0] A_MONITOR = 8'h10, A_CANCEL = 8'h14, A_LAG = 8'h18, A_RESULT = 8'h1C;
  localparam logic [7:0] A_TO_RESET = 8'h20, A_TO_BIAS = 8'h24, A_TO_OFFSET = 8'h28;
  localparam logic [7:0] A_TO_LAG = 8'h2C, A_TO_DELAY = 8'h30, A_TO_ADAPT = 8'h34;
  localparam logic [7:0] A_TO_LOCK = 8'h38, A_PHASE = 8'h4C, A_LAGCFG = 8'h48;
  localparam logic [7:0] A_DELAYCFG = 8'h50, A_ADAPT = 8'h54;
  localparam logic [7:0] A_TRAINGAIN = 8'h68, A_ERRORS = 8'h6C, A_BITS_LOW = 8'h70, A_BITS_HIGH = 8'h74;
  localparam logic [7:0] A_CYCLES = 8'h78;

  localparam logic [31:0] CONTROL_DEFAULT = 32'h044;
  localparam logic [31:0] START = 32'h001, RESTART = 32'h002, TRACKING = 32'h004, PRBS31 = 32'h008;
  localparam logic [31:0] CLEAR = 32'h020, CHECKER_ON = 32'h100;

  localparam int S_IDLE = 0, S_RESET = 1, S_BIAS = 2, S_OFFSET = 3, S_LAG = 4, S_DELAY = 5;
  localparam int S_ADAPT = 6, S_LOCK = 7, S_MISSION = 8, S_ERROR = 9;
  localparam int OFFSET_FAIL = 10;

  // ----------------------------------------------------------------------------
  // APB master, driven on falling edges
  // ----------------------------------------------------------------------------

  `include "apb_master.svh"

  // ----------------------------------------------------------------------------
  // Pattern source: PRBS words with injected errors, monitor bits that tag
  // their data bits (mon[j] is the inverted parity of word bits 8j..8j+7)
  // ----------------------------------------------------------------------------

  logic [30:0] pattern_history;
  logic        pattern_long, pattern_zero;
  int          inject_left, injected;

  function automatic logic [31:0] next_pattern(inout logic [30:0] history, input logic long_sequence);
    logic [31:0] bits;
    logic        bit_out;
    for (int i = 0; i < 32; i++) begin
      bit_out = long_sequence ? history[30] ^ history[27] : history[6] ^ history[5];
      history = {history[29:0], bit_out};
      bits[i] = bit_out;
    end
    return bits;
  endfunction

  always @(posedge clk312) begin
    logic [31:0] bits;
    int          position;
    bits = next_pattern(pattern_history, pattern_long);
    if (pattern_zero) bits = '0;
    if (inject_left > 0 && $urandom_range(0, 3) == 0) begin
      position = $urandom_range(0, 31);
      bits[position] = !bits[position];
      inject_left--;
      injected++;
    end
    pattern_word <= bits;
    for (int j = 0; j < 4; j++) pattern_mon[j] <= ~^bits[8 * j +: 8];
    pattern_agg <= $urandom();
  end

  // ----------------------------------------------------------------------------
  // Case bookkeeping
  // ----------------------------------------------------------------------------

  string case_name;
  int    misses, seed, h1_code;

  logic [7:0] timeout_addresses [7] = '{8'h20, 8'h24, 8'h28, 8'h2C, 8'h30, 8'h34, 8'h38};
  string      timeout_names [7]     = '{"reset_timeout", "bias_timeout", "offset_timeout", "lag_timeout",
                                        "delay_timeout", "adapt_timeout", "lock_timeout"};

  // largest weight magnitude from the tap adaptation on. The tap timing
  // drives the timing weight with the victim at zero gain, and the taps
  // follow the victim code one cycle late, so a weight counts only after
  // two cycles with the victim on.
  int largest_weight;
  bit victim_was_on;

  function automatic int magnitude(input logic [5:0] code);
    return ($signed(code) < 0) ? -int'($signed(code)) : int'($signed(code));
  endfunction

  always @(posedge clk156) begin
    if (int'(state) >= S_ADAPT && int'(state) <= S_MISSION && victim_code != 0 && victim_was_on) begin
      if (magnitude(tap0) > largest_weight) largest_weight = magnitude(tap0);
      if (magnitude(tap1) > largest_weight) largest_weight = magnitude(tap1);
      if (magnitude(tap2) > largest_weight) largest_weight = magnitude(tap2);
    end
    victim_was_on = victim_code != 0;
  end

  bit    entered_mission;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      misses++;
      $display("check FAIL %s", what);
    end else begin
      $display("check pass %s", what);
    end
  endtask

  always @(posedge clk156) if (mission) entered_mission = 1'b1;

  task automatic wait_state(input int target, input int limit_cycles, output bit reached);
    reached = 1'b0;
    for (int i = 0; i < limit_cycles; i++) begin
      @(posedge clk156);
      if (int'(state) == target) begin
        reached = 1'b1;
        break;
      end
      if (int'(state) == S_ERROR) break;
    end
  endtask

  // +h1=N, +victim_code=N and +canceller_code=N set the ANALOG register as
  // the host sets it from the extraction, +train_code=N sets TRAINGAIN, and
  // +writeK=AADDDDDDDD (K = 0..7, hex address and data) writes any register.
  task automatic write_codes();
    int          victim, canceller, train_code;
    logic [39:0] write;
    if (!$value$plusargs("h1=%d", h1_code)) h1_code = 7;
    if (!$value$plusargs("victim_code=%d", victim)) victim = 18;
    if (!$value$plusargs("canceller_code=%d", canceller)) canceller = 18;
    apb_write(A_ANALOG, {8'(h1_code), 3'd0, 5'(canceller), 2'd0, 6'(victim), 8'h03});
    if ($value$plusargs("train_code=%d", train_code)) apb_write(A_TRAINGAIN, 32'h100 | 32'(train_code[4:0]));
    for (int k = 0; k < 8; k++)
      if ($value$plusargs($sformatf("write%0d=%%h", k), write)) apb_write(write[39:32], write[31:0]);
  endtask

  task automatic reset_logic();
    int extra;
    rst_n = 1'b0;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0;
    repeat (4) @(posedge clk156);
    // the gearbox start state follows the seed
    extra = seed % 2;
    repeat (extra) @(posedge clk312);
    #200 rst_n = 1'b1;
    repeat (4) @(posedge clk156);
  endtask

  // ----------------------------------------------------------------------------
  // Cases without the model
  // ----------------------------------------------------------------------------

  task automatic case_prbs(input bit long_sequence);
    logic [31:0] value, errors, bits_low;
    bit          reached;
    pattern_long = long_sequence;
    reset_logic();
    apb_write(A_CONTROL, CONTROL_DEFAULT | CHECKER_ON | (long_sequence ? PRBS31 : 0));
    for (int i = 0; i < 400 && !prbs_locked; i++) @(posedge clk156);
    check(prbs_locked, "checker locks");
    apb_write(A_CONTROL, CONTROL_DEFAULT | CHECKER_ON | CLEAR | (long_sequence ? PRBS31 : 0));
    repeat (20) @(posedge clk156);
    injected = 0;
    inject_left = 25;
    repeat (2000) @(posedge clk156);
    check(inject_left == 0, "every error injected");
    apb_read(A_ERRORS, errors);
    apb_read(A_BITS_LOW, bits_low);
    $display("result injected = %0d", injected);
    $display("result counted = %0d", errors);
    $display("result bits = %0d", bits_low);
    check(errors == injected, "error count equals injected errors");
    check(bits_low % 64 == 0 && bits_low >= 64 * 2000 && bits_low <= 64 * 2030, "bit count");
    check(prbs_locked, "checker stays locked through single errors");
  endtask

  task automatic case_gearbox_monitor();
    logic [31:0] errors, bits_low;
    int          monitor_bits, wrong;
    pattern_long = 1'b1;
    reset_logic();
    apb_write(A_CONTROL, CONTROL_DEFAULT | CHECKER_ON | PRBS31);
    for (int i = 0; i < 400 && !prbs_locked; i++) @(posedge clk156);
    apb_write(A_CONTROL, CONTROL_DEFAULT | CHECKER_ON | CLEAR | PRBS31);
    monitor_bits = 0;
    wrong = 0;
    repeat (3000) begin
      @(posedge clk156);
      #1;
      for (int j = 0; j < 8; j++) begin
        monitor_bits++;
        if (dut.mon8[j] != ~^dut.data[8 * j +: 8]) wrong++;
      end
    end
    apb_read(A_ERRORS, errors);
    apb_read(A_BITS_LOW, bits_low);
    $display("result monitor_bits = %0d", monitor_bits);
    $display("result monitor_mistagged = %0d", wrong);
    $display("result data_errors = %0d", errors);
    $display("result bits = %0d", bits_low);
    check(prbs_locked, "checker locks on the gearbox output");
    check(wrong == 0, "each monitor bit beside its data bit");
    check(errors == 0 && bits_low > 64 * 2900, "no monitor bit in the checked data");
  endtask

  task automatic expect_error(input int expected, input string what);
    bit reached;
    wait_state(S_ERROR, 400000, reached);
    $display("result %s_status = %0d", what, status);
    check(reached && int'(status) == expected, {what, " stops in the error state with its status"});
  endtask

  task automatic case_timeouts_early();
    pattern_zero = 1'b1;
    reset_logic();
    apb_write(A_TO_RESET, 0);
    apb_write(A_CONTROL, CONTROL_DEFAULT | START);
    expect_error(S_RESET, "reset_timeout");
    apb_write(A_TO_RESET, 4);
    apb_write(A_TO_BIAS, 0);
    apb_write(A_CONTROL, CONTROL_DEFAULT | RESTART);
    apb_write(A_CONTROL, CONTROL_DEFAULT | START);
    expect_error(S_BIAS, "bias_timeout");
    // a silent slice gives the trim search no decisions
    apb_write(A_TO_BIAS, 8);
    apb_write(A_CONTROL, CONTROL_DEFAULT | RESTART);
    apb_write(A_CONTROL, CONTROL_DEFAULT | START);
    expect_error(S_OFFSET, "offset_timeout");
    check(!entered_mission, "never in mission");
  endtask

  // ----------------------------------------------------------------------------
  // Cases around the model
  // ----------------------------------------------------------------------------

  task automatic report_codes();
    logic [31:0] value;
    apb_read(A_LAG, value);
    $display("result lag = %0d", $signed(value[7:0]));
    $display("result lag_peak = %0d", value[31:16]);
    apb_read(A_RESULT, value);
    $display("result best_score = %0d", value[15:0]);
    $display("result accepted_codes = %0d", value[30:24]);
    $display("result delay_code = %0d", delay_code);
    $display("result taps = %0d %0d %0d", $signed(tap0), $signed(tap1), $signed(tap2));
    $display("result trims = %0d %0d %0d %0d %0d", $signed(trim0), $signed(trim1), $signed(trim2),
             $signed(trim3), $signed(mon_trim));
    $display("result mon_threshold = %0d", $signed(mon_threshold));
    $display("result boundary = %0d", model.boundary);
  endtask

  task automatic case_calibration(input bit expect_fail);
    bit          reached;
    real         residual, worst, entered_us;
    logic [31:0] limit;
    reset_logic();
    apb_write(A_CONTROL, CONTROL_DEFAULT | START);
    if (expect_fail) begin
      expect_error(OFFSET_FAIL, "calibration");
      $display("result fail_unit = %0d", dut.fail_unit);
      $display("result offsets_mv = %.2f %.2f %.2f %.2f %.2f", model.offset_mv[0], model.offset_mv[1],
               model.offset_mv[2], model.offset_mv[3], model.offset_mv[4]);
      check(!entered_mission, "never in mission");
      return;
    end
    wait_state(S_OFFSET, 2000, reached);
    entered_us = $realtime / 1.0e6;
    wait_state(S_LAG, 200000, reached);
    check(reached, "calibration done inside its time-out");
    $display("result calibration_us = %.2f", $realtime / 1.0e6 - entered_us);
    apb_read(A_TO_OFFSET, limit);
    $display("result offset_timeout_us = %.2f", 64.0 * 6.4e-3 * real'(limit[15:0]));
    worst = 0.0;
    for (int unit = 0; unit < 5; unit++) begin
      logic [6:0] code;
      code = (unit == 0) ? trim0 : (unit == 1) ? trim1 : (unit == 2) ? trim2 : (unit == 3) ? trim3 : mon_trim;
      residual = model.offset_mv[unit] - model.trim_lsb_mv * real'($signed(code));
      $display("result unit%0d_offset_mv = %.3f", unit, model.offset_mv[unit]);
      $display("result unit%0d_trim = %0d", unit, $signed(code));
      $display("result unit%0d_residual_mv = %.3f", unit, residual);
      if (residual < 0) residual = -residual;
      if (residual > worst) worst = residual;
    end
    $display("result worst_residual_mv = %.3f", worst);
    check(worst <= 1.5 * model.trim_lsb_mv, "every residual offset within 1.5 trim LSB");
  endtask

  task automatic case_bringup(input int stop_state, input int run_us);
    real         hot_at_us;
    int          pinned_code;
    bit          reached;
    logic [31:0] value, errors, bits_low;
    reset_logic();
    write_codes();
    // one candidate code, no coarse or fine steps
    if ($value$plusargs("delay_code=%d", pinned_code))
      apb_write(A_DELAYCFG, {8'd0, 4'd0, 4'd0, 1'b0, 7'(pinned_code), 1'b0, 7'(pinned_code)});
    // +quick_lag halves the phase sweep and quarters the lag groups, for
    // cases that judge the delay search and the weights
    if ($test$plusargs("quick_lag")) begin
      apb_write(A_LAGCFG, {16'd24, 11'd0, 5'd7});
      apb_write(A_PHASE, {8'd10, 2'd0, 2'd3, 1'b0, 3'd6, 1'b0, 7'd17, 1'b0, 7'd0});
    end
    apb_write(A_CONTROL, CONTROL_DEFAULT | START);
    wait_state(stop_state, 400000, reached);
    if (!reached) begin
      $display("result state = %0d", state);
      $display("result status = %0d", status);
    end
    check(reached, $sformatf("reaches state %0d", stop_state));
    apb_read(A_CYCLES, value);
    $display("result train_us = %.1f", real'(value) * 6.4e-3);
    report_codes();
    if (stop_state > S_LAG) check_lag();
    $display("result mission_entry_us = %.1f", $realtime / 1.0e6);
    if (reached && stop_state == S_MISSION) begin
      // with a parameter swap, errors count from 50 us after it
      if ($value$plusargs("hot_at_us=%f", hot_at_us)) begin
        while ($realtime < (hot_at_us + 50.0) * 1.0e6) @(posedge clk156);
        report_codes();
      end
      apb_write(A_CONTROL, CONTROL_DEFAULT | CLEAR);
      repeat (run_us * 156) @(posedge clk156);
      apb_read(A_ERRORS, errors);
      apb_read(A_BITS_LOW, bits_low);
      $display("result errors = %0d", errors);
      $display("result bits = %0d", bits_low);
      report_codes();
      $display("result largest_weight = %0d", largest_weight);
      check(errors == 0 && bits_low > 0, "no PRBS error in mission");
    end
  endtask

  // Lags at which the model's NEXT cursors at the monitor reach half their
  // largest magnitude, read at each phase of the lag search.
  int  expected_lags [8][$];
  bit  lags_taken [8];

  always @(posedge clk156) begin
    int phase;
    phase = int'(dut.trainer.lag_search.control.phase);
    if (use_model && !lags_taken[phase] && int'(state) == S_LAG && int'(dut.trainer.lag_search.step) == 5) begin
      real largest, value;
      largest = 0.0;
      for (int j = 0; j < 64; j++) begin
        value = model.aggressor_mon.value[j];
        if (value < 0) value = -value;
        if (value > largest) largest = value;
      end
      for (int j = 0; j < 64; j++) begin
        value = model.aggressor_mon.value[j];
        if (value < 0) value = -value;
        if (value >= 0.5 * largest)
          expected_lags[phase].push_back(model.aggressor_mon.first + j + model.agg_lag - 2 * model.boundary);
      end
      lags_taken[phase] = 1'b1;
    end
  end

  always @(posedge clk156)
    if (int'(dut.trainer.phase_sweep.step) == 10)
      $display("trace phases %0d %0d %0d %0d %0d %0d spread %0d to %0d over %0d codes, UI %0d found %0d at %.1f us",
               dut.trainer.phase_sweep.codes[0], dut.trainer.phase_sweep.codes[1], dut.trainer.phase_sweep.codes[2],
               dut.trainer.phase_sweep.codes[3], dut.trainer.phase_sweep.codes[4], dut.trainer.phase_sweep.codes[5],
               dut.trainer.phase_sweep.spread_low, dut.trainer.phase_sweep.spread_high, dut.trainer.phase_sweep.points,
               dut.trainer.phase_sweep.ui_length, dut.trainer.phase_sweep.found, $realtime / 1.0e6);

  always @(posedge clk156)
    if (int'(dut.trainer.delay_search.step) == 16)
      $display("trace code %0d score %0d taps %0d %0d %0d at %.1f us", dut.trainer.delay_search.code,
               dut.trainer.delay_search.energy, $signed(tap0), $signed(tap1), $signed(tap2),
               $realtime / 1.0e6);

  // +trace_code=N prints the cursor vectors and every weight step at code N
  int trace_code = -1;
  initial if (!$value$plusargs("trace_code=%d", trace_code)) trace_code = -1;

  always @(posedge clk156)
    if (trace_code >= 0 && int'(dut.trainer.delay_search.code) == trace_code) begin
      if (int'(dut.trainer.delay_search.step) == 5)
        for (int p = 0; p < 6; p++)
          for (int k = 0; k < 3; k++)
            $display("trace cursor phase %0d tap %0d: %0d %0d %0d %0d %0d %0d %0d %0d %0d", p, k,
                     dut.trainer.delay_search.cursor[k][p][0], dut.trainer.delay_search.cursor[k][p][1],
                     dut.trainer.delay_search.cursor[k][p][2], dut.trainer.delay_search.cursor[k][p][3],
                     dut.trainer.delay_search.cursor[k][p][4], dut.trainer.delay_search.cursor[k][p][5],
                     dut.trainer.delay_search.cursor[k][p][6], dut.trainer.delay_search.cursor[k][p][7],
                     dut.trainer.delay_search.cursor[k][p][8]);
      if (int'(dut.trainer.delay_search.step) == 10)
        $display("trace step phase %0d corr %0d %0d %0d %0d %0d %0d %0d %0d %0d gradient %0d %0d %0d taps %0d %0d %0d",
                 dut.trainer.delay_search.phase,
                 dut.trainer.delay_search.snapshot[0], dut.trainer.delay_search.snapshot[1],
                 dut.trainer.delay_search.snapshot[2], dut.trainer.delay_search.snapshot[3],
                 dut.trainer.delay_search.snapshot[4], dut.trainer.delay_search.snapshot[5],
                 dut.trainer.delay_search.snapshot[6], dut.trainer.delay_search.snapshot[7],
                 dut.trainer.delay_search.snapshot[8],
                 dut.trainer.delay_search.gradient[0], dut.trainer.delay_search.gradient[1],
                 dut.trainer.delay_search.gradient[2], $signed(tap0), $signed(tap1), $signed(tap2));
    end

  always @(posedge clk156)
    if (dut.sequencer.entered)
      $display("trace state %0d at %.1f us", state, $realtime / 1.0e6);

  task automatic check_lag();
    logic [31:0] value;
    int          found, phase;
    bit          hit;
    apb_read(A_LAG, value);
    found = int'($signed(value[7:0]));
    phase = int'(value[10:8]);
    hit = 1'b0;
    foreach (expected_lags[phase][i]) if (expected_lags[phase][i] == found) hit = 1'b1;
    $display("result lag_found = %0d", found);
    $display("result lag_phase = %0d", phase);
    $display("result lag_expected = %p", expected_lags[phase]);
    check(lags_taken[phase] && hit, "lag on a main NEXT cursor");
  endtask

  // NEXT cursors at every code of the monitor phase sweep before any
  // training, for the bench to place the lag at the ends of the search window
  task automatic case_probe();
    logic [31:0] phase, monitor;
    real         largest, value;
    reset_logic();
    apb_read(A_PHASE, phase);
    apb_read(A_MONITOR, monitor);
    $display("result boundary = %0d", model.boundary);
    for (int code = int'(phase[6:0]); code <= 127; code += 1 << int'(phase[21:20])) begin
      apb_write(A_MONITOR, {monitor[31:23], 7'(code), monitor[15:0]});
      repeat (8) @(posedge clk156);
      largest = 0.0;
      for (int j = 0; j < 64; j++) begin
        value = model.aggressor_mon.value[j];
        if (value < 0) value = -value;
        if (value > largest) largest = value;
      end
      for (int j = 0; j < 64; j++) begin
        value = model.aggressor_mon.value[j];
        if (value < 0) value = -value;
        if (value >= 0.5 * largest)
          $display("result probe_lag = %0d", model.aggressor_mon.first + j - 2 * model.boundary);
      end
    end
  endtask

  // a short training: one candidate code, few rounds, a coarse sweep and
  // short lag groups, enough to reach mission on the typical parameters
  task automatic short_training();
    apb_write(A_DELAYCFG, {8'd0, 4'd0, 4'd0, 1'b0, 7'd96, 1'b0, 7'd96});
    apb_write(A_ADAPT, {4'd6, 4'd0, 4'd1, 8'd2, 8'd1, 4'd6});
    apb_write(A_LAGCFG, {16'd24, 11'd0, 5'd7});
    apb_write(A_PHASE, {8'd10, 2'd0, 2'd3, 1'b0, 3'd6, 1'b0, 7'd17, 1'b0, 7'd0});
  endtask

  task automatic case_timeouts_training();
    logic [31:0] saved;
    reset_logic();
    write_codes();
    short_training();
    for (int i = 3; i < 6; i++) begin
      apb_read(timeout_addresses[i], saved);
      apb_write(timeout_addresses[i], 1);
      apb_write(A_CONTROL, CONTROL_DEFAULT | START);
      expect_error(i + 1, timeout_names[i]);
      apb_write(timeout_addresses[i], saved);
      apb_write(A_CONTROL, CONTROL_DEFAULT | RESTART);
    end
    // a checker expecting PRBS31 never locks on the PRBS7 victim
    apb_write(A_CONTROL, CONTROL_DEFAULT | PRBS31 | START);
    expect_error(S_LOCK, "lock_timeout");
    check(!entered_mission, "never in mission");
  endtask

  // Design review R24: after a time-out in each bring-up state, a restart and
  // a new start must reach mission.
  task automatic case_restart();
    logic [31:0] saved;
    bit          reached;
    reset_logic();
    write_codes();
    short_training();
    foreach (timeout_addresses[i]) begin
      apb_read(timeout_addresses[i], saved);
      apb_write(timeout_addresses[i], 0);
      apb_write(A_CONTROL, CONTROL_DEFAULT | START);
      expect_error(i + 1, timeout_names[i]);
      apb_write(timeout_addresses[i], saved);
      apb_write(A_CONTROL, CONTROL_DEFAULT | RESTART);
      repeat (4) @(posedge clk156);
      check(int'(state) == S_IDLE && !dut.cal_busy && !dut.train_writing,
            {"restart after the ", timeout_names[i], " leaves every engine idle"});
      apb_write(A_CONTROL, CONTROL_DEFAULT | START);
      wait_state(S_MISSION, 400000, reached);
      $display("result %s_restart_state = %0d at %.1f us", timeout_names[i], state, $realtime / 1.0e6);
      check(reached, {"mission after the ", timeout_names[i], " and a restart"});
      apb_write(A_CONTROL, CONTROL_DEFAULT | RESTART);
      repeat (4) @(posedge clk156);
    end
  endtask

  // Design review R24: with tracking off, canceller codes written by hand in
  // mission stay in place.
  task automatic case_hand_write();
    logic [31:0] value, written;
    bit          reached;
    reset_logic();
    write_codes();
    short_training();
    apb_write(A_CONTROL, (CONTROL_DEFAULT & ~TRACKING) | START);
    wait_state(S_MISSION, 400000, reached);
    check(reached, "reaches mission with tracking off");
    apb_read(A_CANCEL, value);
    written = {2'b0, 6'(-3), 2'b0, 6'd9, 2'b0, 6'(-5), 1'b0, 7'(int'(value[6:0]) ^ 7'd5)};
    apb_write(A_CANCEL, written);
    repeat (20 * 156) @(posedge clk156);
    apb_read(A_CANCEL, value);
    $display("result written = %08h", written);
    $display("result held = %08h", value);
    check(value == written, "canceller register holds the hand-written codes");
    check(delay_code == written[6:0] && $signed(tap0) == -5 && $signed(tap1) == 9 && $signed(tap2) == -3,
          "canceller codes at the slice follow the register");
    check(int'(state) == S_MISSION, "stays in mission");
    // tracking then starts from the codes written by hand
    apb_write(A_CONTROL, CONTROL_DEFAULT);
    repeat (3) @(posedge clk156);
    check(delay_code == written[6:0], "tracking starts from the hand-written delay code");
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  initial begin
    int stop_state, run_us;
    misses = 0;
    entered_mission = 1'b0;
    foreach (lags_taken[i]) lags_taken[i] = 1'b0;
    pattern_history = '1;
    pattern_long = 1'b0;
    pattern_zero = 1'b0;
    inject_left = 0;
    injected = 0;
    auto_start = 1'b0;
    // an edge on rst_n resets the logic before the model's first clock edge
    rst_n = 1'b1;
    #100 rst_n = 1'b0;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_logic: no +case=NAME");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("stop_state=%d", stop_state)) stop_state = S_MISSION;
    if (!$value$plusargs("run_us=%d", run_us)) run_us = 50;
    largest_weight = 0;
    void'($urandom(seed));
    use_model = !(case_name inside {"prbs7", "prbs31", "gearbox_monitor", "timeouts_early"});

    case (case_name)
      "prbs7":              case_prbs(1'b0);
      "prbs31":             case_prbs(1'b1);
      "gearbox_monitor":    case_gearbox_monitor();
      "timeouts_early":     case_timeouts_early();
      "calibration":        case_calibration(1'b0);
      "calibration_fail":   case_calibration(1'b1);
      "bringup":            case_bringup(stop_state, run_us);
      "probe":              case_probe();
      "timeouts_training":  case_timeouts_training();
      "restart":            case_restart();
      "hand_write":         case_hand_write();
      default: begin
        misses++;
        $display("check FAIL unknown case %s", case_name);
      end
    endcase

    $display("case %s %s misses = %0d", case_name, misses == 0 ? "PASS" : "FAIL", misses);
    $finish;
  end

endmodule
