// written by python3 -m kobiasgen.verilog from build/lib/plain_tt_zb.lib
// Logic and path delays of kb_tspc_1_plain, taken from kobias_plain_tt_zb.
`timescale 1ns/1ps

`celldefine
module kb_tspc_1_plain (D, CLK, QN);
  input D;
  input CLK;
  output QN;
  reg IQN;
  reg notifier;

  always @(posedge CLK) IQN <= ~D;
  assign QN = IQN;

  specify
    (posedge CLK => (QN : D)) = (0.123252, 0.156596);
    $setuphold(posedge CLK, posedge D, 0.0914375, 0.059125, notifier);
    $setuphold(posedge CLK, negedge D, 0.133375, -0.0722812, notifier);
    $width(posedge CLK, 0.138256, 0, notifier);
    $width(negedge CLK, 0.138875, 0, notifier);
  endspecify
endmodule
`endcelldefine
