// ==============================================================================
// vx_gearbox.sv  312.5 MHz words to 156.25 MHz words
// ==============================================================================
// clk156 rises on every second rising edge of clk312, so the pair register is
// stable for two clk312 periods around each clk156 edge whatever the phase of
// the half toggle.

module vx_gearbox (
  input  logic        clk312,
  input  logic        rst312_n,
  input  logic        clk156,
  input  logic        rst156_n,
  input  logic [31:0] word,
  input  logic [3:0]  mon,
  input  logic [31:0] agg_word,
  output logic [63:0] data,
  output logic [7:0]  mon8,
  output logic [63:0] agg
);

  logic        second;
  logic [31:0] word_first, agg_first;
  logic [3:0]  mon_first;
  logic [63:0] data_pair, agg_pair;
  logic [7:0]  mon_pair;

  // ----------------------------------------------------------------------------
  // Pairing at 312.5 MHz
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk312 or negedge rst312_n) begin
    if (!rst312_n) begin
      second     <= 1'b0;
      word_first <= '0;
      mon_first  <= '0;
      agg_first  <= '0;
      data_pair  <= '0;
      mon_pair   <= '0;
      agg_pair   <= '0;
    end else begin
      second <= !second;
      if (!second) begin
        word_first <= word;
        mon_first  <= mon;
        agg_first  <= agg_word;
      end else begin
        data_pair <= {word, word_first};
        mon_pair  <= {mon, mon_first};
        agg_pair  <= {agg_word, agg_first};
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Transfer to 156.25 MHz
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk156 or negedge rst156_n) begin
    if (!rst156_n) begin
      data <= '0;
      mon8 <= '0;
      agg  <= '0;
    end else begin
      data <= data_pair;
      mon8 <= mon_pair;
      agg  <= agg_pair;
    end
  end

endmodule
