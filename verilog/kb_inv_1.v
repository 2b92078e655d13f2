// written by python3 -m kobiasgen.verilog from build/lib/central_tt_zb.lib
// Logic and path delays of kb_inv_1, taken from kobias_central_tt_zb.
`timescale 1ns/1ps

`celldefine
module kb_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.0914418, 0.0847342);
  endspecify
endmodule
`endcelldefine
