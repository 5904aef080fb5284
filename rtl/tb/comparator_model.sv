// Behavioural comparator of the calibration loop, with an offset whose sign follows chop.
`timescale 1ns / 1ps

module comparator_model (
  input  logic       cmp_clk,
  input  logic       chop,
  input  logic [4:0] code,
  input  int         threshold,  // quarter codes
  input  int         offset,     // quarter codes, added with chop low and subtracted with chop high
  input  int         stuck,      // -1 for a working comparator, else the level it is stuck at
  output logic       cmp
);

  // The latch settles 5 ns after the strobe, well before the next clock edge.
  always @(posedge cmp_clk) begin
    if (stuck >= 0)
      cmp <= #5 stuck[0];
    else
      cmp <= #5 (int'(code) * 4 > threshold + (chop ? -offset : offset));
  end

endmodule
