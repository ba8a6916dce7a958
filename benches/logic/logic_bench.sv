`timescale 1ns / 1ps

module logic_bench;

  localparam int HalfPeriod = 1000;
  localparam int SyncCycles = 2;
  localparam int WaitCycles = 32;
  localparam int ResetCycles = 2;
  localparam int BudgetCycles = 200;
  localparam int HoldCycles = 24;
  localparam int Eighths = 8;
  localparam int StepEighths = 2 * Eighths;
  localparam int SweepSteps = 130;
  localparam int ReportLimit = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic ready = 1'b0;
  logic decision, model_decision;
  logic forced = 1'b0;
  logic forced_decision = 1'b0;
  logic signed [15:0] offset_eighths = '0;

  logic [7:0] trim;
  logic round, short, reset, strobe, done, limit;
  logic [13:0] outputs;

  int checks = 0;
  int failures = 0;
  int searches = 0;

  always #HalfPeriod clk = !clk;

  assign decision = forced ? forced_decision : model_decision;

  // Icarus reads $isunknown of a concatenation as unknown, so it gets a vector
  assign outputs = {trim, round, short, reset, strobe, done, limit};

  swale_cal dut (.*);

  analog_model model (
      .decision(model_decision),
      .*
  );

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= ReportLimit)
        $display("logic: %s (offset %0d/%0d unit, code %0d, %0d ns)", what, offset_eighths,
                 Eighths, trim, $time);
    end
  endtask

  function automatic int distance(input int code);
    int gap;
    gap = Eighths * (2 * code - 256) - offset_eighths;
    return gap < 0 ? -gap : gap;
  endfunction

  function automatic bit nearest(input int code);
    for (int other = 0; other < 256; other++) if (distance(other) < distance(code)) return 1'b0;
    return 1'b1;
  endfunction

  task automatic after_edge;
    @(posedge clk);
    #1;
  endtask

  // a new offset from a reset that falls and rises between clock edges
  task automatic start(input int offset, input int ready_delay);
    @(negedge clk);
    rst_n = 1'b0;
    ready = 1'b0;
    forced = 1'b0;
    offset_eighths = offset;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (ready_delay) @(negedge clk);
    ready = 1'b1;
  endtask

  // cycles from ready to done, with the search outputs checked on every edge
  task automatic search(output int cycles, output int first_release);
    cycles = 0;
    first_release = 0;
    while (!done && cycles < 2 * BudgetCycles) begin
      after_edge();
      cycles++;
      if (first_release == 0 && !reset) first_release = cycles;
      if (!done) begin
        check(!limit, "limit before done");
        check(round && short, "round or short off during the search");
      end
    end
    check(done && cycles <= BudgetCycles, "done not within the budget from ready");
  endtask

  task automatic judge_code;
    int code;
    code = trim;
    check(!$isunknown(outputs), "unknown output at done");
    check(nearest(code), "held code is not the nearest");
    check(limit == (code == 0 || code == 255), "limit disagrees with the code");
    check(!round && !short, "round or short still on at done");
    check(!reset && !strobe, "reset or strobe on at done");
  endtask

  // the code and flags hold through further decisions and ready changes
  task automatic hold;
    logic [7:0] code;
    logic flag;
    code = trim;
    flag = limit;
    forced = 1'b1;
    for (int cycle = 0; cycle < HoldCycles; cycle++) begin
      @(negedge clk);
      forced_decision = cycle[0];
      if (cycle % 8 == 3) ready = 1'b0;
      if (cycle % 8 == 6) ready = 1'b1;
      after_edge();
      check(trim === code && limit === flag && done === 1'b1, "code or flags moved after done");
      check(!round && !short && !reset && !strobe, "search outputs active after done");
    end
    forced = 1'b0;
  endtask

  task automatic sweep;
    int cycles, first_release;
    for (int offset = -SweepSteps * StepEighths; offset <= SweepSteps * StepEighths; offset++) begin
      start(offset, (offset & 3));
      search(cycles, first_release);
      judge_code();
      hold();
      searches++;
    end
  endtask

  // ready falls across three clock edges at a different point of each search
  task automatic sweep_ready_falls;
    int cycles, first_release, fall, run;
    run = 0;
    for (int offset = -SweepSteps * StepEighths; offset <= SweepSteps * StepEighths;
         offset += 4) begin
      fall = 1 + (run * 37) % 184;
      run++;
      start(offset, 1);
      repeat (fall) @(negedge clk);
      ready = 1'b0;
      repeat (SyncCycles + 1) after_edge();
      check(reset && round && short && !strobe && !done && trim == 8'd128,
            "search not back in the wait after ready fell");
      @(negedge clk);
      ready = 1'b1;
      search(cycles, first_release);
      check(first_release == SyncCycles + WaitCycles + ResetCycles,
            "wait not restarted in full after ready rose again");
      judge_code();
      hold();
      searches++;
    end
  endtask

  initial begin
    sweep();
    sweep_ready_falls();

    if (checks == 0) $fatal(1, "logic: no checks ran");
    $display("searches = %0d", searches);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
