// ============================================================================
// seq_reset_tb.sv  -  unknown-state reset test of the sequencer
// ============================================================================

`timescale 1ns/1ps

module seq_reset_tb;

  localparam real PERIOD = 250.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       test;
  logic [1:0] tsel;
  logic       rst_int, step_en, hold, mux_en;
  logic [1:0] mux_sel;

  logic [5:0] outputs;
  logic [5:0] ever_unknown = '0;

  seq dut (.*);

  assign outputs = {rst_int, step_en, hold, mux_en, mux_sel};

  always #(PERIOD / 2) clk = ~clk;

  task automatic look(input string where);
    logic [5:0] unknown;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      unknown[bit_index] = $isunknown(outputs[bit_index]);
    if (unknown != 0)
      $display("%s: rst_int step_en hold mux_en mux_sel = %b", where, outputs);
    ever_unknown |= unknown;
  endtask

  initial begin
    // Every register and input is left unknown until rst_n falls.
    repeat (3) @(posedge clk);
    #10;
    if (!$isunknown(outputs))
      $display("note: outputs known before reset, %b", outputs);

    // reset with test and tsel still unknown
    rst_n = 1'b0;
    #1;
    look("rst_n just fell");
    repeat (2) begin
      @(posedge clk);
      #1;
      look("clocked in reset");
    end

    // release with the tester idle
    @(negedge clk);
    test = 1'b0;
    tsel = 2'd0;
    rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1;
      look("clocked after reset");
    end

    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
