.. written by python3 -m kobiasgen.compare from lib/ and the kit's sg13g2_stdcell Liberty

.. list-table:: kb_tspc_1 (QN) beside sg13g2_dfrbp_1 (Q), read at a CLK and D transition of 100 ps and a load of 6 fF
   :header-rows: 1

   * - figure
     - kb_tspc_1 tt_zb
     - sg13g2_dfrbp_1 typ_1p20V_25C
     - ours/kit
     - kb_tspc_1 ss_zb
     - sg13g2_dfrbp_1 slow_1p08V_125C
     - ours/kit
   * - area (um2)
     - 19.96
     - 52.62
     - 0.379
     - 19.96
     - 52.62
     - 0.379
   * - CLK to output rise (ps)
     - 103.5
     - 242.1
     - 0.427
     - 146.1
     - 359.4
     - 0.407
   * - CLK to output fall (ps)
     - 110.1
     - 222.7
     - 0.494
     - 161.5
     - 334.2
     - 0.483
   * - CLK to output, worse edge (ps)
     - 110.1
     - 242.1
     - 0.455
     - 161.5
     - 359.4
     - 0.449
   * - setup, D rising (ps)
     - 94.21
     - 126.3
     - 0.746
     - 141.3
     - 205.9
     - 0.686
   * - setup, D falling (ps)
     - 232.2
     - 123.6
     - 1.879
     - 373.7
     - 191.7
     - 1.950
   * - hold, D rising (ps)
     - 59.06
     - -69.31
     - n/a
     - 72.64
     - -109.7
     - n/a
   * - hold, D falling (ps)
     - -84.11
     - -41.15
     - 2.044
     - -117.4
     - -55.71
     - 2.108
   * - CLK capacitance (fF)
     - 5.886
     - 2.796
     - 2.105
     - 5.636
     - 2.614
     - 2.156
   * - energy, output arc (fJ)
     - 3.571
     - 33.83
     - 0.106
     - 3.598
     - 26.94
     - 0.134
   * - energy, CLK pin (fJ)
     - 4.214
     - 31.02
     - 0.136
     - 4.163
     - 24.95
     - 0.167
   * - energy, D pin (fJ)
     - 1.482
     - 3.854
     - 0.384
     - 1.594
     - 3.13
     - 0.509
   * - energy per cycle, D toggling (fJ)
     - 9.266
     - 68.7
     - 0.135
     - 9.355
     - 55.01
     - 0.170

QN is inverting, so its rise follows a falling D and its fall a rising D; the worse edge compares the two cells whatever the sense. There is no ratio (n/a) where the two figures differ in sign.
Energy per cycle is half the output arc's rise_power and fall_power, plus the CLK pin's rise_power and fall_power, plus half the D pin's, each pin's averaged over its when states (the kit's CLK pin: its group without when).

.. list-table:: Forward-bias speed-up of kb_tspc_1, CLK to QN delay at zero bias over delay at 0.3 V
   :header-rows: 1

   * - process
     - rise
     - fall
   * - tt
     - 1.131
     - 1.103
   * - ss
     - 1.132
     - 1.118
