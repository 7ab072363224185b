// ==============================================================================
// vx_offset_cal.sv  trim search of the five comparators
// ==============================================================================
// Units in order: 0 evp, 1 evn, 2 odp, 3 odn, 4 monitor. The caller selects
// which decisions it reports from `unit`. Each report gives the number of
// decisions seen in that cycle and how many of them were ones.

module vx_offset_cal (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              start,
  input  logic [7:0]        decisions,
  input  logic [7:0]        settle,
  input  logic              sample_valid,
  input  logic [6:0]        sample_count,
  input  logic [6:0]        sample_ones,
  output logic [2:0]        unit,
  output logic              busy,
  output logic              done,
  output logic              fail,
  output logic [2:0]        fail_unit,
  output logic signed [6:0] trim0,
  output logic signed [6:0] trim1,
  output logic signed [6:0] trim2,
  output logic signed [6:0] trim3,
  output logic signed [6:0] trim4
);

  localparam logic [1:0] IDLE = 2'd0, WAIT = 2'd1, COUNT = 2'd2, DECIDE = 2'd3;

  logic [1:0]        phase;
  logic [7:0]        wait_count;
  logic [8:0]        seen, ones;
  logic              first, reference, majority;
  logic signed [6:0] trim;

  // Ties count as zeros.
  assign majority = {ones, 1'b0} > {1'b0, seen};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      unit       <= '0;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      fail_unit  <= '0;
      wait_count <= '0;
      seen       <= '0;
      ones       <= '0;
      first      <= 1'b0;
      reference  <= 1'b0;
      trim       <= '0;
      trim0      <= '0;
      trim1      <= '0;
      trim2      <= '0;
      trim3      <= '0;
      trim4      <= '0;
    end else if (clear) begin
      phase <= IDLE;
      busy  <= 1'b0;
      done  <= 1'b0;
      fail  <= 1'b0;
    end else begin
      case (phase)
        IDLE: begin
          if (start) begin
            phase      <= WAIT;
            unit       <= '0;
            busy       <= 1'b1;
            done       <= 1'b0;
            fail       <= 1'b0;
            fail_unit  <= '0;
            first      <= 1'b1;
            trim       <= '0;
            wait_count <= settle;
            trim0      <= '0;
            trim1      <= '0;
            trim2      <= '0;
            trim3      <= '0;
            trim4      <= '0;
          end
        end

        // a new trim code reaches the decisions after the settle time
        WAIT: begin
          if (wait_count == 0) begin
            phase <= COUNT;
            seen  <= '0;
            ones  <= '0;
          end else begin
            wait_count <= wait_count - 8'd1;
          end
        end

        COUNT: begin
          if (seen >= {1'b0, decisions}) begin
            phase <= DECIDE;
          end else if (sample_valid) begin
            seen <= seen + 9'(sample_count);
            ones <= ones + 9'(sample_ones);
          end
        end

        DECIDE: begin
          phase      <= WAIT;
          wait_count <= settle;
          if (first) begin
            first     <= 1'b0;
            reference <= majority;
            trim      <= majority ? 7'sd1 : -7'sd1;
          end else if (majority != reference) begin
            if (unit == 3'd4) begin
              phase <= IDLE;
              busy  <= 1'b0;
              done  <= 1'b1;
            end else begin
              unit  <= unit + 3'd1;
              first <= 1'b1;
              trim  <= '0;
            end
          end else if ((reference && trim == 7'sd63) || (!reference && trim == -7'sd64)) begin
            phase     <= IDLE;
            busy      <= 1'b0;
            fail      <= 1'b1;
            fail_unit <= unit;
          end else begin
            trim <= reference ? trim + 7'sd1 : trim - 7'sd1;
          end
        end
      endcase

      // the code under test is driven as it is stepped
      if (busy) begin
        case (unit)
          3'd0:    trim0 <= trim;
          3'd1:    trim1 <= trim;
          3'd2:    trim2 <= trim;
          3'd3:    trim3 <= trim;
          default: trim4 <= trim;
        endcase
      end
    end
  end

endmodule
