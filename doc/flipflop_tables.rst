.. written by python3 -m kobiasgen.compare from lib/ and the kit's sg13g2_stdcell Liberty

.. list-table:: kb_tspc_1 (QN) beside sg13g2_dfrbp_1 (Q), read at a CLK and D transition of 100 ps and a load of 10 fF
   :header-rows: 1

   * - figure
     - kb_tspc_1 tt_zb
     - sg13g2_dfrbp_1 typ_1p20V_25C
     - ours/kit
     - kb_tspc_1 ss_zb
     - sg13g2_dfrbp_1 slow_1p08V_125C
     - ours/kit
   * - area (um2)
     - 17.74
     - 52.62
     - 0.337
     - 17.74
     - 52.62
     - 0.337
   * - CLK to output rise (ps)
     - 110.9
     - 252.6
     - 0.439
     - 162.6
     - 375.8
     - 0.433
   * - CLK to output fall (ps)
     - 133.7
     - 231.9
     - 0.576
     - 197.2
     - 349.2
     - 0.565
   * - CLK to output, worse edge (ps)
     - 133.7
     - 252.6
     - 0.529
     - 197.2
     - 375.8
     - 0.525
   * - setup, D rising (ps)
     - 77.7
     - 126.3
     - 0.615
     - 133.2
     - 205.9
     - 0.647
   * - setup, D falling (ps)
     - 122.2
     - 123.6
     - 0.989
     - 163.9
     - 191.7
     - 0.855
   * - hold, D rising (ps)
     - 53.11
     - -69.31
     - n/a
     - 66.92
     - -109.7
     - n/a
   * - hold, D falling (ps)
     - -64.75
     - -41.15
     - 1.574
     - -92.62
     - -55.71
     - 1.662
   * - CLK capacitance (fF)
     - 4.292
     - 2.796
     - 1.535
     - 4.171
     - 2.614
     - 1.596
   * - energy, output arc (fJ)
     - 3.902
     - 36.84
     - 0.106
     - 3.186
     - 29.37
     - 0.108
   * - energy, CLK pin (fJ)
     - 4.216
     - 31.02
     - 0.136
     - 3.351
     - 24.95
     - 0.134
   * - energy, D pin (fJ)
     - 1.39
     - 3.854
     - 0.361
     - 1.146
     - 3.13
     - 0.366
   * - energy per cycle, D toggling (fJ)
     - 9.508
     - 71.72
     - 0.133
     - 7.683
     - 57.44
     - 0.134

QN is inverting, so its rise follows a falling D and its fall a rising D; the worse edge compares the two cells whatever the sense. There is no ratio (n/a) where the two figures differ in sign.
Energy per cycle is half the output arc's rise_power and fall_power, plus the CLK pin's rise_power and fall_power, plus half the D pin's, each pin's averaged over its when states (the kit's CLK pin: its group without when).

.. list-table:: Forward-bias speed-up of kb_tspc_1, CLK to QN delay at zero bias over delay at 0.3 V
   :header-rows: 1

   * - process
     - rise
     - fall
   * - tt
     - 1.147
     - 1.104
   * - ss
     - 1.147
     - 1.117
