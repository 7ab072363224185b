// ==============================================================================
// vx_canceller_pkg.sv  run codes and shared state of the trainer
// ==============================================================================

package vx_canceller_pkg;

  localparam int LAGS    = 9;     // lags of one correlation group
  localparam int OFFSETS = 16;    // data bits a monitor sample may belong to
  localparam int PHASES  = 8;     // monitor phases held
  localparam int TAPS    = 3;

  // ----------------------------------------------------------------------------
  // Run codes of the sequencer
  // ----------------------------------------------------------------------------

  localparam logic [2:0] RUN_NONE  = 3'd0;
  localparam logic [2:0] RUN_LAG   = 3'd1;
  localparam logic [2:0] RUN_DELAY = 3'd2;
  localparam logic [2:0] RUN_ADAPT = 3'd3;
  localparam logic [2:0] RUN_TRACK = 3'd4;

  // ----------------------------------------------------------------------------
  // Sample masks
  // ----------------------------------------------------------------------------

  localparam logic [1:0] MASK_ALL     = 2'd0;   // every monitor sample
  localparam logic [1:0] MASK_PATTERN = 2'd1;   // a one between a zero and a one (phase sweep)
  localparam logic [1:0] MASK_ERROR   = 2'd2;   // a one after a one (error sign)

  // ----------------------------------------------------------------------------
  // Shared state
  // ----------------------------------------------------------------------------
  // The phase sweep writes the phase codes, the lag search the monitor offsets
  // and the lag, and the delay search reads all of them.

  typedef struct packed {
    logic [PHASES-1:0][6:0] phase_code;
    logic [PHASES-1:0][3:0] monitor_offset;
    logic signed [7:0]      lag;
  } train_state_t;

  // control of the shared sample path by the engine that runs
  typedef struct packed {
    logic [1:0]        mask;
    logic [2:0]        phase;
    logic signed [7:0] base;              // lag of the first correlation
    logic [3:0]        pattern_offset;    // data bit of the sweep's samples
    logic              pattern_late;      // sweep pattern: zero before, one after
    logic              clear;             // clears the sums below
    logic              correlate;         // adds this cycle's lag correlations
    logic              align;             // adds this cycle's alignment counts
    logic              level;             // tracks the data level of the phase
  } sample_control_t;

  typedef logic [LAGS-1:0][15:0] correlations_t;

  // cycles from the operands of vx_multiply to its product
  function automatic int multiply_latency(input int b);
    return 1 + $clog2((b + 1) / 2);
  endfunction   // two's complement elements

endpackage
