`timescale 1ns / 1ps

module analog_model (
    input  logic               clk,
    input  logic signed [15:0] offset_eighths,
    input  logic        [ 7:0] trim,
    input  logic               round,
    input  logic               reset,
    input  logic               strobe,
    output logic               decision
);

  localparam int Eighths = 8;

  int fp_units, fn_units;
  int held = 0;
  bit tie_high = 1'b0;

  // trim_dac
  // set bits steer into fp; clear bits, the fixed unit and the rounding unit into fn
  always_comb begin
    fp_units = int'(trim);
    fn_units = 255 - int'(trim) + 1 + int'(round);
  end

  // outputs integrate the offset less the correction
  always @(posedge clk) begin
    if (reset) held <= 0;
    else held <= held + offset_eighths - Eighths * (fp_units - fn_units);
  end

  // latched comparator
  // an exact zero takes each side in turn, so that a tie is decided both ways
  initial decision = 1'b0;
  always @(posedge strobe) begin
    if (held == 0) begin
      decision <= tie_high;
      tie_high <= !tie_high;
    end else begin
      decision <= held > 0;
    end
  end

endmodule
