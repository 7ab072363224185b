// ==============================================================================
// vx_multiply.sv  unsigned product in two pipeline stages
// ==============================================================================

module vx_multiply #(
  parameter int A = 16,
  parameter int B = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [A-1:0]     a,
  input  logic [B-1:0]     b,
  output logic [A+B-1:0]   product
);

  localparam int CHUNKS = (B + 3) / 4;

  logic [4*CHUNKS-1:0]         b_wide;
  logic [CHUNKS-1:0][A+3:0]    part;

  assign b_wide = (4 * CHUNKS)'(b);

  // a times each four bits of b, then the shifted sum
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      part    <= '0;
      product <= '0;
    end else begin
      for (int c = 0; c < CHUNKS; c++) part[c] <= (A + 4)'(a) * (A + 4)'(b_wide[4 * c +: 4]);
      product <= sum_parts(part);
    end
  end

  function automatic logic [A+B-1:0] sum_parts(input logic [CHUNKS-1:0][A+3:0] parts);
    logic [A+4*CHUNKS-1:0] total;
    total = '0;
    for (int c = 0; c < CHUNKS; c++) total = total + ((A + 4 * CHUNKS)'(parts[c]) << (4 * c));
    return total[A+B-1:0];
  endfunction

endmodule
