// ==============================================================================
// vx_lag_search.sv  monitor alignment and lag search at every phase
// ==============================================================================
// At each phase the monitor is first aligned to its data bit with the
// threshold at zero. The error sign is then correlated with the aggressor
// bits at lags -40 to +40 in nine groups of nine, with every weight at zero,
// and the lag of the largest magnitude over every group and phase is kept.

module vx_lag_search
  import vx_canceller_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              start,

  input  logic [2:0]        phase_count,
  input  logic [7:0]        code_settle,
  input  logic [4:0]        timing_samples,
  input  logic [4:0]        lag_samples,
  input  logic [15:0]       lag_minimum,

  input  logic [15:0]       samples,
  input  correlations_t     correlation,
  output logic              align_pick,
  input  logic              align_ready,
  input  logic [3:0]        align_best,

  output sample_control_t   control,
  output logic              done,
  output logic              fail,
  output logic              threshold_zero,
  output logic              offset_write,
  output logic [2:0]        offset_phase,
  output logic [3:0]        offset_value,
  output logic signed [7:0] lag,
  output logic [2:0]        lag_phase,
  output logic [15:0]       lag_peak
);

  localparam logic [3:0] S_IDLE = 4'd0, S_SETTLE = 4'd1, S_ALIGN = 4'd2, S_ALIGN_PICK = 4'd3;
  localparam logic [3:0] S_LEVEL = 4'd4, S_GROUP = 4'd5, S_PEAK = 4'd6, S_NEXT = 4'd7, S_FINISH = 4'd8;
  localparam logic [3:0] S_GROUP_START = 4'd9;

  logic [3:0]         step, resume;
  logic [7:0]         wait_count;
  logic [3:0]         group, lag_index;
  logic signed [7:0]  group_base;
  logic [15:0]        group_peak;
  logic [3:0]         group_index;

  function automatic logic [15:0] magnitude(input logic [15:0] value);
    return value[15] ? 16'(-$signed(value)) : value;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step           <= S_IDLE;
      resume         <= S_IDLE;
      wait_count     <= '0;
      group          <= '0;
      lag_index      <= '0;
      group_base     <= '0;
      group_peak     <= '0;
      group_index    <= '0;
      control        <= '0;
      done           <= 1'b0;
      fail           <= 1'b0;
      threshold_zero <= 1'b0;
      offset_write   <= 1'b0;
      offset_phase   <= '0;
      offset_value   <= '0;
      align_pick     <= 1'b0;
      lag            <= '0;
      lag_phase      <= '0;
      lag_peak       <= '0;
    end else if (clear) begin
      step           <= S_IDLE;
      control        <= '0;
      done           <= 1'b0;
      fail           <= 1'b0;
      threshold_zero <= 1'b0;
      offset_write   <= 1'b0;
      align_pick     <= 1'b0;
    end else begin
      done          <= 1'b0;
      fail          <= 1'b0;
      offset_write  <= 1'b0;
      align_pick    <= 1'b0;
      control.clear <= 1'b0;

      case (step)
        S_IDLE: begin
          if (start) begin
            control        <= '0;
            lag            <= '0;
            lag_phase      <= '0;
            lag_peak       <= '0;
            threshold_zero <= 1'b1;
            wait_count     <= code_settle;
            resume         <= S_ALIGN;
            step           <= S_SETTLE;
          end
        end

        S_SETTLE: begin
          control.correlate <= 1'b0;
          control.align     <= 1'b0;
          control.level     <= 1'b0;
          if (wait_count == 0) begin
            step              <= resume;
            control.clear     <= 1'b1;
            control.align     <= resume == S_ALIGN;
            control.level     <= resume == S_LEVEL;
          end else begin
            wait_count <= wait_count - 8'd1;
          end
        end

        // ------------------------------------------------------------------
        // Monitor alignment: threshold at zero, the sample follows its bit
        // ------------------------------------------------------------------

        S_ALIGN: begin
          if (!control.clear && samples >= (16'd1 << timing_samples)) begin
            control.align <= 1'b0;
            align_pick    <= 1'b1;
            step          <= S_ALIGN_PICK;
          end
        end

        S_ALIGN_PICK: begin
          if (align_ready) begin
            offset_write   <= 1'b1;
            offset_phase   <= control.phase;
            offset_value   <= align_best;
            threshold_zero <= 1'b0;
            control.mask   <= MASK_ERROR;
            wait_count     <= code_settle;
            resume         <= S_LEVEL;
            step           <= S_SETTLE;
          end
        end

        // ------------------------------------------------------------------
        // Data level, then the lag groups
        // ------------------------------------------------------------------

        S_LEVEL: begin
          if (!control.clear && samples >= (16'd1 << lag_samples)) begin
            group        <= '0;
            control.base <= -8'sd40;
            wait_count   <= 8'd3;
            step         <= S_GROUP_START;
          end
        end

        // the sums follow a new base three cycles later
        S_GROUP_START: begin
          if (wait_count == 0) begin
            control.clear     <= 1'b1;
            control.correlate <= 1'b1;
            step              <= S_GROUP;
          end else begin
            wait_count <= wait_count - 8'd1;
          end
        end

        S_GROUP: begin
          if (!control.clear && samples >= (16'd1 << lag_samples)) begin
            control.correlate <= 1'b0;
            group_base        <= control.base;
            group_peak        <= magnitude(correlation[0]);
            group_index       <= '0;
            lag_index         <= 4'd1;
            step              <= S_PEAK;
          end
        end

        // largest magnitude of the group, one lag a cycle
        S_PEAK: begin
          if (lag_index == 4'(LAGS)) begin
            step <= S_NEXT;
          end else begin
            if (magnitude(correlation[lag_index]) > group_peak) begin
              group_peak  <= magnitude(correlation[lag_index]);
              group_index <= lag_index;
            end
            lag_index <= lag_index + 4'd1;
          end
        end

        S_NEXT: begin
          if (group_peak > lag_peak) begin
            lag_peak  <= group_peak;
            lag       <= group_base + 8'(group_index);
            lag_phase <= control.phase;
          end
          if (group != 4'd8) begin
            group        <= group + 4'd1;
            control.base <= control.base + 8'sd9;
            wait_count   <= 8'd3;
            step         <= S_GROUP_START;
          end else if (control.phase + 3'd1 < phase_count) begin
            // the NEXT pulse may fall between the samples of one phase
            control.phase  <= control.phase + 3'd1;
            control.mask   <= MASK_ALL;
            control.level  <= 1'b0;
            threshold_zero <= 1'b1;
            wait_count     <= code_settle;
            resume         <= S_ALIGN;
            step           <= S_SETTLE;
          end else begin
            step <= S_FINISH;
          end
        end

        S_FINISH: begin
          control <= '0;
          if (lag_peak < lag_minimum) fail <= 1'b1;
          else done <= 1'b1;
          step <= S_IDLE;
        end

        default: step <= S_IDLE;
      endcase
    end
  end

endmodule
