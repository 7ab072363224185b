// ==============================================================================
// vx_tap_solver.sv  Gram matrix of the cursor vectors and weight steps
// ==============================================================================
// With taps 25 ps apart the three cursor vectors are nearly parallel, so the
// plain projections move the weights together and hardly along their
// differences. The step is therefore the projections multiplied by the
// inverse of the vectors' Gram matrix: adj(M) g / det(M), with the division
// taken as a shift by the position of the determinant's leading one. A tap
// held on its rail drops out, and the others take the step of the smaller
// system, whose determinant is that tap's cofactor.

module vx_tap_solver
  import vx_canceller_pkg::*;
(
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    clear,

  input  logic                    gram_start,
  input  logic [2:0]              phase_count,
  output logic [2:0]              read_phase,
  output logic [3:0]              read_lag,
  input  logic [TAPS-1:0][5:0]    read_cursor,
  output logic                    gram_done,
  output logic                    solvable,

  input  logic                    step_start,
  input  logic [TAPS-1:0]         held,
  input  logic [TAPS-1:0][26:0]   gradient,
  input  logic [3:0]              block_log2,
  input  logic [3:0]              step_down,
  output logic                    step_done,
  output logic [TAPS-1:0][11:0]   delta
);

  localparam logic [3:0] S_IDLE = 4'd0, S_GRAM = 4'd1, S_COFACTOR = 4'd2, S_DETERMINANT = 4'd3;
  localparam logic [3:0] S_SHIFT = 4'd4, S_STEP = 4'd5, S_DELTA = 4'd6, S_REDUCED = 4'd7, S_SINGLE = 4'd8;

  // entries 0..5: m00 m11 m22 m01 m02 m12
  localparam int M00 = 0, M11 = 1, M22 = 2, M01 = 3, M02 = 4, M12 = 5;

  logic [3:0]          step;
  logic [4:0]          operation;
  logic signed [19:0]  gram [0:5];
  logic signed [12:0]  entry [0:5];
  logic signed [27:0]  adjugate [0:5];
  logic signed [41:0]  determinant;
  logic [5:0]          leading, shift_base;
  logic [5:0]          cofactor_leading [0:TAPS-1];
  logic [TAPS-1:0]     held_now;
  logic [1:0]          free_i, free_j;
  logic signed [15:0]  scaled [0:TAPS-1];
  logic signed [43:0]  solved [0:TAPS-1];
  logic signed [43:0]  total;

  // ----------------------------------------------------------------------------
  // Gram matrix, one phase and lag a cycle
  // ----------------------------------------------------------------------------
  // The cursors of one lag and then their six small products are registered
  // before they are added.

  logic               gram_feed, gram_held, gram_add;
  logic [TAPS-1:0][5:0] cursor_held;
  logic signed [10:0] gram_product [0:5];

  function automatic logic signed [10:0] small_product(input logic [5:0] a, input logic [5:0] b);
    return 11'($signed(a)) * 11'($signed(b));
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gram_held   <= 1'b0;
      gram_add    <= 1'b0;
      cursor_held <= '0;
      for (int e = 0; e < 6; e++) gram_product[e] <= '0;
    end else begin
      gram_held         <= gram_feed;
      gram_add          <= gram_held;
      cursor_held       <= read_cursor;
      gram_product[M00] <= small_product(cursor_held[0], cursor_held[0]);
      gram_product[M11] <= small_product(cursor_held[1], cursor_held[1]);
      gram_product[M22] <= small_product(cursor_held[2], cursor_held[2]);
      gram_product[M01] <= small_product(cursor_held[0], cursor_held[1]);
      gram_product[M02] <= small_product(cursor_held[0], cursor_held[2]);
      gram_product[M12] <= small_product(cursor_held[1], cursor_held[2]);
    end
  end

  assign gram_feed = step == S_GRAM && read_phase < phase_count;

  // ----------------------------------------------------------------------------
  // Wide products, one a cycle
  // ----------------------------------------------------------------------------
  // Operations 0..11 form the cofactors, 12..14 the determinant and 16..24
  // the solved step. The operands are registered, so each result arrives
  // three cycles after its operation is issued.

  logic [26:0]  wide_a, operand_a;
  logic [15:0]  wide_b, operand_b;
  logic [42:0]  wide_product;
  logic         negate, issue;
  localparam int DELAY = 1 + multiply_latency(16);

  logic [DELAY-1:0]      issued, issued_negate, issued_first, issued_last;
  logic [DELAY-1:0][4:0] issued_operation;

  function automatic logic [26:0] magnitude27(input logic signed [27:0] value);
    return value[27] ? 27'(-value) : 27'(value);
  endfunction

  always_comb begin
    logic signed [27:0] a_value, b_value;
    logic               subtract;
    a_value  = '0;
    b_value  = '0;
    subtract = 1'b0;
    case (operation)
      5'd0:  begin a_value = 28'(entry[M11]); b_value = 28'(entry[M22]); end
      5'd1:  begin a_value = 28'(entry[M12]); b_value = 28'(entry[M12]); subtract = 1'b1; end
      5'd2:  begin a_value = 28'(entry[M00]); b_value = 28'(entry[M22]); end
      5'd3:  begin a_value = 28'(entry[M02]); b_value = 28'(entry[M02]); subtract = 1'b1; end
      5'd4:  begin a_value = 28'(entry[M00]); b_value = 28'(entry[M11]); end
      5'd5:  begin a_value = 28'(entry[M01]); b_value = 28'(entry[M01]); subtract = 1'b1; end
      5'd6:  begin a_value = 28'(entry[M02]); b_value = 28'(entry[M12]); end
      5'd7:  begin a_value = 28'(entry[M01]); b_value = 28'(entry[M22]); subtract = 1'b1; end
      5'd8:  begin a_value = 28'(entry[M01]); b_value = 28'(entry[M12]); end
      5'd9:  begin a_value = 28'(entry[M02]); b_value = 28'(entry[M11]); subtract = 1'b1; end
      5'd10: begin a_value = 28'(entry[M01]); b_value = 28'(entry[M02]); end
      5'd11: begin a_value = 28'(entry[M00]); b_value = 28'(entry[M12]); subtract = 1'b1; end
      5'd12: begin a_value = adjugate[M00]; b_value = 28'(entry[M00]); end
      5'd13: begin a_value = adjugate[M01]; b_value = 28'(entry[M01]); end
      5'd14: begin a_value = adjugate[M02]; b_value = 28'(entry[M02]); end
      // solved step k = (operation - 16) / 3 from gradient j = (operation - 16) % 3
      5'd16: begin a_value = adjugate[M00]; b_value = 28'(scaled[0]); end
      5'd17: begin a_value = adjugate[M01]; b_value = 28'(scaled[1]); end
      5'd18: begin a_value = adjugate[M02]; b_value = 28'(scaled[2]); end
      5'd19: begin a_value = adjugate[M01]; b_value = 28'(scaled[0]); end
      5'd20: begin a_value = adjugate[M11]; b_value = 28'(scaled[1]); end
      5'd21: begin a_value = adjugate[M12]; b_value = 28'(scaled[2]); end
      5'd22: begin a_value = adjugate[M02]; b_value = 28'(scaled[0]); end
      5'd23: begin a_value = adjugate[M12]; b_value = 28'(scaled[1]); end
      5'd24: begin a_value = adjugate[M22]; b_value = 28'(scaled[2]); end
      // two free taps i < j
      5'd26: begin a_value = 28'(entry_of(free_j, free_j)); b_value = 28'(scaled[free_i]); end
      5'd27: begin a_value = 28'(entry_of(free_i, free_j)); b_value = 28'(scaled[free_j]); subtract = 1'b1; end
      5'd28: begin a_value = 28'(entry_of(free_i, free_i)); b_value = 28'(scaled[free_j]); end
      5'd29: begin a_value = 28'(entry_of(free_i, free_j)); b_value = 28'(scaled[free_i]); subtract = 1'b1; end
      default: ;
    endcase
    wide_a = magnitude27(a_value);
    wide_b = 16'(magnitude27(b_value));
    negate = a_value[27] ^ b_value[27] ^ subtract;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      operand_a <= '0;
      operand_b <= '0;
    end else begin
      operand_a <= wide_a;
      operand_b <= wide_b;
    end
  end

  vx_multiply #(.A(27), .B(16)) multiplier (
    .clk (clk), .rst_n (rst_n), .a (operand_a), .b (operand_b), .product (wide_product));

  assign issue = (step == S_COFACTOR && operation < 5'd12) || (step == S_DETERMINANT && operation < 5'd15)
              || (step == S_STEP && operation < 5'd25) || (step == S_REDUCED && operation < 5'd30);

  function automatic logic signed [12:0] entry_of(input logic [1:0] i, input logic [1:0] j);
    case ({i, j})
      4'b0000: return entry[M00];
      4'b0101: return entry[M11];
      4'b1010: return entry[M22];
      4'b0001, 4'b0100: return entry[M01];
      4'b0010, 4'b1000: return entry[M02];
      default: return entry[M12];
    endcase
  endfunction

  // the free taps when one is held
  always_comb begin
    case (held_now)
      3'b001:  begin free_i = 2'd1; free_j = 2'd2; end
      3'b010:  begin free_i = 2'd0; free_j = 2'd2; end
      3'b100:  begin free_i = 2'd0; free_j = 2'd1; end
      3'b011:  begin free_i = 2'd2; free_j = 2'd2; end
      3'b101:  begin free_i = 2'd1; free_j = 2'd1; end
      default: begin free_i = 2'd0; free_j = 2'd0; end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      issued           <= '0;
      issued_operation <= '0;
      issued_negate    <= '0;
      issued_first     <= '0;
      issued_last      <= '0;
    end else begin
      issued           <= {issued[DELAY-2:0], issue};
      issued_operation <= {issued_operation[DELAY-2:0], operation};
      issued_negate    <= {issued_negate[DELAY-2:0], negate};
      issued_first     <= {issued_first[DELAY-2:0], group_first(operation)};
      issued_last      <= {issued_last[DELAY-2:0], group_last(operation)};
    end
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  logic [5:0]         shift_total;
  logic               store, store_pending, adding, adding_first, adding_last;
  logic [4:0]         store_operation, adding_operation;
  logic signed [43:0] signed_product;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      store           <= 1'b0;
      store_operation <= '0;
      signed_product  <= '0;
      adding          <= 1'b0;
      adding_first    <= 1'b0;
      adding_last     <= 1'b0;
      adding_operation <= '0;
    end else begin
      signed_product  <= issued_negate[DELAY-1] ? -44'(wide_product) : 44'(wide_product);
      adding          <= issued[DELAY-1];
      adding_first    <= issued_first[DELAY-1];
      adding_last     <= issued[DELAY-1] && issued_last[DELAY-1];
      adding_operation <= issued_operation[DELAY-1];
      store           <= adding && adding_last;
      store_operation <= adding_operation;
    end
  end

  assign store_pending = adding || (issued[DELAY-1] && issued_last[DELAY-1]);
  assign shift_total = (shift_base > 6'(step_down)) ? shift_base - 6'(step_down) : 6'd0;

  function automatic logic [1:0] free_of(input logic [TAPS-1:0] mask);
    return !mask[0] ? 2'd0 : !mask[1] ? 2'd1 : 2'd2;
  endfunction

  function automatic logic group_first(input logic [4:0] op);
    case (op)
      5'd0, 5'd2, 5'd4, 5'd6, 5'd8, 5'd10, 5'd12, 5'd16, 5'd19, 5'd22, 5'd26, 5'd28: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  function automatic logic group_last(input logic [4:0] op);
    case (op)
      5'd1, 5'd3, 5'd5, 5'd7, 5'd9, 5'd11, 5'd14, 5'd18, 5'd21, 5'd24, 5'd27, 5'd29: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  function automatic logic [5:0] leading_one(input logic signed [41:0] value);
    logic [5:0] position;
    position = '0;
    for (int b = 0; b < 42; b++) if (value[b]) position = 6'(b);
    return position;
  endfunction

  function automatic logic signed [15:0] scale_gradient(input logic signed [26:0] value, input logic [3:0] shift);
    logic signed [26:0] shifted;
    shifted = value >>> shift;
    if (shifted > 27'sd32767) return 16'sd32767;
    if (shifted < -27'sd32767) return -16'sd32767;
    return shifted[15:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= S_IDLE;
      operation   <= '0;
      read_phase  <= '0;
      read_lag    <= '0;
      gram_done   <= 1'b0;
      step_done   <= 1'b0;
      solvable    <= 1'b0;
      determinant <= '0;
      leading     <= '0;
      shift_base  <= '0;
      held_now    <= '0;
      for (int k = 0; k < TAPS; k++) cofactor_leading[k] <= '0;
      delta       <= '0;
      total       <= '0;
      for (int e = 0; e < 6; e++) begin
        gram[e]     <= '0;
        entry[e]    <= '0;
        adjugate[e] <= '0;
      end
      for (int k = 0; k < TAPS; k++) begin
        scaled[k] <= '0;
        solved[k] <= '0;
      end
    end else if (clear) begin
      step      <= S_IDLE;
      gram_done <= 1'b0;
      step_done <= 1'b0;
    end else begin
      gram_done <= 1'b0;
      step_done <= 1'b0;

      if (gram_add)
        for (int e = 0; e < 6; e++) gram[e] <= gram[e] + 20'(gram_product[e]);

      // one accumulator for every group of products, stored at its last
      // the signed product is registered, then added
      if (adding)
        total <= (adding_first ? 44'sd0 : total) + signed_product;

      // a group's sum is stored one cycle after its last product
      if (store) begin
        begin
          case (store_operation)
            5'd1:  adjugate[M00] <= total[27:0];
            5'd3:  adjugate[M11] <= total[27:0];
            5'd5:  adjugate[M22] <= total[27:0];
            5'd7:  adjugate[M01] <= total[27:0];
            5'd9:  adjugate[M02] <= total[27:0];
            5'd11: adjugate[M12] <= total[27:0];
            5'd14: determinant   <= total[41:0];
            5'd18: solved[0]     <= total;
            5'd21: solved[1]     <= total;
            5'd24: solved[2]     <= total;
            5'd27: solved[free_i] <= total;
            default: solved[free_j] <= total;
          endcase
        end
      end

      case (step)
        S_IDLE: begin
          if (gram_start) begin
            for (int e = 0; e < 6; e++) gram[e] <= '0;
            read_phase <= '0;
            read_lag   <= '0;
            step       <= S_GRAM;
          end else if (step_start && solvable) begin
            for (int k = 0; k < TAPS; k++) begin
              scaled[k] <= scale_gradient($signed(gradient[k]), (block_log2 > 4'd2) ? block_log2 - 4'd2 : 4'd0);
              solved[k] <= '0;
            end
            held_now <= held;
            case (held)
              3'b000: begin
                operation  <= 5'd16;
                shift_base <= leading;
                step       <= S_STEP;
              end
              3'b001, 3'b010, 3'b100: begin
                operation  <= 5'd26;
                shift_base <= held[0] ? cofactor_leading[0] : held[1] ? cofactor_leading[1] : cofactor_leading[2];
                step       <= S_REDUCED;
              end
              default: begin
                // one free tap or none: its own projection over its own norm
                operation  <= 5'd30;
                shift_base <= leading_one(42'(entry_of(free_of(held), free_of(held))));
                step       <= S_SINGLE;
              end
            endcase
          end else if (step_start) begin
            step_done <= 1'b1;
          end
        end

        S_GRAM: begin
          if (read_phase >= phase_count) begin
            // three cycles for the last products to be added
            if (read_lag == 4'd3) begin
              for (int e = 0; e < 6; e++) begin
                entry[e]    <= 13'(gram[e] >>> 4);
                adjugate[e] <= '0;
              end
              determinant <= '0;
              operation   <= '0;
              step        <= S_COFACTOR;
            end else begin
              read_lag <= read_lag + 4'd1;
            end
          end else if (read_lag == 4'(LAGS - 1)) begin
            read_lag   <= '0;
            read_phase <= read_phase + 3'd1;
          end else begin
            read_lag <= read_lag + 4'd1;
          end
        end

        S_COFACTOR: begin
          if (operation < 5'd12) operation <= operation + 5'd1;
          else if (issued == '0 && !store && !store_pending) step <= S_DETERMINANT;
        end

        S_DETERMINANT: begin
          if (operation < 5'd15) operation <= operation + 5'd1;
          else if (issued == '0 && !store && !store_pending) step <= S_SHIFT;
        end

        S_SHIFT: begin
          leading             <= leading_one(determinant);
          cofactor_leading[0] <= leading_one(42'(adjugate[M00]));
          cofactor_leading[1] <= leading_one(42'(adjugate[M11]));
          cofactor_leading[2] <= leading_one(42'(adjugate[M22]));
          solvable  <= determinant > 0;
          gram_done <= 1'b1;
          step      <= S_IDLE;
        end

        S_STEP: begin
          if (operation < 5'd25) operation <= operation + 5'd1;
          else if (issued == '0 && !store && !store_pending) step <= S_DELTA;
        end

        S_REDUCED: begin
          if (operation < 5'd30) operation <= operation + 5'd1;
          else if (issued == '0 && !store && !store_pending) step <= S_DELTA;
        end

        S_SINGLE: begin
          for (int k = 0; k < TAPS; k++)
            solved[k] <= (held_now == 3'b111 || 2'(k) != free_of(held_now)) ? 44'sd0 : 44'(scaled[k]);
          step <= S_DELTA;
        end

        S_DELTA: begin
          for (int k = 0; k < TAPS; k++) begin
            logic signed [43:0] shifted;
            shifted = held_now[k] ? 44'sd0 : solved[k] >>> shift_total;
            if (shifted > 44'sd128) delta[k] <= 12'sd128;
            else if (shifted < -44'sd128) delta[k] <= -12'sd128;
            else delta[k] <= shifted[11:0];
          end
          step_done <= 1'b1;
          step      <= S_IDLE;
        end

        default: step <= S_IDLE;
      endcase
    end
  end

endmodule
