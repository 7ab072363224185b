// ==============================================================================
// tb_model.sv  logic trained on the slice model, codes and errors
// ==============================================================================
`timescale 1ps / 1ps

module tb_model;

  logic        clk312, clk156, rst_n, auto_start;
  logic [31:0] word, agg_word;
  logic [3:0]  mon;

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

  // ----------------------------------------------------------------------------
  // Canceller codes seen by the model
  // ----------------------------------------------------------------------------
  // +hold_delay=N with +hold_w0..2=W holds the model's canceller codes while
  // the logic runs, for the bench's check of the model's equations.

  logic        hold;
  int          hold_delay, hold_w [3];
  logic [6:0]  model_delay;
  logic [5:0]  model_tap0, model_tap1, model_tap2;

  initial begin
    hold = $value$plusargs("hold_delay=%d", hold_delay);
    foreach (hold_w[k]) hold_w[k] = 0;
    void'($value$plusargs("hold_w0=%d", hold_w[0]));
    void'($value$plusargs("hold_w1=%d", hold_w[1]));
    void'($value$plusargs("hold_w2=%d", hold_w[2]));
  end

  assign model_delay = hold ? 7'(hold_delay) : delay_code;
  assign model_tap0  = hold ? 6'(hold_w[0]) : tap0;
  assign model_tap1  = hold ? 6'(hold_w[1]) : tap1;
  assign model_tap2  = hold ? 6'(hold_w[2]) : tap2;

  vx_model model (
    .clk312 (clk312), .clk156 (clk156), .word (word), .mon (mon), .agg_word (agg_word),
    .ctle_peak (ctle_peak), .delay_code (model_delay), .tap_w0 (model_tap0), .tap_w1 (model_tap1),
    .tap_w2 (model_tap2), .victim_code (victim_code), .canceller_code (canceller_code),
    .thr_evp (thr0), .thr_evn (thr1), .thr_odp (thr2), .thr_odn (thr3), .thr_mnt (mon_threshold),
    .thr_evp_b (thr0_b), .thr_evn_b (thr1_b), .thr_odp_b (thr2_b), .thr_odn_b (thr3_b),
    .thr_mnt_b (mon_threshold_b),
    .trim_evp (trim0), .trim_evn (trim1), .trim_odp (trim2), .trim_odn (trim3), .trim_mnt (mon_trim),
    .trim_evp_b (trim0_b), .trim_evn_b (trim1_b), .trim_odp_b (trim2_b), .trim_odn_b (trim3_b),
    .trim_mnt_b (mon_trim_b),
    .mon_delay (mon_delay)
  );

  vx_ctrl logic_top (.*);

  // ----------------------------------------------------------------------------
  // APB access
  // ----------------------------------------------------------------------------

  localparam logic [7:0] A_CONTROL = 8'h00, A_ANALOG = 8'h08, A_ERRORS = 8'h6C, A_BITS_LOW = 8'h70;
  localparam logic [7:0] A_TRAINGAIN = 8'h68, A_CYCLES = 8'h78;
  localparam logic [31:0] CHECKING = 32'h140, TRACKING = 32'h004;

  `include "apb_master.svh"

  // ----------------------------------------------------------------------------
  // Register writes ahead of the bring-up
  // ----------------------------------------------------------------------------
  // +victim_code=N, +canceller_code=N and +h1=N set the ANALOG register from
  // the extraction (reset codes otherwise), +train_code=N sets the canceller
  // code of the delay search and the adaptation (TRAINGAIN), and
  // +writeK=AADDDDDDDD (K = 0..7, hex address and data) writes any other
  // register. The bring-up starts after the writes.

  task automatic setup_registers();
    int          victim, canceller, h1_code, train_code;
    logic [39:0] write;
    string       name;
    if (!$value$plusargs("victim_code=%d", victim)) victim = 18;
    if (!$value$plusargs("canceller_code=%d", canceller)) canceller = 18;
    if (!$value$plusargs("h1=%d", h1_code)) h1_code = 7;
    if (tracking == 0) apb_write(A_CONTROL, CHECKING & ~32'h100);
    apb_write(A_ANALOG, {8'(h1_code), 3'd0, 5'(canceller), 2'd0, 6'(victim), 6'd0, 2'(int'(model.extracted_peak))});
    if ($value$plusargs("train_code=%d", train_code)) apb_write(A_TRAINGAIN, 32'h100 | 32'(train_code[4:0]));
    for (int k = 0; k < 8; k++) begin
      name = $sformatf("write%0d=%%h", k);
      if ($value$plusargs(name, write)) apb_write(write[39:32], write[31:0]);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Bring-up, then a stretch of mission mode
  // ----------------------------------------------------------------------------
  // +limit_us=T bounds the bring-up, +mission_us=T sets the stretch over which
  // the PRBS checker's errors are counted, and +tracking=0 keeps the trained
  // codes over it.

  task automatic show_codes();
    $display("result: ctle_peak = %0d", ctle_peak);
    $display("result: delay_code = %0d", delay_code);
    $display("result: tap0 = %0d", $signed(tap0));
    $display("result: tap1 = %0d", $signed(tap1));
    $display("result: tap2 = %0d", $signed(tap2));
    $display("result: victim_code = %0d", $signed(victim_code));
    $display("result: canceller_code = %0d", canceller_code);
    $display("result: h1 = %0d", $signed(h1));
    $display("result: trim0 = %0d", $signed(trim0));
    $display("result: trim1 = %0d", $signed(trim1));
    $display("result: trim2 = %0d", $signed(trim2));
    $display("result: trim3 = %0d", $signed(trim3));
    $display("result: mon_threshold = %0d", $signed(mon_threshold));
    $display("result: mon_trim = %0d", $signed(mon_trim));
    $display("result: mon_delay = %0d", mon_delay);
  endtask

  real         limit_us, mission_us, released, trained;
  int          tracking;
  logic [31:0] cycles, errors_start, errors_end, bits_start, bits_end;

  initial begin
    if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 2000.0;
    if (!$value$plusargs("tracking=%d", tracking)) tracking = 1;
    if (!$value$plusargs("mission_us=%f", mission_us)) mission_us = 20.0;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0;
    auto_start = 1'b0;
    rst_n = 1'b0;
    #20ns rst_n = 1'b1;
    setup_registers();
    auto_start = 1'b1;
    released = $realtime;
    fork
      wait (mission || error);
      #(limit_us * 1.0e6);
    join_any
    trained = $realtime;
    if (!mission) begin
      $display("result: trained = 0");
      $display("result: state = %0d", state);
      $display("result: status = %0d", status);
      $display("result: time_us = %.3f", (trained - released) / 1.0e6);
      show_codes();
      $finish;
    end
    apb_read(A_CYCLES, cycles);
    apb_write(A_CONTROL, tracking != 0 ? CHECKING | TRACKING : CHECKING);
    #2us;
    apb_read(A_ERRORS, errors_start);
    apb_read(A_BITS_LOW, bits_start);
    #(mission_us * 1.0e6);
    apb_read(A_ERRORS, errors_end);
    apb_read(A_BITS_LOW, bits_end);
    $display("result: trained = 1");
    $display("result: time_us = %.3f", (trained - released) / 1.0e6);
    $display("result: train_cycles = %0d", cycles);
    $display("result: errors = %0d", errors_end - errors_start);
    $display("result: bits = %0d", bits_end - bits_start);
    $display("result: locked = %0d", prbs_locked);
    show_codes();
    $finish;
  end

endmodule
