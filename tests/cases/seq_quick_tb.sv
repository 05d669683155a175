// ============================================================================
// seq_quick_tb.sv  -  quick sequence check of the test sequencer
// ============================================================================
// mkdir -p build/logic && iverilog -g2012 -o build/logic/seq_quick_tb.vvp rtl/seq.sv tests/cases/seq_quick_tb.sv && vvp -n build/logic/seq_quick_tb.vvp

`timescale 1ns/1ps

module seq_quick_tb;

  localparam real PERIOD = 250.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test = 1'b0;
  logic [1:0] tsel = 2'd0;
  logic       rst_int, step_en, hold, mux_en;
  logic [1:0] mux_sel;

  int edges;
  int failures;

  seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // clock generator model
  // Phases run in a period only while its registered hold is low, and the
  // test phases only while its registered step is high.
  logic clkgen_hold = 1'b0;
  logic clkgen_step = 1'b0;
  int   pulses_stepping;

  always @(posedge clk) begin
    edges++;
    clkgen_hold <= hold;
    clkgen_step <= step_en;
  end

  always @(negedge clk) begin
    if (!clkgen_hold && clkgen_step)
      pulses_stepping++;
    if (clkgen_step && rst_int)
      fail("test phases running with rst_int high");
  end

  // checks
  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  task automatic expect_outputs(input logic [5:0] want, input string where);
    if ({rst_int, step_en, hold, mux_en, mux_sel} !== want)
      fail($sformatf("%s: outputs %b, expected %b", where,
                     {rst_int, step_en, hold, mux_en, mux_sel}, want));
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // test raised, then dropped after some clocks
  task automatic drop_test(input int clocks, input string where);
    @(negedge clk);
    test = 1'b1;
    wait_edges(clocks);
    @(negedge clk);
    test = 1'b0;
    wait_edges(1);
    expect_outputs({4'b0000, 2'd3}, {"drop in ", where});
    wait_edges(1);
    expect_outputs(6'b0, {"idle after drop in ", where});
  endtask

  // full sequence
  task automatic run_sequence(input logic [1:0] select);
    int start;
    int step_rise, hold_rise, mux_rise;

    pulses_stepping = 0;
    @(negedge clk);
    test = 1'b1;
    tsel = select;
    wait_edges(1);
    start = edges;
    expect_outputs({1'b1, 3'b000, select}, "reset entry");
    @(negedge clk);
    tsel = ~select;

    @(posedge step_en);
    step_rise = edges;
    if (step_rise - start != 3)
      fail($sformatf("step_en rose %0d edges into the reset", step_rise - start));
    if (!rst_int)
      fail("step_en rose after the reset");

    @(posedge hold);
    hold_rise = edges;
    if (hold_rise - step_rise != 64)
      fail($sformatf("hold rose %0d edges after step_en", hold_rise - step_rise));

    @(posedge mux_en);
    mux_rise = edges;
    if (mux_rise - hold_rise != 2)
      fail($sformatf("mux_en rose %0d edges after hold", mux_rise - hold_rise));
    expect_outputs({1'b0, 3'b111, select}, "read");

    wait_edges(6);
    if (pulses_stepping != 64)
      fail($sformatf("%0d phase-1 pulses with step_en high", pulses_stepping));

    // exit
    @(negedge clk);
    test = 1'b0;
    wait_edges(1);
    expect_outputs({1'b0, 3'b010, select}, "exit edge");
    wait_edges(1);
    expect_outputs(6'b0, "idle");
    wait_edges(3);
    expect_outputs(6'b0, "idle later");
  endtask

  initial begin
    #(PERIOD * 2.3);
    expect_outputs(6'b0, "in reset");
    rst_n = 1'b1;
    wait_edges(3);
    expect_outputs(6'b0, "idle before test");

    run_sequence(2'd2);
    run_sequence(2'd1);
    run_sequence(2'd3);

    // test dropped during the reset, then before hold
    tsel = 2'd3;
    drop_test(2, "reset");
    drop_test(20, "step");

    // asynchronous reset mid sequence
    @(negedge clk);
    test = 1'b1;
    wait_edges(40);
    #10 rst_n = 1'b0;
    #1 expect_outputs(6'b0, "asynchronous reset");
    rst_n = 1'b1;
    test  = 1'b0;
    wait_edges(2);
    run_sequence(2'd2);

    $display("seq_quick_tb: %0d failures", failures);
    if (failures != 0)
      $fatal(1, "seq_quick_tb failed");
    $finish;
  end

endmodule
