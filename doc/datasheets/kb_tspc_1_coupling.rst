.. written by python3 -m kobiasgen.coupling signoff/central.toml signoff/plain.toml; do not edit

kb_tspc_1 (central)
-------------------

.. list-table:: Coupling limit, sold ratio 0.1
   :header-rows: 1

   * - corner
     - limit Cc / (Cc + C)
     - first row lost past it
     - C of the net, QN at 1 / 0, lightest load (fF)
     - the same at the sold load (fF)
     - step at ratio 0.05, QN at 1 / 0, lightest load (share of vdd)
     - the same at the sold load
   * - tt_zb
     - 0.203
     - qn1_fall_kept
     - 3.62 / 3.85
     - 7.76 / 7.59
     - 0.0500 / 0.0501
     - 0.0500 / 0.0500
   * - ss_zb
     - 0.172
     - qn0_rise_kept
     - 3.67 / 3.87
     - 7.86 / 7.67
     - 0.0500 / 0.0502
     - 0.0500 / 0.0500
   * - tt_fb
     - 0.199
     - qn1_fall_kept
     - 3.76 / 3.93
     - 7.90 / 7.65
     - 0.0500 / 0.0501
     - 0.0501 / 0.0500
   * - ss_fb
     - 0.199
     - qn0_rise_kept
     - 3.91 / 3.99
     - 8.13 / 7.78
     - 0.0501 / 0.0502
     - 0.0501 / 0.0500
   * - ff_fb
     - 0.137
     - qn1_fall_kept
     - 4.07 / 3.87
     - 7.91 / 7.47
     - 0.0507 / 0.0498
     - 0.0500 / 0.0493

kb_tspc_1_plain (plain)
-----------------------

.. list-table:: Coupling limit, sold ratio 0.1
   :header-rows: 1

   * - corner
     - limit Cc / (Cc + C)
     - first row lost past it
     - C of the net, QN at 1 / 0, lightest load (fF)
     - the same at the sold load (fF)
     - step at ratio 0.05, QN at 1 / 0, lightest load (share of vdd)
     - the same at the sold load
   * - tt_zb
     - 0.203
     - qn1_fall_kept
     - 3.61 / 3.85
     - 7.75 / 7.58
     - 0.0500 / 0.0501
     - 0.0500 / 0.0500
   * - ss_zb
     - 0.172
     - qn0_rise_kept
     - 3.66 / 3.86
     - 7.85 / 7.66
     - 0.0500 / 0.0502
     - 0.0500 / 0.0500
   * - tt_fb
     - 0.180
     - qn1_fall_kept
     - 3.72 / 3.87
     - 7.88 / 7.60
     - 0.0500 / 0.0501
     - 0.0501 / 0.0500
   * - ss_fb
     - 0.191
     - qn0_rise_kept
     - 3.90 / 3.89
     - 8.12 / 7.68
     - 0.0500 / 0.0501
     - 0.0501 / 0.0500
   * - ff_fb
     - 0.156
     - qn0_rise_kept
     - 4.03 / 3.77
     - 7.96 / 7.39
     - 0.0507 / 0.0498
     - 0.0501 / 0.0493
