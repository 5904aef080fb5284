// Start-up search of the bias DAC code, run once plain and once chopped, then averaged.
`timescale 1ns / 1ps

module sar_cal #(
  parameter int SETTLE_CYCLES = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       done,
  output logic       cal_en,
  output logic       cmp_clk,
  output logic       chop,
  output logic       cal_error
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    CONVERT,
    FINISHED
  } state_t;

  state_t     state;
  logic [7:0] settle_count;
  logic [2:0] bit_index;
  logic [1:0] phase;         // 0 and 1 hold the trial, 2 strobes
  logic [4:0] first_code;    // result of the unchopped pass

  logic [4:0] kept_code;
  logic [4:0] next_trial;
  logic [5:0] code_sum;
  logic       railed;

  // BIT DECISION
  always_comb begin
    kept_code = code;
    if (cmp)
      kept_code[bit_index] = 1'b0;
    next_trial = kept_code | (5'b00001 << (bit_index - 3'd1));
    code_sum = {1'b0, first_code} + {1'b0, kept_code} + 6'd1;

    // cal_error is set with done when the plain or the chopped pass ends at code 0 or 31, because
    // the crossing may then lie outside the DAC range.
    railed = (first_code == 5'd0) || (first_code == 5'd31) || (kept_code == 5'd0) || (kept_code == 5'd31);
  end

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      settle_count <= '0;
      bit_index    <= 3'd4;
      phase        <= '0;
      first_code   <= '0;
      code         <= '0;
      done         <= 1'b0;
      cal_en       <= 1'b0;
      cmp_clk      <= 1'b0;
      chop         <= 1'b0;
      cal_error    <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          cal_en       <= 1'b1;
          settle_count <= '0;
          state        <= SETTLE;
        end

        SETTLE: begin
          if (settle_count == 8'(SETTLE_CYCLES - 1)) begin
            code      <= 5'b10000;
            bit_index <= 3'd4;
            phase     <= '0;
            state     <= CONVERT;
          end else begin
            settle_count <= settle_count + 8'd1;
          end
        end

        CONVERT: begin
          case (phase)
            2'd0: phase <= 2'd1;

            2'd1: begin
              cmp_clk <= 1'b1;
              phase   <= 2'd2;
            end

            default: begin
              cmp_clk <= 1'b0;
              phase   <= 2'd0;
              if (bit_index != 3'd0) begin
                code      <= next_trial;
                bit_index <= bit_index - 3'd1;
              end else if (!chop) begin
                first_code <= kept_code;
                code       <= 5'b10000;
                bit_index  <= 3'd4;
                chop       <= 1'b1;
              end else begin
                code      <= code_sum[5:1];
                done      <= 1'b1;
                cal_error <= railed;
                cal_en    <= 1'b0;
                chop      <= 1'b0;
                state     <= FINISHED;
              end
            end
          endcase
        end

        default: ;
      endcase
    end
  end

endmodule
