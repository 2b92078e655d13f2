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
     - 17.74
     - 52.62
     - 0.337
     - 17.74
     - 52.62
     - 0.337
   * - CLK to output rise (ps)
     - 98.24
     - 242.1
     - 0.406
     - 138.8
     - 359.4
     - 0.386
   * - CLK to output fall (ps)
     - 107.8
     - 222.7
     - 0.484
     - 157.2
     - 334.2
     - 0.470
   * - CLK to output, worse edge (ps)
     - 107.8
     - 242.1
     - 0.446
     - 157.2
     - 359.4
     - 0.437
   * - setup, D rising (ps)
     - 97.34
     - 126.3
     - 0.770
     - 160.4
     - 205.9
     - 0.779
   * - setup, D falling (ps)
     - 127.5
     - 123.6
     - 1.032
     - 174.3
     - 191.7
     - 0.909
   * - hold, D rising (ps)
     - 43.1
     - -69.31
     - n/a
     - 57.08
     - -109.7
     - n/a
   * - hold, D falling (ps)
     - -60.58
     - -41.15
     - 1.472
     - -85.64
     - -55.71
     - 1.537
   * - CLK capacitance (fF)
     - 6.448
     - 2.796
     - 2.306
     - 6.155
     - 2.614
     - 2.355
   * - energy, output arc (fJ)
     - 4.121
     - 33.83
     - 0.122
     - 3.402
     - 26.94
     - 0.126
   * - energy, CLK pin (fJ)
     - 5.054
     - 31.02
     - 0.163
     - 3.974
     - 24.95
     - 0.159
   * - energy, D pin (fJ)
     - 2.374
     - 3.854
     - 0.616
     - 1.93
     - 3.13
     - 0.617
   * - energy per cycle, D toggling (fJ)
     - 11.55
     - 68.7
     - 0.168
     - 9.306
     - 55.01
     - 0.169

QN is inverting, so its rise follows a falling D and its fall a rising D; the worse edge compares the two cells whatever the sense. There is no ratio (n/a) where the two figures differ in sign.
Energy per cycle is half the output arc's rise_power and fall_power, plus the CLK pin's rise_power and fall_power, plus half the D pin's, each pin's averaged over its when states (the kit's CLK pin: its group without when).

.. list-table:: Forward-bias speed-up of kb_tspc_1, CLK to QN delay at zero bias over delay at 0.3 V
   :header-rows: 1

   * - process
     - rise
     - fall
   * - tt
     - 1.133
     - 1.103
   * - ss
     - 1.131
     - 1.113
