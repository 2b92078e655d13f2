// written by python3 -m kobiasgen.verilog from build/lib/central_tt_zb.lib
// Logic and path delays of kb_ggf_180, taken from kobias_central_tt_zb.
`timescale 1ns/1ps

`celldefine
module kb_ggf_180 (A, X);
  input A;
  output X;

  assign X = A;

  specify
    (A => X) = (0.262806, 0.265585);
  endspecify
endmodule
`endcelldefine
