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
     - 76.04
     - 70.16
     - 55.68
     - 44.41
     - 3.65
     - 62.53
     - 1.775
     - 1.93
   * - kb_inv_1
     - tt_fb
     - 68.81
     - 63.99
     - 53.28
     - 43.09
     - 3.68
     - 221.6
     - 1.953
     - 2.035
   * - kb_inv_1_plain
     - tt_zb
     - 76.03
     - 70.15
     - 55.67
     - 44.4
     - 3.644
     - 62.53
     - 1.769
     - 1.929
   * - kb_inv_1_plain
     - tt_fb
     - 68.5
     - 70.37
     - 53.39
     - 44.37
     - 3.66
     - 186.9
     - 1.961
     - 1.874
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
     - 100
     - 92.5
     - 75
     - 60.59
     - 3.523
     - 327.4
     - 1.484
     - 1.631
   * - kb_inv_1
     - ss_fb
     - 90.13
     - 84.97
     - 69.48
     - 56.97
     - 3.558
     - 1688
     - 1.591
     - 1.676
   * - kb_inv_1_plain
     - ss_zb
     - 100
     - 92.48
     - 74.97
     - 60.57
     - 3.517
     - 327.4
     - 1.479
     - 1.63
   * - kb_inv_1_plain
     - ss_fb
     - 89.91
     - 92.71
     - 69.35
     - 60.74
     - 3.535
     - 1397
     - 1.641
     - 1.547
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
     - 73.67
     - 68.1
     - 54.16
     - 43.47
     - 25.84
     - 500.2
     - 10.22
     - 12.25
   * - kb_inv_8
     - tt_fb
     - 66.49
     - 61.97
     - 51.83
     - 42.16
     - 26.08
     - 1772
     - 11.48
     - 13.07
   * - kb_inv_8_plain
     - tt_zb
     - 73.65
     - 68.08
     - 54.15
     - 43.46
     - 25.81
     - 500.2
     - 10.06
     - 12.36
   * - kb_inv_8_plain
     - tt_fb
     - 66.18
     - 68.29
     - 52.02
     - 43.37
     - 25.94
     - 1495
     - 11.15
     - 12.24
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
     - 96.52
     - 89.47
     - 72.27
     - 58.59
     - 24.82
     - 2619
     - 8.355
     - 10.14
   * - kb_inv_8
     - ss_fb
     - 86.85
     - 82.04
     - 66.93
     - 55.13
     - 25.1
     - 1.312e+04
     - 8.97
     - 10.4
   * - kb_inv_8_plain
     - ss_zb
     - 96.5
     - 89.45
     - 72.24
     - 58.57
     - 24.79
     - 2619
     - 8.224
     - 10.22
   * - kb_inv_8_plain
     - ss_fb
     - 86.69
     - 89.58
     - 66.89
     - 58.67
     - 24.94
     - 1.109e+04
     - 9.031
     - 9.846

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
