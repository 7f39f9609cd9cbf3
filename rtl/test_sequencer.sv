// Production-test sequencer that fires charge injections, counts discriminator hits and bisects the DAC code.
`timescale 1ns / 1ps

module test_sequencer #(
    parameter int STEP_CYCLES  = 330,  // one injection a step, return included
    parameter int INJECT_AT    = 100,  // DAC settling before the edge
    parameter int STROBE_FIRST = 102,
    parameter int STROBE_LAST  = 120,
    parameter int RELEASE_AT   = 125   // return ramp starts here, after the last sample
) (
    input  logic       clk,            // gated, runs from START to the end of HOLD
    input  logic       rst_n,          // asynchronous, works with the clock stopped
    input  logic       start,
    input  logic       mode,           // 0 count, 1 bisect
    input  logic [5:0] code_in,
    input  logic [2:0] npulse,
    input  logic       hit,
    output logic [5:0] code,
    output logic       inj,
    output logic       dac_on,
    output logic       strobe,
    output logic       busy,           // clock-gate enable besides START
    output logic [7:0] count,
    output logic [5:0] result,
    output logic       nohit,
    output logic       done
);

  // STATE
  typedef enum logic [1:0] {
    IDLE,
    RUN,
    HOLD
  } state_t;

  state_t       state;
  logic [8:0]   cycle;                 // position inside a step
  logic [7:0]   pulses_left;
  logic [2:0]   bit_index;
  logic         zero_trial;            // extra step at code 0 when no lower code is known
  logic [5:0]   below;                 // highest code found not to hit
  logic         hit_seen;

  localparam logic [8:0] LAST_CYCLE = 9'(STEP_CYCLES - 1);

  // Decisions of cycle N are sampled from edge N + 2: one edge for the gated comparator clock
  // to start, one for the latch output to reach this flop.
  wire sample_window = cycle >= 9'(STROBE_FIRST + 2) && cycle <= 9'(STROBE_LAST + 2);
  wire step_end = cycle == LAST_CYCLE;

  assign busy = state != IDLE;

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      cycle       <= '0;
      pulses_left <= '0;
      bit_index   <= '0;
      zero_trial  <= 1'b0;
      below       <= '0;
      hit_seen    <= 1'b0;
      code        <= '0;
      inj         <= 1'b0;
      dac_on      <= 1'b0;
      strobe      <= 1'b0;
      count       <= '0;
      result      <= '0;
      nohit       <= 1'b0;
      done        <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            state       <= RUN;
            cycle       <= '0;
            done        <= 1'b0;
            nohit       <= 1'b0;
            count       <= '0;
            result      <= '0;
            dac_on      <= 1'b1;
            hit_seen    <= 1'b0;
            pulses_left <= 8'd1 << npulse;
            bit_index   <= 3'd5;
            zero_trial  <= 1'b0;
            below       <= '0;
            code        <= mode ? 6'b100000 : code_in;
          end
        end

        RUN: begin
          cycle  <= step_end ? '0 : cycle + 9'd1;
          inj    <= cycle >= 9'(INJECT_AT - 1) && cycle < 9'(RELEASE_AT - 1);
          strobe <= cycle >= 9'(STROBE_FIRST - 1) && cycle < 9'(STROBE_LAST);
          if (sample_window && hit)
            hit_seen <= 1'b1;

          if (step_end) begin
            hit_seen <= 1'b0;
            if (!mode) begin
              // count mode
              count       <= count + {7'd0, hit_seen};
              pulses_left <= pulses_left - 8'd1;
              if (pulses_left == 8'd1)
                state <= HOLD;
            end else if (zero_trial) begin
              result <= hit_seen ? 6'd0 : 6'd1;
              state  <= HOLD;
            end else begin
              // bisect mode, MSB first
              logic [5:0] lower;
              lower = hit_seen ? below : code;
              below <= lower;
              if (bit_index == 3'd0) begin
                if (lower == 6'd63) begin
                  result <= 6'd63;
                  nohit  <= 1'b1;
                  state  <= HOLD;
                end else if (lower == 6'd0) begin
                  zero_trial <= 1'b1;
                  code       <= 6'd0;
                end else begin
                  result <= lower + 6'd1;
                  state  <= HOLD;
                end
              end else begin
                bit_index <= bit_index - 3'd1;
                code      <= lower | (6'd1 << (bit_index - 3'd1));
              end
            end
          end
        end

        HOLD: begin
          done   <= 1'b1;
          dac_on <= 1'b0;
          inj    <= 1'b0;
          strobe <= 1'b0;
          if (!start)
            state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
