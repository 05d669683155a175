// ============================================================================
// seq_model.sv  -  cycle reference of the test-mode sequence
// ============================================================================

`timescale 1ns/1ps

module seq_model (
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

  // Edges of a cycle, counted from the edge that accepts test (edge 1)
  // step_en leads the first step period by one edge, since the clock
  // generator registers it
  localparam int RESET_LAST = 4;
  localparam int STEP_EN    = RESET_LAST;
  localparam int STEP_FIRST = RESET_LAST + 1;
  localparam int HOLD_EDGE  = STEP_FIRST + 63;
  localparam int READ_EDGE  = HOLD_EDGE + 2;

  bit       running;
  bit       leaving;
  bit       held;
  int       edge_number;
  bit [1:0] selected;

  // cycle bookkeeping
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 0;
      leaving     <= 0;
      held        <= 0;
      edge_number <= 0;
      selected    <= 0;
    end else if (leaving) begin
      leaving  <= 0;
      held     <= 0;
      selected <= 0;
    end else if (running && !test) begin
      running <= 0;
      leaving <= 1;
      held    <= edge_number >= HOLD_EDGE;
    end else if (running) begin
      if (edge_number < READ_EDGE)
        edge_number <= edge_number + 1;
    end else if (test) begin
      running     <= 1;
      edge_number <= 1;
      selected    <= tsel;
    end
  end

  // outputs of the table
  always_comb begin
    rst_int = running && edge_number <= RESET_LAST;
    step_en = running && edge_number >= STEP_EN;
    hold    = (running && edge_number >= HOLD_EDGE) || (leaving && held);
    mux_en  = running && edge_number >= READ_EDGE;
    mux_sel = (running || leaving) ? selected : 2'b00;
  end

endmodule
