.. written by python3 -m kobiasgen.compare from lib/ and the kit's sg13g2_stdcell Liberty

.. list-table:: Figures at an input slew of 100 ps and a load of 10 fF per unit of drive
   :header-rows: 1

   * - cell
     - corner
     - delay rise (ps)
     - delay fall (ps)
     - slew rise (ps)
     - slew fall (ps)
     - input (fF)
     - leakage (pW)
     - energy rise (fJ)
     - energy fall (fJ)
   * - sg13g2_inv_1
     - kit typ_1p20V_25C
     - 75.85
     - 71.97
     - 62.47
     - 51.38
     - 2.867
     - 63
     - 1.599
     - 1.562
   * - kb_inv_1
     - tt_zb
     - 76.17
     - 70.27
     - 55.76
     - 44.47
     - 3.661
     - 62.53
     - 1.798
     - 1.955
   * - kb_inv_1
     - tt_fb
     - 68.93
     - 64.1
     - 53.36
     - 43.14
     - 3.69
     - 221.6
     - 1.976
     - 2.059
   * - kb_inv_1_plain
     - tt_zb
     - 76.15
     - 70.26
     - 55.75
     - 44.46
     - 3.655
     - 62.53
     - 1.792
     - 1.955
   * - kb_inv_1_plain
     - tt_fb
     - 68.62
     - 70.48
     - 53.47
     - 44.42
     - 3.67
     - 186.9
     - 1.985
     - 1.898
   * - sg13g2_inv_1
     - kit slow_1p08V_125C
     - 103.6
     - 99.12
     - 85.67
     - 72.43
     - 2.703
     - 306.5
     - 1.297
     - 1.3
   * - kb_inv_1
     - ss_zb
     - 100.2
     - 92.66
     - 75.13
     - 60.68
     - 3.533
     - 327.4
     - 1.504
     - 1.652
   * - kb_inv_1
     - ss_fb
     - 90.3
     - 85.11
     - 69.6
     - 57.05
     - 3.568
     - 1688
     - 1.611
     - 1.697
   * - kb_inv_1_plain
     - ss_zb
     - 100.2
     - 92.64
     - 75.11
     - 60.67
     - 3.528
     - 327.4
     - 1.499
     - 1.652
   * - kb_inv_1_plain
     - ss_fb
     - 90.07
     - 92.87
     - 69.47
     - 60.84
     - 3.545
     - 1397
     - 1.662
     - 1.567
   * - sg13g2_inv_8
     - kit typ_1p20V_25C
     - 71.98
     - 68.74
     - 60.17
     - 49.69
     - 22.45
     - 503.8
     - 11.82
     - 10.28
   * - kb_inv_8
     - tt_zb
     - 73.72
     - 68.14
     - 54.21
     - 43.5
     - 25.58
     - 500.2
     - 10.46
     - 12.2
   * - kb_inv_8
     - tt_fb
     - 66.54
     - 62.01
     - 51.88
     - 42.2
     - 25.81
     - 1772
     - 11.72
     - 13.01
   * - kb_inv_8_plain
     - tt_zb
     - 73.7
     - 68.12
     - 54.2
     - 43.49
     - 25.55
     - 500.2
     - 10.31
     - 12.29
   * - kb_inv_8_plain
     - tt_fb
     - 66.23
     - 68.33
     - 52.06
     - 43.4
     - 25.67
     - 1495
     - 11.4
     - 12.18
   * - sg13g2_inv_8
     - kit slow_1p08V_125C
     - 98.55
     - 94.52
     - 83.2
     - 70.37
     - 21.12
     - 2451
     - 9.329
     - 8.261
   * - kb_inv_8
     - ss_zb
     - 96.58
     - 89.52
     - 72.35
     - 58.66
     - 24.56
     - 2619
     - 8.548
     - 10.09
   * - kb_inv_8
     - ss_fb
     - 86.9
     - 82.09
     - 67.01
     - 55.19
     - 24.84
     - 1.312e+04
     - 9.166
     - 10.35
   * - kb_inv_8_plain
     - ss_zb
     - 96.56
     - 89.5
     - 72.33
     - 58.64
     - 24.53
     - 2619
     - 8.429
     - 10.17
   * - kb_inv_8_plain
     - ss_fb
     - 86.75
     - 89.63
     - 66.96
     - 58.73
     - 24.67
     - 1.109e+04
     - 9.234
     - 9.793

.. list-table:: Forward-bias speed-up, delay at zero bias over delay at 0.3 V
   :header-rows: 1

   * - cell
     - process
     - rise
     - fall
   * - kb_inv_1
     - tt
     - 1.105
     - 1.096
   * - kb_inv_1_plain
     - tt
     - 1.110
     - 0.997
   * - kb_inv_1
     - ss
     - 1.110
     - 1.089
   * - kb_inv_1_plain
     - ss
     - 1.112
     - 0.998
   * - kb_inv_8
     - tt
     - 1.108
     - 1.099
   * - kb_inv_8_plain
     - tt
     - 1.113
     - 0.997
   * - kb_inv_8
     - ss
     - 1.111
     - 1.091
   * - kb_inv_8_plain
     - ss
     - 1.113
     - 0.999
