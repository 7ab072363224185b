// ==============================================================================
// vx_prbs.sv  PRBS7 and PRBS31 generator and checker, 64-bit words
// ==============================================================================
// Both sequences follow a[n] = a[n-p] ^ a[n-q] (x^7 + x^6 + 1 and
// x^31 + x^28 + 1), bit 0 of a word earliest. A history holds the last 31
// bits, with bit 0 the most recent.

module vx_prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        prbs31,
  input  logic        invert,
  input  logic        gen_enable,
  output logic [63:0] gen_word,
  input  logic        check_enable,
  input  logic [63:0] data,
  input  logic [15:0] lock_words,
  input  logic        clear,
  output logic        locked,
  output logic [31:0] errors,
  output logic [47:0] bits
);

  // ----------------------------------------------------------------------------
  // Next word of the sequence
  // ----------------------------------------------------------------------------

  // Each sequence is its own XOR network, chosen once at the end, so no
  // select sits inside the recursion.
  function automatic logic [94:0] advance(input logic [30:0] history, input logic long_sequence);
    logic [94:0] long_chain, short_chain;
    for (int k = 0; k < 31; k++) begin
      long_chain[30 - k]  = history[k];
      short_chain[30 - k] = history[k];
    end
    for (int n = 31; n < 95; n++) begin
      long_chain[n]  = long_chain[n - 31] ^ long_chain[n - 28];
      short_chain[n] = short_chain[n - 7] ^ short_chain[n - 6];
    end
    return long_sequence ? long_chain : short_chain;
  endfunction

  function automatic logic [30:0] history_of(input logic [94:0] chain);
    logic [30:0] history;
    for (int k = 0; k < 31; k++) history[k] = chain[94 - k];
    return history;
  endfunction

  function automatic logic [30:0] tail_of(input logic [63:0] value);
    logic [30:0] history;
    for (int k = 0; k < 31; k++) history[k] = value[63 - k];
    return history;
  endfunction

  function automatic logic [6:0] ones64(input logic [63:0] value);
    logic [6:0] count;
    count = '0;
    for (int k = 0; k < 64; k++) count = count + 7'(value[k]);
    return count;
  endfunction

  // ----------------------------------------------------------------------------
  // Generator
  // ----------------------------------------------------------------------------

  logic [30:0] gen_history;
  logic [94:0] gen_chain;

  assign gen_chain = advance(gen_history, prbs31);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gen_history <= '1;
      gen_word    <= '0;
    end else if (gen_enable) begin
      gen_history <= history_of(gen_chain);
      gen_word    <= gen_chain[94:31] ^ {64{invert}};
    end
  end

  // ----------------------------------------------------------------------------
  // Checker
  // ----------------------------------------------------------------------------
  // The checker seeds its history from one received word and then runs free,
  // so a wrong bit counts once. A word with half its bits wrong means the
  // sequence was lost, and the checker seeds again. The mismatch is counted
  // and judged two cycles after its word, so a seed also drops the words
  // still in those two stages.

  logic [30:0] check_history;
  logic [94:0] check_chain;
  logic [63:0] received, mismatch, mismatch_held;
  logic [6:0]  wrong;
  logic        seeded, mismatch_valid, wrong_valid, reseed, counting;
  logic [6:0]  counted;
  logic [15:0] clean_words;
  logic [41:0] words;

  assign received    = data ^ {64{invert}};
  assign check_chain = advance(check_history, prbs31);
  assign mismatch    = received ^ check_chain[94:31];
  assign reseed      = wrong_valid && (wrong >= 7'd32 || (!locked && wrong != 0));
  assign bits        = {words, 6'd0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_history  <= '0;
      seeded         <= 1'b0;
      locked         <= 1'b0;
      clean_words    <= '0;
      errors         <= '0;
      words          <= '0;
      mismatch_held  <= '0;
      mismatch_valid <= 1'b0;
      wrong          <= '0;
      wrong_valid    <= 1'b0;
      counting       <= 1'b0;
      counted        <= '0;
    end else begin
      if (clear) begin
        errors <= '0;
        words  <= '0;
      end

      if (!check_enable) begin
        seeded         <= 1'b0;
        locked         <= 1'b0;
        clean_words    <= '0;
        mismatch_valid <= 1'b0;
        wrong_valid    <= 1'b0;
      end else if (!seeded || reseed) begin
        check_history  <= tail_of(received);
        seeded         <= 1'b1;
        locked         <= 1'b0;
        clean_words    <= '0;
        mismatch_valid <= 1'b0;
        wrong_valid    <= 1'b0;
      end else begin
        check_history  <= history_of(check_chain);
        mismatch_held  <= mismatch;
        mismatch_valid <= 1'b1;
        wrong          <= ones64(mismatch_held);
        wrong_valid    <= mismatch_valid;
        if (wrong_valid && !locked) begin
          if (clean_words + 16'd1 >= lock_words) locked <= 1'b1;
          else clean_words <= clean_words + 16'd1;
        end
      end

      // counted one cycle after the word is judged
      counting <= check_enable && seeded && !reseed && wrong_valid && locked;
      counted  <= wrong;
      if (counting && !clear) begin
        if (errors <= 32'hFFFF_FFFF - 32'd64) errors <= errors + 32'(counted);
        else errors <= 32'hFFFF_FFFF;
        words <= words + 42'd1;
      end
    end
  end

endmodule
