// written by python3 -m kobiasgen.verilog from build/lib/central_tt_zb.lib
// Logic and path delays of kb_tspc_1, taken from kobias_central_tt_zb.
`timescale 1ns/1ps

`celldefine
module kb_tspc_1 (D, CLK, QN);
  input D;
  input CLK;
  output QN;
  reg IQN;
  reg notifier;

  always @(posedge CLK) IQN <= ~D;
  assign QN = IQN;

  specify
    (posedge CLK => (QN : D)) = (0.131398, 0.16355);
    $setuphold(posedge CLK, posedge D, 0.104844, 0.0670312, notifier);
    $setuphold(posedge CLK, negedge D, 0.240969, -0.0928125, notifier);
    $width(posedge CLK, 0.240969, 0, notifier);
    $width(negedge CLK, 0.281531, 0, notifier);
  endspecify
endmodule
`endcelldefine
