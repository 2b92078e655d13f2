// written by python3 -m kobiasgen.verilog from build/lib/central_tt_zb.lib
// Logic and path delays of kb_ggf_500, taken from kobias_central_tt_zb.
`timescale 1ns/1ps

`celldefine
module kb_ggf_500 (A, X);
  input A;
  output X;

  assign X = A;

  specify
    (A => X) = (0.591773, 0.603116);
  endspecify
endmodule
`endcelldefine
