// ==============================================================================
// vx_model.sv  real-number model of the slice below the logic
// ==============================================================================
`timescale 1ps / 1ps

module vx_model (
  output logic        clk312,
  output logic        clk156,
  output logic [31:0] word,
  output logic [3:0]  mon,
  output logic [31:0] agg_word,

  input  logic [1:0]  ctle_peak,
  input  logic [6:0]  delay_code,
  input  logic [5:0]  tap_w0,
  input  logic [5:0]  tap_w1,
  input  logic [5:0]  tap_w2,
  input  logic [5:0]  victim_code,
  input  logic [4:0]  canceller_code,
  input  logic [7:0]  thr_evp, thr_evn, thr_odp, thr_odn, thr_mnt,
  input  logic [7:0]  thr_evp_b, thr_evn_b, thr_odp_b, thr_odn_b, thr_mnt_b,
  input  logic [6:0]  trim_evp, trim_evn, trim_odp, trim_odn, trim_mnt,
  input  logic [6:0]  trim_evp_b, trim_evn_b, trim_odp_b, trim_odn_b, trim_mnt_b,
  input  logic [6:0]  mon_delay
);

  // ----------------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------------

  localparam int EVP = 0, EVN = 1, ODP = 2, ODN = 3, MNT = 4;
  localparam int HISTORY = 1024;

  localparam int KEYS = 37;

  real   ui_ps, grid_ps, clock_delay_ps, aggressor_delay_ps, aperture_ps, mon_aperture_ps;
  real   victim_t0_ps, next_t0_ps, tap_t0_ps [3];
  real   victim_pulse [], next_pulse [], tap0_pulse [], tap1_pulse [], tap2_pulse [];
  real   delay_ps [128], mon_delay_ps [128], weight_gain [63], victim_gain [63];
  real   tap_ref_delay_code, trim_lsb_mv, thr_lsb_mv, linear_mv, offset_sigma_mv, extracted_peak;
  real   compression_mv [], compression_step_mv;
  real   held_high_mv, held_low_mv, next_scale_high, next_scale_low;
  int    loaded_keys;

  function automatic void store(string key, real values [$]);
    case (key)
      "ui_ps":              ui_ps = values[0];
      "grid_ps":            grid_ps = values[0];
      "clock_delay_ps":     clock_delay_ps = values[0];
      "aggressor_delay_ps": aggressor_delay_ps = values[0];
      "aperture_ps":        aperture_ps = values[0];
      "mon_aperture_ps":    mon_aperture_ps = values[0];
      "victim_t0_ps":       victim_t0_ps = values[0];
      "next_t0_ps":         next_t0_ps = values[0];
      "tap0_t0_ps":         tap_t0_ps[0] = values[0];
      "tap1_t0_ps":         tap_t0_ps[1] = values[0];
      "tap2_t0_ps":         tap_t0_ps[2] = values[0];
      "tap_ref_delay_code": tap_ref_delay_code = values[0];
      "trim_lsb_mv":        trim_lsb_mv = values[0];
      "thr_lsb_mv":         thr_lsb_mv = values[0];
      "linear_mv":          linear_mv = values[0];
      "offset_sigma_mv":    offset_sigma_mv = values[0];
      "ctle_peak":          extracted_peak = values[0];
      "compression_step_mv": compression_step_mv = values[0];
      "held_high_mv":       held_high_mv = values[0];
      "held_low_mv":        held_low_mv = values[0];
      "next_scale_high":    next_scale_high = values[0];
      "next_scale_low":     next_scale_low = values[0];
      "compression_mv":     begin compression_mv = new[values.size()]; foreach (values[i]) compression_mv[i] = values[i]; end
      "victim_pulse":       begin victim_pulse = new[values.size()]; foreach (values[i]) victim_pulse[i] = values[i]; end
      "next_pulse":         begin next_pulse = new[values.size()]; foreach (values[i]) next_pulse[i] = values[i]; end
      "tap0_pulse":         begin tap0_pulse = new[values.size()]; foreach (values[i]) tap0_pulse[i] = values[i]; end
      "tap1_pulse":         begin tap1_pulse = new[values.size()]; foreach (values[i]) tap1_pulse[i] = values[i]; end
      "tap2_pulse":         begin tap2_pulse = new[values.size()]; foreach (values[i]) tap2_pulse[i] = values[i]; end
      "delay_ps":           foreach (delay_ps[i]) delay_ps[i] = values[i];
      "mon_delay_ps":       foreach (mon_delay_ps[i]) mon_delay_ps[i] = values[i];
      "weight_gain":        foreach (weight_gain[i]) weight_gain[i] = values[i];
      "victim_gain":        foreach (victim_gain[i]) victim_gain[i] = values[i];
      "tx_latency_ps", "tap_spacing_ps", "unity_code", "next_high_pulse", "next_low_pulse": ;
      default:              loaded_keys = loaded_keys - 1;
    endcase
    loaded_keys = loaded_keys + 1;
  endfunction

  function automatic void load(string path);
    int    fd, count, found;
    string key, text;
    real   value;
    real   values [$];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "vx_model: cannot open parameter file %s", path);
    loaded_keys = 0;
    while (!$feof(fd)) begin
      found = $fscanf(fd, "%s", key);
      if (found != 1) break;
      if (key.substr(0, 0) == "#") begin
        found = $fgets(text, fd);
        continue;
      end
      found = $fscanf(fd, "%d", count);
      if (found != 1 || count < 1) $fatal(1, "vx_model: %s: bad count after %s", path, key);
      if (key == "corner") begin
        found = $fscanf(fd, "%s", text);
        continue;
      end
      values.delete();
      for (int i = 0; i < count; i++) begin
        found = $fscanf(fd, "%f", value);
        if (found != 1) $fatal(1, "vx_model: %s: %s holds fewer than %0d numbers", path, key, count);
        values.push_back(value);
      end
      if ((key == "delay_ps" || key == "mon_delay_ps") && count != 128)
        $fatal(1, "vx_model: %s holds %0d values, not 128", key, count);
      if ((key == "weight_gain" || key == "victim_gain") && count != 63)
        $fatal(1, "vx_model: %s holds %0d values, not 63", key, count);
      store(key, values);
    end
    $fclose(fd);
    if (loaded_keys != KEYS) $fatal(1, "vx_model: %s holds %0d of the %0d keys", path, loaded_keys, KEYS);
    if (ui_ps != 100.0) $fatal(1, "vx_model: the unit interval must be 100 ps");
    if (compression_mv.size() < 2 || compression_step_mv <= 0.0)
      $fatal(1, "vx_model: %s holds no compression table", path);
  endfunction

  // ----------------------------------------------------------------------------
  // Run settings
  // ----------------------------------------------------------------------------
  // +params=FILE (required), +params_hot=FILE with +hot_at_us=T swaps files in
  // mid-run, +seed=N, +agg_phase_ps=X, +agg_lag=N, +offsets=0|1,
  // +offsetK_mv=X (K = 0..4, evp evn odp odn mnt), +noise_mv=X, +jitter_ps=X,
  // +victim_prbs=7|31, +dump=FILE with +dump_bits=N, +check_from_ns=T,
  // +count_from_us=T (see the README for each).

  string     params_path, hot_path, dump_path;
  real       hot_at_us, agg_phase_ps, noise_mv, jitter_ps;
  real       offset_mv [5];
  int        seed, agg_lag, boundary, victim_order, dump_bits, dump_fd;
  longint    random_state;
  logic      stale = 1'b1;

  function automatic real uniform();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >>> 7);
    random_state = random_state ^ (random_state << 17);
    return (real'(random_state[52:1]) + 0.5) / 4503599627370496.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  initial begin
    real value;
    int  scale;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "vx_model: no +params=FILE");
    load(params_path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    random_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    repeat (8) value = uniform();
    boundary = int'(uniform() * 16.0) % 16;
    if (!$value$plusargs("agg_phase_ps=%f", agg_phase_ps)) agg_phase_ps = aggressor_delay_ps;
    if (!$value$plusargs("agg_lag=%d", agg_lag)) agg_lag = 0;
    if (!$value$plusargs("noise_mv=%f", noise_mv)) noise_mv = 1.0;
    if (!$value$plusargs("jitter_ps=%f", jitter_ps)) jitter_ps = 1.0;
    if (!$value$plusargs("victim_prbs=%d", victim_order)) victim_order = 7;
    if (!$value$plusargs("offsets=%d", scale)) scale = 1;
    foreach (offset_mv[i]) offset_mv[i] = scale * offset_sigma_mv * gaussian();
    if ($value$plusargs("offset0_mv=%f", value)) offset_mv[EVP] = value;
    if ($value$plusargs("offset1_mv=%f", value)) offset_mv[EVN] = value;
    if ($value$plusargs("offset2_mv=%f", value)) offset_mv[ODP] = value;
    if ($value$plusargs("offset3_mv=%f", value)) offset_mv[ODN] = value;
    if ($value$plusargs("offset4_mv=%f", value)) offset_mv[MNT] = value;
    if (!$value$plusargs("dump_bits=%d", dump_bits)) dump_bits = 0;
    if ($value$plusargs("dump=%s", dump_path)) dump_fd = $fopen(dump_path, "w");
    $display("vx_model: boundary %0d, offsets %.3f %.3f %.3f %.3f %.3f mV", boundary,
             offset_mv[0], offset_mv[1], offset_mv[2], offset_mv[3], offset_mv[4]);
    if ($value$plusargs("params_hot=%s", hot_path)) begin
      if (!$value$plusargs("hot_at_us=%f", hot_at_us)) $fatal(1, "vx_model: +params_hot needs +hot_at_us");
      #(hot_at_us * 1.0e6);
      load(hot_path);
      stale = 1'b1;
      $display("vx_model: parameters of %s from %.1f us", hot_path, hot_at_us);
    end
  end

  // ----------------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------------
  // clk156 rises with every second rising edge of clk312.

  initial begin
    clk312 = 1'b0;
    clk156 = 1'b0;
    forever begin
      #1600 clk312 = 1'b1;
      clk156 = ~clk156;
      #1600 clk312 = 1'b0;
    end
  end

  // ----------------------------------------------------------------------------
  // Transmitted bits
  // ----------------------------------------------------------------------------
  // Victim PRBS7 from seed 0x7F and aggressor PRBS31 from seed 0x2545F491, as
  // the lane bench sends them. Bit n is kept at index n mod HISTORY.

  logic        victim_bits    [HISTORY];
  logic        aggressor_bits [HISTORY];
  longint      victim_made, aggressor_made;
  logic [30:0] victim_register, aggressor_register;

  function automatic void make_bits(longint upto);
    logic bit_out;
    while (victim_made <= upto) begin
      if (victim_order == 7) begin
        bit_out = victim_register[6] ^ victim_register[5];
        victim_register = {victim_register[29:0], bit_out} & 31'h7F;
      end else begin
        bit_out = victim_register[30] ^ victim_register[27];
        victim_register = {victim_register[29:0], bit_out};
      end
      victim_bits[int'(victim_made % HISTORY)] = bit_out;
      victim_made++;
    end
    while (aggressor_made <= upto) begin
      bit_out = aggressor_register[30] ^ aggressor_register[27];
      aggressor_register = {aggressor_register[29:0], bit_out};
      aggressor_bits[int'(aggressor_made % HISTORY)] = bit_out;
      aggressor_made++;
    end
  endfunction

  // ----------------------------------------------------------------------------
  // Responses at the sampling instants
  // ----------------------------------------------------------------------------
  // Victim bit n adds victim_pulse(t - n UI) and aggressor bit m adds
  // next_pulse(t - m UI - shift) to the victim path, both at the unity code,
  // and the path passes x_v + c(x_v) x_n through its compression, scaled by
  // victim_gain. The canceller adds sum_K weight_gain(wK) * tapK_pulse(t - m UI
  // - shift - (delay_ps(code) - delay_ps(ref))) through the canceller VGA,
  // where shift moves the aggressor from the extraction's phase to the
  // model's. Decision k is taken at clock_delay + aperture + k UI (monitor:
  // mon_aperture + mon_delay_ps(code) in place of aperture), so each response
  // enters as cursors one UI apart.

  localparam int SPAN = 64;
  localparam int VICTIM = 0, NEXT = 1, CANCELLER = 2;

  typedef struct {
    real value [SPAN];
    real slope [SPAN];
    int  first;
    int  count;
  } cursors_t;

  cursors_t data_cursors [3], monitor_cursors [3];

  // The logic bench reads the aggressor's cursors at the monitor as the
  // victim path passes them with the victim quiet, to place the expected lags.
  cursors_t aggressor_mon;

  function automatic real sampled(real pulse [], real t0, real time_ps);
    real position, fraction;
    int  index;
    position = (time_ps - t0) / grid_ps;
    if (position < 0.0 || position >= real'(pulse.size() - 1)) return 0.0;
    index = int'($floor(position));
    fraction = position - real'(index);
    return pulse[index] + fraction * (pulse[index + 1] - pulse[index]);
  endfunction

  function automatic real shift_ps();
    return agg_phase_ps - aggressor_delay_ps;
  endfunction

  function automatic real line_ps();
    return delay_ps[delay_code] - delay_ps[int'(tap_ref_delay_code)];
  endfunction

  function automatic real response_at(int stream, real time_ps);
    real aligned;
    case (stream)
      VICTIM: return sampled(victim_pulse, victim_t0_ps, time_ps);
      NEXT:   return sampled(next_pulse, next_t0_ps, time_ps - shift_ps());
      default: begin
        aligned = time_ps - shift_ps() - line_ps();
        return victim_gain[canceller_code + 31]
               * (weight_gain[$signed(tap_w0) + 31] * sampled(tap0_pulse, tap_t0_ps[0], aligned)
                  + weight_gain[$signed(tap_w1) + 31] * sampled(tap1_pulse, tap_t0_ps[1], aligned)
                  + weight_gain[$signed(tap_w2) + 31] * sampled(tap2_pulse, tap_t0_ps[2], aligned));
      end
    endcase
  endfunction

  // Cursors past a response's end are zero, so each stream stops at its own
  // last cursor to save time.
  function automatic cursors_t cursors(int stream, real instant, real start_ps, real end_ps);
    cursors_t result;
    real      time_ps;
    result.first = int'($floor((start_ps - instant) / ui_ps)) - 1;
    result.count = int'($floor((end_ps - instant) / ui_ps)) + 2 - result.first;
    if (result.count > SPAN) result.count = SPAN;
    if (result.count < 1) result.count = 1;
    for (int j = 0; j < SPAN; j++) begin
      result.value[j] = 0.0;
      result.slope[j] = 0.0;
    end
    for (int j = 0; j < result.count; j++) begin
      time_ps = instant + real'(result.first + j) * ui_ps;
      result.value[j] = response_at(stream, time_ps);
      result.slope[j] = (response_at(stream, time_ps + 1.0) - response_at(stream, time_ps - 1.0)) / 2.0;
    end
    return result;
  endfunction

  // The aggressor's streams share the window of superpose.py, whose first
  // cursor starts 200 ps ahead of the earliest response.
  function automatic real window_start(int stream);
    real start;
    if (stream == VICTIM) return victim_t0_ps;
    start = next_t0_ps;
    foreach (tap_t0_ps[i]) if (tap_t0_ps[i] < start) start = tap_t0_ps[i];
    return start + shift_ps() - 200.0;
  endfunction

  function automatic real window_end(int stream);
    real finish, line;
    if (stream == VICTIM) return victim_t0_ps + grid_ps * real'(victim_pulse.size());
    finish = next_t0_ps + grid_ps * real'(next_pulse.size());
    line = line_ps();
    if (tap_t0_ps[0] + line + grid_ps * real'(tap0_pulse.size()) > finish)
      finish = tap_t0_ps[0] + line + grid_ps * real'(tap0_pulse.size());
    if (tap_t0_ps[1] + line + grid_ps * real'(tap1_pulse.size()) > finish)
      finish = tap_t0_ps[1] + line + grid_ps * real'(tap1_pulse.size());
    if (tap_t0_ps[2] + line + grid_ps * real'(tap2_pulse.size()) > finish)
      finish = tap_t0_ps[2] + line + grid_ps * real'(tap2_pulse.size());
    return finish + shift_ps();
  endfunction

  // main cursor of the victim: decision k carries victim bit k - main_cursor
  int main_cursor;

  function automatic void update_cursors();
    real data_instant, monitor_instant, largest;
    data_instant = clock_delay_ps + aperture_ps;
    monitor_instant = clock_delay_ps + mon_aperture_ps + mon_delay_ps[mon_delay];
    for (int stream = VICTIM; stream <= CANCELLER; stream++) begin
      data_cursors[stream] = cursors(stream, data_instant, window_start(stream), window_end(stream));
      monitor_cursors[stream] = cursors(stream, monitor_instant, window_start(stream), window_end(stream));
    end
    aggressor_mon = monitor_cursors[CANCELLER];
    for (int j = 0; j < SPAN; j++) begin
      aggressor_mon.value[j] += victim_gain[$signed(victim_code) + 31] * monitor_cursors[NEXT].value[j];
      aggressor_mon.slope[j] += victim_gain[$signed(victim_code) + 31] * monitor_cursors[NEXT].slope[j];
    end
    largest = 0.0;
    for (int j = 0; j < data_cursors[VICTIM].count; j++)
      if (data_cursors[VICTIM].value[j] > largest) begin
        largest = data_cursors[VICTIM].value[j];
        main_cursor = data_cursors[VICTIM].first + j;
      end
  endfunction

  // victim path compression, odd and flat past its table
  function automatic real compressed(real linear);
    real position, fraction, magnitude;
    int  index, last;
    last = compression_mv.size() - 2;
    position = (linear < 0.0 ? -linear : linear) / compression_step_mv;
    index = int'($floor(position));
    if (index > last) index = last;
    fraction = position - real'(index);
    if (fraction > 1.0) fraction = 1.0;
    magnitude = compression_mv[index] + fraction * (compression_mv[index + 1] - compression_mv[index]);
    return linear < 0.0 ? -magnitude : magnitude;
  endfunction

  // scale of the NEXT with the victim path's level, from the held runs
  function automatic real next_scale(real victim_mv);
    if (victim_mv >= 0.0) begin
      if (victim_mv >= held_high_mv) return next_scale_high;
      return 1.0 + (next_scale_high - 1.0) * victim_mv / held_high_mv;
    end
    if (victim_mv <= held_low_mv) return next_scale_low;
    return 1.0 + (next_scale_low - 1.0) * victim_mv / held_low_mv;
  endfunction

  // The sums read the cursor tables in place, because a copy of a table for
  // every decision took about a tenth of a training run.
  function automatic real stream_sum(bit monitor, int stream, longint k, real dt, bit aggressor);
    real    total, value;
    longint n;
    int     first, count;
    first = monitor ? monitor_cursors[stream].first : data_cursors[stream].first;
    count = monitor ? monitor_cursors[stream].count : data_cursors[stream].count;
    total = 0.0;
    for (int j = 0; j < count; j++) begin
      n = k - (first + j);
      value = monitor ? monitor_cursors[stream].value[j] + dt * monitor_cursors[stream].slope[j]
                      : data_cursors[stream].value[j] + dt * data_cursors[stream].slope[j];
      if (aggressor) total += (n < 0 || !aggressor_bits[int'(n % HISTORY)]) ? -value : value;
      else total += (n < 0 || !victim_bits[int'(n % HISTORY)]) ? -value : value;
    end
    return total;
  endfunction

  // A PRBS7 victim repeats every 127 bits, so its sums of the cursor values
  // and of their slopes are kept for each decision modulo 127 once every
  // cursor lies on a sent bit, until the victim's cursors change.
  localparam int PERIOD = 127;

  real victim_values [2][PERIOD], victim_slopes [2][PERIOD];
  bit  victim_known [2][PERIOD];

  function automatic void forget_victim();
    foreach (victim_known[i, j]) victim_known[i][j] = 1'b0;
  endfunction

  function automatic real victim_sum(bit monitor, longint k, real dt);
    int  index, first, count;
    real values, slopes, value, slope;
    first = monitor ? monitor_cursors[VICTIM].first : data_cursors[VICTIM].first;
    count = monitor ? monitor_cursors[VICTIM].count : data_cursors[VICTIM].count;
    if (victim_order != 7 || k - longint'(first + count - 1) < 0) return stream_sum(monitor, VICTIM, k, dt, 1'b0);
    index = int'(k % PERIOD);
    if (!victim_known[monitor][index]) begin
      values = 0.0;
      slopes = 0.0;
      for (int j = 0; j < count; j++) begin
        value = monitor ? monitor_cursors[VICTIM].value[j] : data_cursors[VICTIM].value[j];
        slope = monitor ? monitor_cursors[VICTIM].slope[j] : data_cursors[VICTIM].slope[j];
        if (victim_bits[int'((k - (first + j)) % HISTORY)]) begin
          values += value;
          slopes += slope;
        end else begin
          values -= value;
          slopes -= slope;
        end
      end
      victim_values[monitor][index] = values;
      victim_slopes[monitor][index] = slopes;
      victim_known[monitor][index] = 1'b1;
    end
    return victim_values[monitor][index] + dt * victim_slopes[monitor][index];
  endfunction

  // slicer input in mV at decision k, jittered by dt
  function automatic real slicer_input(longint k, real dt, bit monitor);
    real victim_mv, next_mv, canceller_mv;
    victim_mv = 1.0e3 * victim_sum(monitor, k, dt);
    next_mv = 1.0e3 * stream_sum(monitor, NEXT, k, dt, 1'b1);
    canceller_mv = 1.0e3 * stream_sum(monitor, CANCELLER, k, dt, 1'b1);
    return victim_gain[$signed(victim_code) + 31] * compressed(victim_mv + next_scale(victim_mv) * next_mv)
           + canceller_mv;
  endfunction

  // ----------------------------------------------------------------------------
  // Comparators
  // ----------------------------------------------------------------------------
  // A positive threshold or trim code raises the comparator's threshold.

  function automatic bit compare(real input_mv, int unit, logic [7:0] threshold, logic [6:0] trim);
    return input_mv + offset_mv[unit] - thr_lsb_mv * real'($signed(threshold))
           - trim_lsb_mv * real'($signed(trim)) > 0.0;
  endfunction

  // ----------------------------------------------------------------------------
  // Decisions, word and monitor
  // ----------------------------------------------------------------------------

  longint decision_count;
  longint linear_violations;
  longint bit_errors, bits_compared;
  real    count_from_us;

  initial if (!$value$plusargs("count_from_us=%f", count_from_us)) count_from_us = 1.0e9;
  bit     last_even, last_odd;
  logic [31:0] word_next;
  logic [3:0]  mon_next;
  logic [6:0]  seen_delay, seen_mon_delay;
  logic [5:0]  seen_w0, seen_w1, seen_w2, seen_victim;
  logic [4:0]  seen_canceller;

  initial begin
    victim_made = 0;
    aggressor_made = 0;
    victim_register = 31'h7F;
    aggressor_register = 31'h2545F491;
    decision_count = 0;
    linear_violations = 0;
    bit_errors = 0;
    bits_compared = 0;
    last_even = 1'b0;
    last_odd = 1'b0;
    word = '0;
    mon = '0;
    agg_word = '0;
  end

  always @(posedge clk312) begin
    longint word_index, k;
    real    noise, dt, input_mv;
    bit     decision;

    if (stale || delay_code != seen_delay || mon_delay != seen_mon_delay || tap_w0 != seen_w0
        || tap_w1 != seen_w1 || tap_w2 != seen_w2 || victim_code != seen_victim
        || canceller_code != seen_canceller) begin
      if (stale || mon_delay != seen_mon_delay) forget_victim();
      update_cursors();
      {seen_delay, seen_mon_delay, seen_w0, seen_w1, seen_w2} = {delay_code, mon_delay, tap_w0, tap_w1, tap_w2};
      {seen_victim, seen_canceller} = {victim_code, canceller_code};
      stale = 1'b0;
    end

    word_index = decision_count / 32;
    make_bits((word_index + 2) * 32 + 2 * boundary + agg_lag + 128);
    for (int i = 0; i < 32; i++) begin
      k = word_index * 32 + 2 * boundary + i;
      noise = noise_mv * gaussian();
      dt = jitter_ps * gaussian();
      input_mv = slicer_input(k, dt, 1'b0) + noise;
      if (input_mv > linear_mv || input_mv < -linear_mv) linear_violations++;
      if (k % 2 == 0) begin
        decision = last_odd ? compare(input_mv, EVP, thr_evp, trim_evp) : compare(input_mv, EVN, thr_evn, trim_evn);
        last_even = decision;
      end else begin
        decision = last_even ? compare(input_mv, ODP, thr_odp, trim_odp) : compare(input_mv, ODN, thr_odn, trim_odn);
        last_odd = decision;
      end
      word_next[i] = decision;
      if ($realtime >= count_from_us * 1.0e6 && k >= main_cursor) begin
        bits_compared++;
        if (decision != victim_bits[int'((k - main_cursor) % HISTORY)]) bit_errors++;
      end
      if (i % 8 == 0)
        mon_next[i / 8] = compare(slicer_input(k, jitter_ps * gaussian(), 1'b1) + noise_mv * gaussian(),
                                  MNT, thr_mnt, trim_mnt);
      if (dump_fd != 0 && k < dump_bits)
        $fwrite(dump_fd, "%0d %.6f %0d\n", k, input_mv, decision);
      agg_word[i] <= aggressor_bits[int'((word_index * 32 + i + agg_lag + 2 * HISTORY) % HISTORY)];
    end
    decision_count += 32;
    word <= word_next;
    mon <= mon_next;
  end

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  // The logic's codes are checked from +check_from_ns on (500 ns unless
  // given), so a bench may hold the logic in reset for that long.

  real check_from_ns;

  initial if (!$value$plusargs("check_from_ns=%f", check_from_ns)) check_from_ns = 500.0;

  always @(posedge clk312) if ($realtime >= check_from_ns * 1.0e3) begin
    assert (!$isunknown({delay_code, tap_w0, tap_w1, tap_w2, victim_code, canceller_code, ctle_peak, mon_delay}))
      else $error("vx_model: unknown code");
    assert (!$isunknown({thr_evp, thr_evn, thr_odp, thr_odn, thr_mnt, trim_evp, trim_evn, trim_odp, trim_odn, trim_mnt}))
      else $error("vx_model: unknown threshold or trim");
    assert (tap_w0 != 6'h20 && tap_w1 != 6'h20 && tap_w2 != 6'h20) else $error("vx_model: tap weight -32");
    assert (victim_code != 6'h20) else $error("vx_model: victim code -32");
    assert (int'(ctle_peak) == int'(extracted_peak))
      else $error("vx_model: CTLE code %0d, parameters taken at %0d", ctle_peak, int'(extracted_peak));
    assert ({thr_evp_b, thr_evn_b, thr_odp_b, thr_odn_b, thr_mnt_b} == ~{thr_evp, thr_evn, thr_odp, thr_odn, thr_mnt})
      else $error("vx_model: threshold complement differs");
    assert ({trim_evp_b, trim_evn_b, trim_odp_b, trim_odn_b, trim_mnt_b} == ~{trim_evp, trim_evn, trim_odp, trim_odn, trim_mnt})
      else $error("vx_model: trim complement differs");
  end

  final begin
    $display("vx_model: decisions = %0d", decision_count);
    $display("vx_model: linear_violations = %0d", linear_violations);
    $display("vx_model: errors = %0d of %0d", bit_errors, bits_compared);
    if (dump_fd != 0) $fclose(dump_fd);
  end

endmodule
