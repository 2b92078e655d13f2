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
     - energy (fJ)
   * - sg13g2_inv_1
     - kit typ_1p20V_25C
     - 75.85
     - 71.97
     - 62.47
     - 51.38
     - 2.867
     - 63
     - 3.162
   * - kb_inv_1
     - tt_zb
     - 76.18
     - 70.29
     - 55.68
     - 44.34
     - 3.66
     - 62.53
     - 3.753
   * - kb_inv_1
     - tt_fb
     - 68.94
     - 64.12
     - 53.25
     - 43.07
     - 3.69
     - 221.6
     - 4.035
   * - kb_inv_1_plain
     - tt_zb
     - 76.17
     - 70.27
     - 55.67
     - 44.33
     - 3.654
     - 62.53
     - 3.746
   * - kb_inv_1_plain
     - tt_fb
     - 68.63
     - 70.49
     - 53.38
     - 44.3
     - 3.67
     - 186.9
     - 3.882
   * - sg13g2_inv_1
     - kit slow_1p08V_125C
     - 103.6
     - 99.12
     - 85.67
     - 72.43
     - 2.703
     - 306.5
     - 2.597
   * - kb_inv_1
     - ss_zb
     - 100.2
     - 92.67
     - 75.07
     - 60.61
     - 3.533
     - 327.4
     - 3.156
   * - kb_inv_1
     - ss_fb
     - 90.3
     - 85.13
     - 69.53
     - 56.99
     - 3.567
     - 1688
     - 3.307
   * - kb_inv_1_plain
     - ss_zb
     - 100.2
     - 92.65
     - 75.05
     - 60.59
     - 3.527
     - 327.4
     - 3.15
   * - kb_inv_1_plain
     - ss_fb
     - 90.08
     - 92.87
     - 69.4
     - 60.77
     - 3.545
     - 1397
     - 3.229
   * - sg13g2_inv_8
     - kit typ_1p20V_25C
     - 71.98
     - 68.74
     - 60.17
     - 49.69
     - 22.45
     - 503.8
     - 22.1
   * - kb_inv_8
     - tt_zb
     - 73.73
     - 68.16
     - 54.12
     - 43.38
     - 25.57
     - 500.2
     - 22.65
   * - kb_inv_8
     - tt_fb
     - 66.55
     - 62.03
     - 51.76
     - 42.1
     - 25.81
     - 1772
     - 24.72
   * - kb_inv_8_plain
     - tt_zb
     - 73.71
     - 68.15
     - 54.1
     - 43.37
     - 25.54
     - 500.2
     - 22.59
   * - kb_inv_8_plain
     - tt_fb
     - 66.24
     - 68.35
     - 51.95
     - 43.28
     - 25.67
     - 1495
     - 23.57
   * - sg13g2_inv_8
     - kit slow_1p08V_125C
     - 98.55
     - 94.52
     - 83.2
     - 70.37
     - 21.12
     - 2451
     - 17.59
   * - kb_inv_8
     - ss_zb
     - 96.59
     - 89.54
     - 72.3
     - 58.57
     - 24.56
     - 2619
     - 18.64
   * - kb_inv_8
     - ss_fb
     - 86.91
     - 82.1
     - 66.95
     - 55.11
     - 24.83
     - 1.312e+04
     - 19.52
   * - kb_inv_8_plain
     - ss_zb
     - 96.57
     - 89.52
     - 72.28
     - 58.55
     - 24.53
     - 2619
     - 18.6
   * - kb_inv_8_plain
     - ss_fb
     - 86.75
     - 89.65
     - 66.9
     - 58.65
     - 24.67
     - 1.109e+04
     - 19.03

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
