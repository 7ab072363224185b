// ==============================================================================
// vx_tap_solver.sv  Gram matrix of the cursor vectors and weight steps
// ==============================================================================
// With taps 25 ps apart the three cursor vectors are nearly parallel, so the
// plain projections move the weights together and hardly along their
// differences. The step is therefore the projections multiplied by the
// inverse of the vectors' Gram matrix: adj(M) g / det(M), with the division
// taken as a shift by the position of the determinant's leading one.

module vx_tap_solver
  import vx_train_pkg::*;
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
  input  logic [TAPS-1:0][26:0]   gradient,
  input  logic [3:0]              block_log2,
  input  logic [3:0]              step_down,
  output logic                    step_done,
  output logic [TAPS-1:0][11:0]   delta
);

  localparam int FRACTION = 6;    // fraction bits of the weights

  localparam logic [2:0] S_IDLE = 3'd0, S_GRAM = 3'd1, S_COFACTOR = 3'd2, S_DETERMINANT = 3'd3;
  localparam logic [2:0] S_SHIFT = 3'd4, S_STEP = 3'd5, S_DELTA = 3'd6;

  // entries 0..5: m00 m11 m22 m01 m02 m12
  localparam int M00 = 0, M11 = 1, M22 = 2, M01 = 3, M02 = 4, M12 = 5;

  logic [2:0]          step;
  logic [4:0]          operation;
  logic signed [19:0]  gram [0:5];
  logic signed [12:0]  entry [0:5];
  logic signed [27:0]  adjugate [0:5];
  logic signed [41:0]  determinant;
  logic [5:0]          leading;
  logic signed [15:0]  scaled [0:TAPS-1];
  logic signed [43:0]  solved [0:TAPS-1];

  // ----------------------------------------------------------------------------
  // Gram matrix, one phase and lag a cycle
  // ----------------------------------------------------------------------------
  // The six small products of one lag are registered before they are added.

  logic               gram_feed, gram_add;
  logic signed [10:0] gram_product [0:5];

  function automatic logic signed [10:0] small_product(input logic [5:0] a, input logic [5:0] b);
    return 11'($signed(a)) * 11'($signed(b));
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gram_add <= 1'b0;
      for (int e = 0; e < 6; e++) gram_product[e] <= '0;
    end else begin
      gram_add        <= gram_feed;
      gram_product[M00] <= small_product(read_cursor[0], read_cursor[0]);
      gram_product[M11] <= small_product(read_cursor[1], read_cursor[1]);
      gram_product[M22] <= small_product(read_cursor[2], read_cursor[2]);
      gram_product[M01] <= small_product(read_cursor[0], read_cursor[1]);
      gram_product[M02] <= small_product(read_cursor[0], read_cursor[2]);
      gram_product[M12] <= small_product(read_cursor[1], read_cursor[2]);
    end
  end

  assign gram_feed = step == S_GRAM && read_phase < phase_count;

  // ----------------------------------------------------------------------------
  // Wide products, one a cycle
  // ----------------------------------------------------------------------------
  // Operations 0..11 form the cofactors, 12..14 the determinant and 16..24
  // the solved step. Each result arrives two cycles after its operands.

  logic [26:0]  wide_a;
  logic [15:0]  wide_b;
  logic [42:0]  wide_product;
  logic         negate, issue;
  logic [1:0]   issued;
  logic [1:0][4:0] issued_operation;
  logic [1:0]   issued_negate;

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
      default: ;
    endcase
    wide_a = magnitude27(a_value);
    wide_b = 16'(magnitude27(b_value));
    negate = a_value[27] ^ b_value[27] ^ subtract;
  end

  vx_multiply #(.A(27), .B(16)) multiplier (
    .clk (clk), .rst_n (rst_n), .a (wide_a), .b (wide_b), .product (wide_product));

  assign issue = (step == S_COFACTOR && operation < 5'd12) || (step == S_DETERMINANT && operation < 5'd15)
              || (step == S_STEP && operation < 5'd25);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      issued           <= '0;
      issued_operation <= '0;
      issued_negate    <= '0;
    end else begin
      issued           <= {issued[0], issue};
      issued_operation <= {issued_operation[0], operation};
      issued_negate    <= {issued_negate[0], negate};
    end
  end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  logic signed [43:0] signed_product;
  logic [5:0]         shift_total;

  assign signed_product = issued_negate[1] ? -44'(wide_product) : 44'(wide_product);
  assign shift_total    = (leading > 6'(step_down)) ? leading - 6'(step_down) : 6'd0;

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
      delta       <= '0;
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

      if (issued[1]) begin
        if (issued_operation[1] < 5'd12) begin
          case (issued_operation[1][3:1])
            3'd0: adjugate[M00] <= adjugate[M00] + 28'(signed_product);
            3'd1: adjugate[M11] <= adjugate[M11] + 28'(signed_product);
            3'd2: adjugate[M22] <= adjugate[M22] + 28'(signed_product);
            3'd3: adjugate[M01] <= adjugate[M01] + 28'(signed_product);
            3'd4: adjugate[M02] <= adjugate[M02] + 28'(signed_product);
            default: adjugate[M12] <= adjugate[M12] + 28'(signed_product);
          endcase
        end else if (issued_operation[1] < 5'd15) begin
          determinant <= determinant + 42'(signed_product);
        end else begin
          case (issued_operation[1])
            5'd16, 5'd17, 5'd18: solved[0] <= solved[0] + signed_product;
            5'd19, 5'd20, 5'd21: solved[1] <= solved[1] + signed_product;
            default:             solved[2] <= solved[2] + signed_product;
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
            operation <= 5'd16;
            step      <= S_STEP;
          end else if (step_start) begin
            step_done <= 1'b1;
          end
        end

        S_GRAM: begin
          if (read_phase >= phase_count) begin
            // two cycles for the last products to be added
            if (read_lag == 4'd2) begin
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
          else if (issued == 2'b00) step <= S_DETERMINANT;
        end

        S_DETERMINANT: begin
          if (operation < 5'd15) operation <= operation + 5'd1;
          else if (issued == 2'b00) step <= S_SHIFT;
        end

        S_SHIFT: begin
          leading   <= leading_one(determinant);
          solvable  <= determinant > 0;
          gram_done <= 1'b1;
          step      <= S_IDLE;
        end

        S_STEP: begin
          if (operation < 5'd25) operation <= operation + 5'd1;
          else if (issued == 2'b00) step <= S_DELTA;
        end

        S_DELTA: begin
          for (int k = 0; k < TAPS; k++) begin
            logic signed [43:0] shifted;
            shifted = solved[k] >>> shift_total;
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
