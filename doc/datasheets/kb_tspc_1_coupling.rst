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
     - 0.160
     - qn0_rise_kept
     - 3.83 / 3.99
     - 7.76 / 7.59
     - 0.0500 / 0.0502
     - 0.0500 / 0.0500
   * - ss_zb
     - 0.141
     - qn0_rise_kept
     - 3.88 / 3.98
     - 7.86 / 7.66
     - 0.0500 / 0.0502
     - 0.0500 / 0.0500
   * - tt_fb
     - 0.164
     - qn0_rise_kept
     - 3.97 / 4.05
     - 7.90 / 7.65
     - 0.0500 / 0.0502
     - 0.0501 / 0.0500
   * - ss_fb
     - 0.160
     - qn0_rise_kept
     - 4.12 / 4.09
     - 8.14 / 7.77
     - 0.0500 / 0.0502
     - 0.0501 / 0.0500
   * - ff_fb
     - 0.148
     - qn0_rise_kept
     - 4.23 / 4.02
     - 7.89 / 7.51
     - 0.0505 / 0.0499
     - 0.0499 / 0.0495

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
     - 0.160
     - qn0_rise_kept
     - 3.83 / 3.98
     - 7.75 / 7.58
     - 0.0500 / 0.0502
     - 0.0500 / 0.0500
   * - ss_zb
     - 0.141
     - qn0_rise_kept
     - 3.87 / 3.97
     - 7.85 / 7.66
     - 0.0500 / 0.0502
     - 0.0500 / 0.0500
   * - tt_fb
     - 0.172
     - qn0_rise_kept
     - 3.94 / 4.00
     - 7.88 / 7.60
     - 0.0500 / 0.0501
     - 0.0501 / 0.0500
   * - ss_fb
     - 0.152
     - qn0_rise_kept
     - 4.12 / 4.01
     - 8.13 / 7.68
     - 0.0500 / 0.0502
     - 0.0501 / 0.0500
   * - ff_fb
     - 0.125
     - qn0_rise_kept
     - 4.21 / 3.92
     - 7.94 / 7.42
     - 0.0505 / 0.0499
     - 0.0500 / 0.0494
