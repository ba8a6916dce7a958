`timescale 1ns / 1ps

module swale_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       decision,
    output logic [7:0] trim,
    output logic       round,
    output logic       short,
    output logic       reset,
    output logic       strobe,
    output logic       done,
    output logic       limit
);

  localparam int WaitCycles = 32;
  localparam int ResetCycles = 2;
  localparam int IntegrateCycles = 16;

  typedef enum logic [2:0] {
    WAIT,
    RESET,
    INTEGRATE,
    STROBE,
    DONE
  } phase_t;

  phase_t phase;
  logic [4:0] count;
  logic [2:0] bit_index;
  logic rst_meta_n, rst_sync_n;
  logic ready_meta, ready_sync;

  // rst_n asserts every flop at once, and its release passes two flops on clk,
  // because it may rise at any time, before the clock starts as well
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end
  end

  // ready comes from the analog domain
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      ready_meta <= ready;
      ready_sync <= ready_meta;
    end
  end

  // phase lengths
  logic [4:0] last_count;
  always_comb begin
    case (phase)
      WAIT: last_count = WaitCycles - 1;
      RESET: last_count = ResetCycles - 1;
      INTEGRATE: last_count = IntegrateCycles - 1;
      default: last_count = '0;
    endcase
  end

  // search
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      phase <= WAIT;
      count <= '0;
      bit_index <= 3'd7;
      trim <= 8'b1000_0000;
    end else if (phase != DONE && !ready_sync) begin
      phase <= WAIT;
      count <= '0;
      bit_index <= 3'd7;
      trim <= 8'b1000_0000;
    end else if (phase == WAIT || phase == RESET || phase == INTEGRATE) begin
      if (count == last_count) begin
        case (phase)
          WAIT: phase <= RESET;
          RESET: phase <= INTEGRATE;
          default: phase <= STROBE;
        endcase
        count <= '0;
      end else begin
        count <= count + 1'b1;
      end
    end else if (phase == STROBE) begin
      // outp above outn means the trial code still falls short, so the bit is kept
      trim[bit_index] <= decision;
      if (bit_index == 3'd0) begin
        phase <= DONE;
      end else begin
        trim[bit_index-1] <= 1'b1;
        bit_index <= bit_index - 1'b1;
        phase <= RESET;
      end
    end
  end

  // outputs
  always_comb begin
    round = (phase != DONE);
    short = (phase != DONE);
    reset = (phase == WAIT) || (phase == RESET);
    strobe = (phase == STROBE);
    done = (phase == DONE);
    limit = (phase == DONE) && ((trim == 8'd0) || (trim == 8'd255));
  end

endmodule
