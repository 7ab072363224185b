// ==============================================================================
// vx_multiply.sv  unsigned product in pipeline stages
// ==============================================================================
// The first stage forms a times each two bits of b, and every later stage
// adds neighbouring terms in pairs, so each stage holds one adder. The
// result arrives multiply_latency(B) cycles after its operands.

module vx_multiply
  import vx_canceller_pkg::*;
#(
  parameter int A = 16,
  parameter int B = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [A-1:0]     a,
  input  logic [B-1:0]     b,
  output logic [A+B-1:0]   product
);

  localparam int W       = A + B;
  localparam int TERMS   = (B + 1) / 2;
  localparam int LEVELS  = multiply_latency(B) - 1;
  localparam int WIDE    = 1 << LEVELS;

  logic [2*TERMS-1:0] b_wide;

  assign b_wide = (2 * TERMS)'(b);

  // level 0 holds the two-bit terms, level L the sums of 2^L of them
  logic [W-1:0] term [0:LEVELS][0:WIDE-1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int l = 0; l <= LEVELS; l++)
        for (int t = 0; t < WIDE; t++) term[l][t] <= '0;
    end else begin
      for (int t = 0; t < WIDE; t++) begin
        if (t < TERMS)
          term[0][t] <= ((b_wide[2 * t] ? W'(a) : '0) + (b_wide[2 * t + 1] ? W'(a) << 1 : '0)) << (2 * t);
        else
          term[0][t] <= '0;
      end
      for (int l = 1; l <= LEVELS; l++)
        for (int t = 0; t < WIDE; t++)
          term[l][t] <= (t < (WIDE >> l)) ? term[l-1][2 * t] + term[l-1][2 * t + 1] : '0;
    end
  end

  assign product = term[LEVELS][0];

endmodule
