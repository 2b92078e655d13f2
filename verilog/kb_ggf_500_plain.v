// written by python3 -m kobiasgen.verilog from build/lib/plain_tt_zb.lib
// Logic and path delays of kb_ggf_500_plain, taken from kobias_plain_tt_zb.
`timescale 1ns/1ps

`celldefine
module kb_ggf_500_plain (A, X);
  input A;
  output X;

  assign X = A;

  specify
    (A => X) = (0.590848, 0.60219);
  endspecify
endmodule
`endcelldefine
