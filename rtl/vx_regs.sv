// ==============================================================================
// vx_regs.sv  APB register block and analog code outputs
// ==============================================================================

module vx_regs (
  input  logic               clk,
  input  logic               rst_n,

  // APB
  input  logic               psel,
  input  logic               penable,
  input  logic               pwrite,
  input  logic [7:0]         paddr,
  input  logic [31:0]        pwdata,
  output logic [31:0]        prdata,
  output logic               pready,
  output logic               pslverr,

  // controls
  output logic               start,
  output logic               restart,
  output logic               track_enable,
  output logic               prbs31,
  output logic               prbs_invert,
  output logic               counter_clear,
  output logic               generator_enable,
  output logic               checker_on,

  // limits
  output logic [15:0]        timeout_reset,
  output logic [15:0]        timeout_bias,
  output logic [15:0]        timeout_offset,
  output logic [15:0]        timeout_lag,
  output logic [15:0]        timeout_delay,
  output logic [15:0]        timeout_adapt,
  output logic [15:0]        timeout_lock,
  output logic [7:0]         reset_cycles,
  output logic [15:0]        bias_settle,
  output logic [7:0]         cal_decisions,
  output logic [7:0]         cal_settle,
  output logic signed [7:0]  level_start,
  output logic [3:0]         level_block,
  output logic [4:0]         lag_samples,
  output logic [15:0]        lag_minimum,
  output logic [6:0]         sweep_first,
  output logic [1:0]         sweep_shift,
  output logic [6:0]         phase_spacing,
  output logic [2:0]         phase_count,
  output logic [7:0]         code_settle,
  output logic [6:0]         delay_first,
  output logic [6:0]         delay_last,
  output logic [3:0]         delay_step,
  output logic [3:0]         delay_fine_step,
  output logic [3:0]         adapt_block,
  output logic [3:0]         final_block,
  output logic [7:0]         search_rounds,
  output logic [7:0]         adapt_rounds,
  output logic [3:0]         averaged_rounds,
  output logic [3:0]         final_extra,
  output logic [3:0]         rail_quarters,
  output logic [1:0]         stride_first,
  output logic [3:0]         step_down,
  output logic [3:0]         stride_rounds,
  output logic [4:0]         count_samples,
  output logic [3:0]         fine_score_extra,
  output logic [4:0]         timing_samples,
  output logic [4:0]         timing_weight,
  output logic [4:0]         cursor_samples,
  output logic [3:0]         cursor_shift,
  output logic [1:0]         dither_shift,
  output logic [1:0]         adapt_dither,
  output logic [15:0]        lock_words,
  output logic [3:0]         track_block,
  output logic [3:0]         track_threshold,
  output logic [15:0]        track_rounds,

  // status
  input  logic [3:0]         state,
  input  logic [3:0]         status,
  input  logic [2:0]         fail_unit,
  input  logic               prbs_locked,
  input  logic               even_parity,
  input  logic signed [7:0]  lag,
  input  logic [2:0]         lag_phase,
  input  logic [15:0]        lag_peak,
  input  logic [15:0]        best_score,
  input  logic [6:0]         best_code,
  input  logic [6:0]         accepted_codes,
  input  logic [31:0]        prbs_errors,
  input  logic [47:0]        prbs_bits,
  input  logic [31:0]        train_cycles,

  // hardware writes of the trained codes
  input  logic               hw_trim_write,
  input  logic signed [6:0]  hw_trim0,
  input  logic signed [6:0]  hw_trim1,
  input  logic signed [6:0]  hw_trim2,
  input  logic signed [6:0]  hw_trim3,
  input  logic signed [6:0]  hw_trim4,
  input  logic               hw_canceller_write,
  input  logic [6:0]         hw_delay_code,
  input  logic signed [5:0]  hw_tap0,
  input  logic signed [5:0]  hw_tap1,
  input  logic signed [5:0]  hw_tap2,
  input  logic               hw_monitor_write,
  input  logic signed [7:0]  hw_mon_threshold,
  input  logic [6:0]         hw_mon_delay,

  // overrides during calibration and tap timing
  input  logic               force_victim_zero,
  input  logic               force_monitor_zero,
  input  logic               force_thresholds,
  input  logic signed [7:0]  force_thr0,
  input  logic signed [7:0]  force_thr1,
  input  logic signed [7:0]  force_thr2,
  input  logic signed [7:0]  force_thr3,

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
  output logic [6:0]         mon_delay
);

  // ----------------------------------------------------------------------------
  // Address map
  // ----------------------------------------------------------------------------

  localparam logic [7:0] A_CONTROL   = 8'h00, A_STATUS   = 8'h04, A_ANALOG  = 8'h08;
  localparam logic [7:0] A_TRIM      = 8'h0C, A_MONITOR  = 8'h10, A_CANCEL  = 8'h14;
  localparam logic [7:0] A_LAG       = 8'h18, A_RESULT   = 8'h1C;
  localparam logic [7:0] A_TO_RESET  = 8'h20, A_TO_BIAS  = 8'h24, A_TO_OFFSET = 8'h28;
  localparam logic [7:0] A_TO_LAG    = 8'h2C, A_TO_DELAY = 8'h30, A_TO_ADAPT  = 8'h34;
  localparam logic [7:0] A_TO_LOCK   = 8'h38, A_BRINGUP  = 8'h3C, A_CAL       = 8'h40;
  localparam logic [7:0] A_LEVEL     = 8'h44, A_LAGCFG   = 8'h48, A_PHASE     = 8'h4C;
  localparam logic [7:0] A_DELAYCFG  = 8'h50, A_ADAPT    = 8'h54, A_SELECT    = 8'h58;
  localparam logic [7:0] A_TIMING    = 8'h5C, A_LOCKCFG  = 8'h60, A_TRACK     = 8'h64;
  localparam logic [7:0] A_TRAINGAIN = 8'h68, A_ERRORS   = 8'h6C, A_BITS_LOW  = 8'h70;
  localparam logic [7:0] A_BITS_HIGH = 8'h74, A_CYCLES   = 8'h78;

  // ----------------------------------------------------------------------------
  // Storage
  // ----------------------------------------------------------------------------

  logic [8:0]  control;
  logic [31:0] analog, trims, monitor, canceller;
  logic [15:0] to_reset, to_bias, to_offset, to_lag, to_delay, to_adapt, to_lock;
  logic [31:0] bringup, cal, level, lagcfg, phase, delaycfg, adapt, select, timing;
  logic [31:0] lockcfg, track;
  logic [8:0]  traingain;
  logic        write;

  assign write   = psel && penable && pwrite;
  assign pready  = 1'b1;

  always_comb begin
    case (paddr)
      A_CONTROL, A_STATUS, A_ANALOG, A_TRIM, A_MONITOR, A_CANCEL, A_LAG, A_RESULT,
      A_TO_RESET, A_TO_BIAS, A_TO_OFFSET, A_TO_LAG, A_TO_DELAY, A_TO_ADAPT, A_TO_LOCK,
      A_BRINGUP, A_CAL, A_LEVEL, A_LAGCFG, A_PHASE, A_DELAYCFG, A_ADAPT, A_SELECT,
      A_TIMING, A_LOCKCFG, A_TRACK, A_TRAINGAIN, A_ERRORS, A_BITS_LOW, A_BITS_HIGH,
      A_CYCLES: pslverr = 1'b0;
      default:  pslverr = psel && penable;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control   <= 9'h044;
      analog    <= {8'sd7, 3'b0, 5'd18, 2'b0, 6'sd18, 6'b0, 2'd3};
      trims     <= '0;
      monitor   <= {9'b0, 7'd64, 8'sd0, 1'b0, 7'sd0};
      canceller <= {25'b0, 7'd64};
      to_reset  <= 16'd4;
      to_bias   <= 16'd8;
      to_offset <= 16'd128;
      to_lag    <= 16'd720;
      to_delay  <= 16'd1260;
      to_adapt  <= 16'd280;
      to_lock   <= 16'd40;
      bringup   <= {16'd156, 8'd0, 8'd16};
      cal       <= {16'd0, 8'd16, 8'd64};
      level     <= {8'd0, 8'd8, 4'd0, 4'd3, 8'sd60};
      lagcfg    <= {16'd24, 11'd0, 5'd9};
      phase     <= {8'd10, 2'd0, 2'd2, 1'b0, 3'd6, 1'b0, 7'd17, 1'b0, 7'd0};
      delaycfg  <= {8'd0, 4'd2, 4'd8, 1'b0, 7'd127, 1'b0, 7'd0};
      adapt     <= {4'd7, 4'd2, 4'd2, 8'd16, 8'd3, 4'd6};
      select    <= {4'd4, 4'd2, 4'd1, 2'd0, 2'd0, 3'd0, 5'd7, 4'd0, 4'd0};
      timing    <= {2'd2, 2'd2, 4'd3, 3'd0, 5'd8, 3'd0, 5'd31, 3'd0, 5'd6};
      lockcfg   <= {16'd0, 16'd64};
      track     <= {16'd4, 4'd0, 4'd2, 4'd0, 4'd7};
      traingain <= '0;
    end else begin
      // start, restart and counter clear are pulses
      control[1:0] <= 2'b00;
      control[5]   <= 1'b0;

      if (write) begin
        case (paddr)
          A_CONTROL:   control   <= pwdata[8:0];
          A_ANALOG:    analog    <= pwdata;
          A_TRIM:      trims     <= pwdata;
          A_MONITOR:   monitor   <= pwdata;
          A_CANCEL:    canceller <= pwdata;
          A_TO_RESET:  to_reset  <= pwdata[15:0];
          A_TO_BIAS:   to_bias   <= pwdata[15:0];
          A_TO_OFFSET: to_offset <= pwdata[15:0];
          A_TO_LAG:    to_lag    <= pwdata[15:0];
          A_TO_DELAY:  to_delay  <= pwdata[15:0];
          A_TO_ADAPT:  to_adapt  <= pwdata[15:0];
          A_TO_LOCK:   to_lock   <= pwdata[15:0];
          A_BRINGUP:   bringup   <= pwdata;
          A_CAL:       cal       <= pwdata;
          A_LEVEL:     level     <= pwdata;
          A_LAGCFG:    lagcfg    <= pwdata;
          A_PHASE:     phase     <= pwdata;
          A_DELAYCFG:  delaycfg  <= pwdata;
          A_ADAPT:     adapt     <= pwdata;
          A_SELECT:    select    <= pwdata;
          A_TIMING:    timing    <= pwdata;
          A_LOCKCFG:   lockcfg   <= pwdata;
          A_TRACK:     track     <= pwdata;
          A_TRAINGAIN: traingain <= pwdata[8:0];
          default: ;
        endcase
      end

      // the engines win over a write in the same cycle
      if (hw_trim_write) begin
        trims        <= {1'b0, hw_trim3, 1'b0, hw_trim2, 1'b0, hw_trim1, 1'b0, hw_trim0};
        monitor[6:0] <= hw_trim4;
      end
      if (hw_canceller_write)
        canceller <= {2'b0, hw_tap2, 2'b0, hw_tap1, 2'b0, hw_tap0, 1'b0, hw_delay_code};
      if (hw_monitor_write) begin
        monitor[15:8]  <= hw_mon_threshold;
        monitor[22:16] <= hw_mon_delay;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Read back
  // ----------------------------------------------------------------------------

  always_comb begin
    case (paddr)
      A_CONTROL:   prdata = {23'd0, control};
      A_STATUS:    prdata = {16'd0, even_parity, prbs_locked, state == 4'd9, state == 4'd8,
                             1'b0, fail_unit, status, state};
      A_ANALOG:    prdata = analog;
      A_TRIM:      prdata = trims;
      A_MONITOR:   prdata = monitor;
      A_CANCEL:    prdata = canceller;
      A_LAG:       prdata = {lag_peak, 5'd0, lag_phase, lag};
      A_RESULT:    prdata = {1'b0, accepted_codes, 1'b0, best_code, best_score};
      A_TO_RESET:  prdata = {16'd0, to_reset};
      A_TO_BIAS:   prdata = {16'd0, to_bias};
      A_TO_OFFSET: prdata = {16'd0, to_offset};
      A_TO_LAG:    prdata = {16'd0, to_lag};
      A_TO_DELAY:  prdata = {16'd0, to_delay};
      A_TO_ADAPT:  prdata = {16'd0, to_adapt};
      A_TO_LOCK:   prdata = {16'd0, to_lock};
      A_BRINGUP:   prdata = bringup;
      A_CAL:       prdata = cal;
      A_LEVEL:     prdata = level;
      A_LAGCFG:    prdata = lagcfg;
      A_PHASE:     prdata = phase;
      A_DELAYCFG:  prdata = delaycfg;
      A_ADAPT:     prdata = adapt;
      A_SELECT:    prdata = select;
      A_TIMING:    prdata = timing;
      A_LOCKCFG:   prdata = lockcfg;
      A_TRACK:     prdata = track;
      A_TRAINGAIN: prdata = {23'd0, traingain};
      A_ERRORS:    prdata = prbs_errors;
      A_BITS_LOW:  prdata = prbs_bits[31:0];
      A_BITS_HIGH: prdata = {16'd0, prbs_bits[47:32]};
      A_CYCLES:    prdata = train_cycles;
      default:     prdata = 32'd0;
    endcase
  end

  // ----------------------------------------------------------------------------
  // Fields
  // ----------------------------------------------------------------------------

  assign start            = control[0];
  assign restart          = control[1];
  assign track_enable     = control[2];
  assign prbs31           = control[3];
  assign prbs_invert      = control[4];
  assign counter_clear    = control[5];
  assign generator_enable = control[6];
  assign checker_on       = control[8];

  assign timeout_reset    = to_reset;
  assign timeout_bias     = to_bias;
  assign timeout_offset   = to_offset;
  assign timeout_lag      = to_lag;
  assign timeout_delay    = to_delay;
  assign timeout_adapt    = to_adapt;
  assign timeout_lock     = to_lock;
  assign reset_cycles     = bringup[7:0];
  assign bias_settle      = bringup[31:16];
  assign cal_decisions    = cal[7:0];
  assign cal_settle       = cal[15:8];
  assign level_start      = level[7:0];
  assign level_block      = level[11:8];
  assign lag_samples      = lagcfg[4:0];
  assign lag_minimum      = lagcfg[31:16];
  assign sweep_first      = phase[6:0];
  assign phase_spacing    = phase[14:8];
  assign sweep_shift      = phase[21:20];
  assign phase_count      = phase[18:16];
  assign code_settle      = phase[31:24];
  assign delay_first      = delaycfg[6:0];
  assign delay_last       = delaycfg[14:8];
  assign delay_step       = delaycfg[19:16];
  assign delay_fine_step  = delaycfg[23:20];
  assign adapt_block      = adapt[3:0];
  assign search_rounds    = adapt[11:4];
  assign adapt_rounds     = adapt[19:12];
  assign averaged_rounds  = adapt[23:20];
  assign final_extra      = adapt[27:24];
  assign final_block      = adapt[31:28];
  assign rail_quarters    = select[7:4];
  assign count_samples    = select[12:8];
  assign stride_first     = select[17:16];
  assign stride_rounds    = select[23:20];
  assign fine_score_extra = select[27:24];
  assign step_down        = select[31:28];
  assign timing_samples   = timing[4:0];
  assign timing_weight    = timing[12:8];
  assign cursor_samples   = timing[20:16];
  assign cursor_shift     = timing[27:24];
  assign dither_shift     = timing[29:28];
  assign adapt_dither     = timing[31:30];
  assign lock_words       = lockcfg[15:0];
  assign track_block      = track[3:0];
  assign track_threshold  = track[11:8];
  assign track_rounds     = track[31:16];

  // ----------------------------------------------------------------------------
  // Codes and their complements
  // ----------------------------------------------------------------------------
  // -h1 of -128 does not exist, so it is held at 127. A weight of -32 is
  // never driven, because the transistors take sign and magnitude.

  function automatic logic signed [5:0] weight(input logic [5:0] value);
    return (value == 6'b100000) ? -6'sd31 : value;
  endfunction

  logic signed [7:0] minus_h1;

  assign ctle_peak      = analog[1:0];
  assign victim_code    = force_victim_zero ? 6'sd0 : weight(analog[13:8]);
  // The delay search and the adaptation may run the canceller VGA at its own
  // code, so that weights trained against the compressed NEXT of the active
  // victim fit the quiet NEXT at the ANALOG code.
  assign canceller_code = (traingain[8] && (state == 4'd5 || state == 4'd6)) ? traingain[4:0] : analog[20:16];
  assign h1             = analog[31:24];
  assign minus_h1       = (h1 == -8'sd128) ? 8'sd127 : -h1;

  assign thr0 = force_thresholds ? force_thr0 : h1;
  assign thr1 = force_thresholds ? force_thr1 : minus_h1;
  assign thr2 = force_thresholds ? force_thr2 : h1;
  assign thr3 = force_thresholds ? force_thr3 : minus_h1;

  assign trim0 = trims[6:0];
  assign trim1 = trims[14:8];
  assign trim2 = trims[22:16];
  assign trim3 = trims[30:24];

  assign mon_trim      = monitor[6:0];
  assign mon_threshold = force_monitor_zero ? 8'sd0 : monitor[15:8];
  assign mon_delay     = monitor[22:16];

  assign delay_code = canceller[6:0];
  assign tap0       = weight(canceller[13:8]);
  assign tap1       = weight(canceller[21:16]);
  assign tap2       = weight(canceller[29:24]);

  assign thr0_b          = ~thr0;
  assign thr1_b          = ~thr1;
  assign thr2_b          = ~thr2;
  assign thr3_b          = ~thr3;
  assign trim0_b         = ~trim0;
  assign trim1_b         = ~trim1;
  assign trim2_b         = ~trim2;
  assign trim3_b         = ~trim3;
  assign mon_threshold_b = ~mon_threshold;
  assign mon_trim_b      = ~mon_trim;

endmodule
