// written by python3 -m kobiasgen.verilog from build/lib/plain_tt_zb.lib
// Logic and path delays of kb_inv_8_plain, taken from kobias_plain_tt_zb.
`timescale 1ns/1ps

`celldefine
module kb_inv_8_plain (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.0892235, 0.0827798);
  endspecify
endmodule
`endcelldefine
