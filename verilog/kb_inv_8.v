// written by python3 -m kobiasgen.verilog from build/lib/central_tt_zb.lib
// Logic and path delays of kb_inv_8, taken from kobias_central_tt_zb.
`timescale 1ns/1ps

`celldefine
module kb_inv_8 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.0892388, 0.0827933);
  endspecify
endmodule
`endcelldefine
