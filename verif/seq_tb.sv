// ============================================================================
// seq_tb.sv  -  self-checking bench of the test sequencer
// ============================================================================

`timescale 1ns/1ps

module seq_tb;

  localparam real PERIOD       = 250.0;
  localparam int  CYCLE_EDGES  = 70;
  localparam int  RANDOM_EDGES = 30000;
  localparam int  PRINT_LIMIT  = 20;

  typedef enum int {IDLE, RESET, STEP, HOLD, READ, LEAVE, PHASES} phase_t;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       test  = 1'b0;
  logic [1:0] tsel  = 2'd0;

  logic       rst_int, step_en, hold, mux_en;
  logic [1:0] mux_sel;
  logic       want_rst_int, want_step_en, want_hold, want_mux_en;
  logic [1:0] want_mux_sel;

  int    failures;
  int    printed;
  string case_name = "power-up";
  string missed[$];
  int    first_seed = 32'h5eed_0001;
  int    seed;

  int visits[PHASES];
  int drops[PHASES];
  int resets[PHASES];

  seq dut (
    .clk, .rst_n, .test, .tsel,
    .rst_int, .step_en, .hold, .mux_en, .mux_sel
  );

  seq_model model (
    .clk, .rst_n, .test, .tsel,
    .rst_int (want_rst_int),
    .step_en (want_step_en),
    .hold    (want_hold),
    .mux_en  (want_mux_en),
    .mux_sel (want_mux_sel)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ==========================================================================
  // Checking
  // ==========================================================================

  function automatic phase_t phase_of_model();
    if (model.leaving)  return LEAVE;
    if (!model.running) return IDLE;
    if (want_rst_int)   return RESET;
    if (want_mux_en)    return READ;
    if (want_hold)      return HOLD;
    return STEP;
  endfunction

  task automatic compare(input string where);
    logic [5:0] got, want;
    got  = {rst_int, step_en, hold, mux_en, mux_sel};
    want = {want_rst_int, want_step_en, want_hold, want_mux_en, want_mux_sel};
    if (got !== want) begin
      failures++;
      if (missed.size() == 0 || missed[$] != case_name)
        missed.push_back(case_name);
      if (printed < PRINT_LIMIT) begin
        printed++;
        $display("FAIL %s, %s at %0.1f ns: rst_int step_en hold mux_en mux_sel = %b, expected %b",
                 case_name, where, $realtime, got, want);
      end
    end
  endtask

  function automatic bit running_phase(input phase_t phase);
    return phase == RESET || phase == STEP || phase == HOLD || phase == READ;
  endfunction

  // Inputs change at the falling edge, so the rising edge samples them clean.
  always @(posedge clk) begin : edge_check
    phase_t prior;
    prior = phase_of_model();
    if (rst_n && !test && running_phase(prior))
      drops[prior]++;
    #1;
    visits[phase_of_model()]++;
    compare("after a rising edge");
  end

  always @(negedge rst_n) begin : reset_check
    phase_t prior;
    prior = phase_of_model();
    #1;
    resets[prior]++;
    compare("after rst_n fell");
  end

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic start_case(input string name);
    @(negedge clk);
    case_name = name;
  endtask

  // Raise test for a number of rising edges, then drop it.
  task automatic test_for(input int edges, input bit shuffle_tsel = 0);
    @(negedge clk);
    test = 1'b1;
    repeat (edges) begin
      @(negedge clk);
      if (shuffle_tsel)
        tsel = $urandom(seed) % 4;
    end
    test = 1'b0;
  endtask

  // rst_n falls at an offset into the period and rises at a falling edge.
  task automatic pulse_reset(input int offset_ns, input int low_clocks);
    @(negedge clk);
    #(offset_ns);
    rst_n = 1'b0;
    repeat (low_clocks) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Offsets are counted from a falling edge. Those near 125 ns are moved off
  // the rising edge, where rst_n and the clock would race in zero delay.
  function automatic int reset_offset();
    int offset;
    offset = 1 + $urandom(seed) % 247;
    if (offset >= 124 && offset <= 126)
      offset = 130;
    return offset;
  endfunction

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  task automatic full_cycles();
    for (int select = 0; select < 4; select++) begin
      start_case($sformatf("full cycle, tsel %0d", select));
      tsel = select;
      test_for(CYCLE_EDGES + 20);
      clocks(3);
    end
  endtask

  task automatic test_falling_everywhere();
    for (int edges = 1; edges <= CYCLE_EDGES + 2; edges++) begin
      start_case($sformatf("test falls after %0d edges", edges));
      tsel = edges % 4;
      test_for(edges);
      clocks(3);
    end
  endtask

  task automatic reset_everywhere();
    for (int edges = 0; edges <= CYCLE_EDGES + 2; edges++) begin
      start_case($sformatf("rst_n after %0d edges of test", edges));
      tsel = 3 - edges % 4;
      test = 1'b1;
      clocks(edges);
      pulse_reset(reset_offset(), 1 + edges % 2);
      clocks(2);
      test = 1'b0;
      clocks(3);
    end

    start_case("rst_n while leaving");
    tsel = 2;
    test_for(CYCLE_EDGES + 1);
    @(posedge clk);
    #(5);
    rst_n = 1'b0;
    clocks(2);
    rst_n = 1'b1;
    clocks(2);
  endtask

  task automatic tsel_during_cycle();
    for (int run = 0; run < 4; run++) begin
      start_case($sformatf("tsel changing in cycle %0d", run));
      tsel = run;
      test_for(CYCLE_EDGES + 5 + run, 1'b1);
      clocks(2);
    end
  endtask

  task automatic back_to_back();
    for (int gap = 1; gap <= 3; gap++) begin
      start_case($sformatf("back-to-back cycles, %0d clocks apart", gap));
      for (int cycle = 0; cycle < 3; cycle++) begin
        tsel = (cycle + gap) % 4;
        test_for(CYCLE_EDGES + 4);
        clocks(gap - 1);
      end
      clocks(3);
    end

    // test_for raises test at the next falling edge, so the leaving edge sees it high
    start_case("test raised again while leaving");
    tsel = 1;
    test_for(20);
    test_for(CYCLE_EDGES + 2);
    clocks(3);
  endtask

  task automatic random_sequences();
    int run_length;
    start_case($sformatf("random sequence, seed %0d", first_seed));
    for (int edge_count = 0; edge_count < RANDOM_EDGES; edge_count += run_length) begin
      case ($urandom(seed) % 4)
        0:       run_length = 1 + $urandom(seed) % 6;
        1:       run_length = 60 + $urandom(seed) % 15;
        default: run_length = 1 + $urandom(seed) % 100;
      endcase
      if ($urandom(seed) % 40 == 0) begin
        pulse_reset(reset_offset(), 1 + $urandom(seed) % 3);
        continue;
      end
      @(negedge clk);
      test = ~test;
      repeat (run_length) begin
        @(negedge clk);
        if ($urandom(seed) % 8 == 0)
          tsel = $urandom(seed) % 4;
      end
    end
    test = 1'b0;
    clocks(3);
  endtask

  // --------------------------------------------------------------------------
  // Coverage holes count as failures
  // --------------------------------------------------------------------------

  task automatic require(input int count, input string what);
    if (count == 0) begin
      failures++;
      missed.push_back({"coverage: ", what});
      $display("FAIL coverage: %s never happened", what);
    end
  endtask

  task automatic check_coverage();
    phase_t phase;
    for (int index = 0; index < PHASES; index++) begin
      phase = phase_t'(index);
      require(visits[index], {"state ", phase.name()});
      require(resets[index], {"rst_n in ", phase.name()});
      if (running_phase(phase))
        require(drops[index], {"test falling in ", phase.name()});
    end
  endtask

  task automatic report_coverage();
    phase_t phase;
    for (int index = 0; index < PHASES; index++) begin
      phase = phase_t'(index);
      $display("%-5s %6d edges, %3d resets, %3d test falls", phase.name(),
               visits[index], resets[index], drops[index]);
    end
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================

  initial begin
    void'($value$plusargs("seed=%d", first_seed));
    seed = first_seed;
    #5;
    rst_n = 1'b0;
    clocks(2);
    rst_n = 1'b1;
    clocks(2);

    full_cycles();
    test_falling_everywhere();
    reset_everywhere();
    tsel_during_cycle();
    back_to_back();
    random_sequences();
    check_coverage();

    report_coverage();

    foreach (missed[index])
      $display("missed: %s", missed[index]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
