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
    (posedge CLK => (QN : D)) = (0.131267, 0.163502);
    $setuphold(posedge CLK, posedge D, 0.104844, 0.0670313, notifier);
    $setuphold(posedge CLK, negedge D, 0.240969, -0.0928125, notifier);
    $width(posedge CLK, 0.240969, 0, notifier);
    $width(negedge CLK, 0.279813, 0, notifier);
  endspecify
endmodule
`endcelldefine
