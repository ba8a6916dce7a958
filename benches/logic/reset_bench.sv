`timescale 1ns / 1ps

module reset_case #(
    parameter int Case = 0
) (
    output int samples,
    output int unknowns,
    output int searches,
    output bit finished
);

  localparam int HalfPeriod = 1000;
  localparam int BoundCycles = 400;
  localparam int TailCycles = 20;
  localparam int ReportLimit = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic ready = 1'b0;
  logic decision;
  logic signed [15:0] offset_eighths;

  logic [7:0] trim;
  logic round, short, reset, strobe, done, limit;
  logic [13:0] outputs;
  bit armed = 1'b0;

  initial begin
    samples = 0;
    unknowns = 0;
    searches = 0;
    finished = 1'b0;
    offset_eighths = 16'(37 * Case - 50);
  end

  swale_cal dut (.*);

  analog_model model (.*);

  // 500 kHz, first rising edge at 1 us as in the cal bench
  initial begin
    #HalfPeriod;
    forever begin
      clk = 1'b1;
      #HalfPeriod;
      clk = 1'b0;
      #HalfPeriod;
    end
  end

  // every output on every clock edge from the first reset on
  // Icarus reads $isunknown of a concatenation as unknown, so it gets a vector
  assign outputs = {trim, round, short, reset, strobe, done, limit};

  always @(negedge rst_n) armed = 1'b1;

  always @(clk) begin
    if (armed && !finished) begin
      #1;
      samples++;
      unknowns += $isunknown(trim) + $isunknown(round) + $isunknown(short) + $isunknown(reset)
          + $isunknown(strobe) + $isunknown(done) + $isunknown(limit);
      if ($isunknown(outputs) && unknowns <= ReportLimit)
        $display("reset: case %0d, unknown output %b at %0d ns", Case, outputs, $time);
    end
  end

  task automatic await_done;
    int cycles;
    cycles = 0;
    while (done !== 1'b1 && cycles < BoundCycles) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    if (done === 1'b1) searches++;
    else $display("reset: case %0d, no done within %0d cycles at %0d ns", Case, BoundCycles, $time);
  endtask

  task automatic await_strobes(input int count);
    repeat (count) @(posedge strobe);
  endtask

  initial begin
    case (Case)

      // rst_n high at time zero and falling at 2 ns as in the cal bench, released
      // before the first clock edge
      0: begin
        rst_n = 1'b1;
        #2 rst_n = 1'b0;
        #498 rst_n = 1'b1;
        #20000 ready = 1'b1;
        await_done();
      end

      // rst_n unknown at time zero and low from 1 ns, ready high throughout
      1: begin
        ready = 1'b1;
        #1 rst_n = 1'b0;
        #299 rst_n = 1'b1;
        await_done();
      end

      // reset in the middle of a search between edges, on an edge and as a pulse
      // between edges, then after done
      2: begin
        rst_n = 1'b1;
        ready = 1'b1;
        #2 rst_n = 1'b0;
        #4998 rst_n = 1'b1;
        await_strobes(3);
        repeat (3) @(posedge clk);
        #300 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #700 rst_n = 1'b1;
        await_strobes(2);
        repeat (5) @(posedge clk);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        await_strobes(5);
        repeat (7) @(posedge clk);
        #400 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        await_done();
        repeat (10) @(posedge clk);
        #500 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        await_done();
      end

      // ready toggling around a release between edges
      3: begin
        rst_n = 1'b1;
        #2 rst_n = 1'b0;
        fork
          repeat (13) #700 ready = !ready;
          #4298 rst_n = 1'b1;
        join
        #3000 ready = 1'b1;
        await_done();
      end

      // ready toggling on the clock edges around a release on an edge
      4: begin
        rst_n = 1'b1;
        #2 rst_n = 1'b0;
        fork
          begin
            #998;
            repeat (8) begin
              ready = !ready;
              #2000;
            end
          end
          #4998 rst_n = 1'b1;
        join
        ready = 1'b1;
        await_done();
      end

      // ready toggling before the clock starts, release before the first clock edge
      5: begin
        rst_n = 1'b1;
        #2 rst_n = 1'b0;
        fork
          repeat (11) #150 ready = !ready;
          #698 rst_n = 1'b1;
        join
        ready = 1'b1;
        await_done();
      end

      default: $fatal(1, "reset: no case %0d", Case);
    endcase

    repeat (TailCycles) @(posedge clk);
    #1 finished = 1'b1;
  end

endmodule

module reset_bench;

  localparam int Cases = 6;
  localparam int Searches = 7;

  int samples[Cases];
  int unknowns[Cases];
  int searches[Cases];
  bit [Cases-1:0] finished;

  reset_case #(.Case(0)) case0 (samples[0], unknowns[0], searches[0], finished[0]);
  reset_case #(.Case(1)) case1 (samples[1], unknowns[1], searches[1], finished[1]);
  reset_case #(.Case(2)) case2 (samples[2], unknowns[2], searches[2], finished[2]);
  reset_case #(.Case(3)) case3 (samples[3], unknowns[3], searches[3], finished[3]);
  reset_case #(.Case(4)) case4 (samples[4], unknowns[4], searches[4], finished[4]);
  reset_case #(.Case(5)) case5 (samples[5], unknowns[5], searches[5], finished[5]);

  initial begin
    int total_samples, total_unknowns, total_searches;
    total_samples = 0;
    total_unknowns = 0;
    total_searches = 0;
    wait (&finished);
    for (int index = 0; index < Cases; index++) begin
      if (samples[index] == 0) $fatal(1, "reset: case %0d took no samples", index);
      total_samples += samples[index];
      total_unknowns += unknowns[index];
      total_searches += searches[index];
    end

    $display("samples = %0d", total_samples);
    $display("searches = %0d", total_searches);
    $display("unknown_outputs = %0d", total_unknowns);

    // a search that never ends leaves the cases after its reset untested
    if (total_searches != Searches)
      $fatal(1, "reset: %0d searches ended, %0d expected", total_searches, Searches);
    $finish;
  end

endmodule
