// ============================================================================
// seq.sv  -  production test-mode sequencer
// ============================================================================

`timescale 1ns/1ps

module seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test,
  input  logic [1:0] tsel,
  output logic       rst_int,
  output logic       step_en,
  output logic       hold,
  output logic       mux_en,
  output logic [1:0] mux_sel
);

  localparam int RESET_CLOCKS = 4;
  localparam int STEP_CLOCKS  = 64;

  typedef enum logic [1:0] {IDLE, RESET, STEP, LEAVE} state_t;

  // Keep the binary encoding, so that every flop clears on reset.
  (* fsm_encoding = "none" *)
  state_t     state;
  logic [6:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      count   <= '0;
      rst_int <= 1'b0;
      step_en <= 1'b0;
      hold    <= 1'b0;
      mux_en  <= 1'b0;
      mux_sel <= 2'b00;
    end else begin
      case (state)

        // wait for test
        IDLE: begin
          if (test) begin
            state   <= RESET;
            count   <= '0;
            rst_int <= 1'b1;
            mux_sel <= tsel;
          end
        end

        // integrator reset
        // step_en rises in the last reset clock, because the clock generator
        // registers it one edge later, as the first step period begins.
        RESET: begin
          if (!test) begin
            state   <= LEAVE;
            step_en <= 1'b0;
            rst_int <= 1'b0;
          end else if (count == RESET_CLOCKS - 1) begin
            state   <= STEP;
            count   <= '0;
            rst_int <= 1'b0;
            step_en <= 1'b1;
          end else begin
            count <= count + 1'b1;
            if (count == RESET_CLOCKS - 2)
              step_en <= 1'b1;
          end
        end

        // charge step, hold and read
        // Count 0 follows the edge that starts period 1. hold rises at the
        // edge that starts the last period, because the clock generator
        // registers it one edge later and finishes that period first.
        STEP: begin
          if (!test) begin
            state   <= LEAVE;
            step_en <= 1'b0;
            mux_en  <= 1'b0;
          end else begin
            if (count == STEP_CLOCKS - 2)
              hold <= 1'b1;
            if (count == STEP_CLOCKS)
              mux_en <= 1'b1;
            if (count != STEP_CLOCKS)
              count <= count + 1'b1;
          end
        end

        // release hold after step_en has fallen
        LEAVE: begin
          state   <= IDLE;
          count   <= '0;
          hold    <= 1'b0;
          mux_sel <= 2'b00;
        end

        default: state <= IDLE;

      endcase
    end
  end

endmodule
