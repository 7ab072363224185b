// ==============================================================================
// reset_test.sv  unknown outputs of vx_ctrl after reset, Icarus
// ==============================================================================
`timescale 1ps / 1ps

module reset_test;

  logic clk312 = 1'b0, clk156 = 1'b0, rst_n = 1'b0;

  // clk156 rises with every second rising edge of clk312
  always #1600 clk312 = !clk312;
  always @(posedge clk312) clk156 <= !clk156;

  logic [31:0] prdata;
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

  vx_ctrl dut (
    .auto_start (1'b0), .psel (1'b0), .penable (1'b0), .pwrite (1'b0), .paddr (8'h00),
    .pwdata (32'h0), .word (32'h0), .mon (4'h0), .agg_word (32'h0), .*
  );

  // ----------------------------------------------------------------------------
  // Every output bit
  // ----------------------------------------------------------------------------

  wire [311:0] outputs = {
    prdata, pready, pslverr, ctle_peak, delay_code, tap0, tap1, tap2, victim_code,
    canceller_code, h1, thr0, thr1, thr2, thr3, thr0_b, thr1_b, thr2_b, thr3_b,
    trim0, trim1, trim2, trim3, trim0_b, trim1_b, trim2_b, trim3_b,
    mon_threshold, mon_threshold_b, mon_trim, mon_trim_b, mon_delay,
    state, status, mission, error, prbs_locked, pattern
  };

  function automatic int unknown_bits(input logic [311:0] value);
    int count = 0;
    for (int k = 0; k < 312; k++)
      if (value[k] === 1'bx || value[k] === 1'bz) count++;
    return count;
  endfunction

  initial begin
    int during, after;
    repeat (8) @(posedge clk156);
    #100 during = unknown_bits(outputs);
    rst_n = 1'b1;
    repeat (8) @(posedge clk156);
    #100 after = unknown_bits(outputs);
    $display("output_bits = %0d", $bits(outputs));
    if ($bits(outputs) != $bits({prdata, pready, pslverr, ctle_peak, delay_code, tap0, tap1, tap2,
        victim_code, canceller_code, h1, thr0, thr1, thr2, thr3, thr0_b, thr1_b, thr2_b, thr3_b,
        trim0, trim1, trim2, trim3, trim0_b, trim1_b, trim2_b, trim3_b, mon_threshold,
        mon_threshold_b, mon_trim, mon_trim_b, mon_delay, state, status, mission, error,
        prbs_locked, pattern}))
      $display("error: output vector width differs from the ports");
    $display("unknown_in_reset = %0d", during);
    $display("unknown_outputs = %0d", after);
    $finish;
  end

endmodule
