.. written by python3 -m kobiasgen.retention signoff/central.toml signoff/plain.toml; do not edit

kb_tspc_1 (central)
-------------------

.. list-table:: Clock transition limit and shortest retention up to it
   :header-rows: 1

   * - corner
     - limit (ns)
     - shortest time (ns)
     - row
   * - tt_zb
     - 1
     - 100 (the window)
     - none shorter
   * - ss_zb
     - 1
     - 100 (the window)
     - none shorter
   * - tt_fb
     - 0.7
     - 100 (the window)
     - none shorter
   * - ss_fb
     - 1
     - 100 (the window)
     - none shorter
   * - ff_fb
     - 0.35
     - 27
     - qn0_d0

.. list-table:: kb_tspc_1 at tt_zb
   :header-rows: 1

   * - clock transition (ns)
     - 0.02
     - 0.12
     - 0.35
     - 0.7
     - 1
   * - qn1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_fall_share
     - 0.974
     - 0.996
     - 0.998
     - 0.999
     - 0.999
   * - qn1_low_share
     - 0.974
     - 0.996
     - 0.998
     - 0.999
     - 0.996
   * - qn1_dip_share
     - 0.8
     - 0.835
     - 0.713
     - 0.611
     - 0.554
   * - passes
     - yes
     - yes
     - yes
     - yes
     - yes

.. list-table:: kb_tspc_1 at ss_zb
   :header-rows: 1

   * - clock transition (ns)
     - 0.02
     - 0.12
     - 0.35
     - 0.7
     - 1
   * - qn1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_fall_share
     - 0.963
     - 0.994
     - 0.998
     - 0.999
     - 0.999
   * - qn1_low_share
     - 0.963
     - 0.994
     - 0.998
     - 0.999
     - 0.999
   * - qn1_dip_share
     - 0.819
     - 0.864
     - 0.771
     - 0.709
     - 0.63
   * - passes
     - yes
     - yes
     - yes
     - yes
     - yes

.. list-table:: kb_tspc_1 at tt_fb
   :header-rows: 1

   * - clock transition (ns)
     - 0.02
     - 0.12
     - 0.35
     - 0.7
     - 1
   * - qn1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_fall_share
     - 0.978
     - 0.996
     - 0.999
     - 0.999
     - 0.957
   * - qn1_low_share
     - 0.978
     - 0.996
     - 0.999
     - 0.993
     - 0.951
   * - qn1_dip_share
     - 0.789
     - 0.843
     - 0.718
     - 0.583
     - 0.468
   * - passes
     - yes
     - yes
     - yes
     - yes
     - no

.. list-table:: kb_tspc_1 at ss_fb
   :header-rows: 1

   * - clock transition (ns)
     - 0.02
     - 0.12
     - 0.35
     - 0.7
     - 1
   * - qn1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_fall_share
     - 0.969
     - 0.995
     - 0.998
     - 0.999
     - 0.999
   * - qn1_low_share
     - 0.969
     - 0.995
     - 0.998
     - 0.999
     - 0.992
   * - qn1_dip_share
     - 0.801
     - 0.879
     - 0.783
     - 0.646
     - 0.573
   * - passes
     - yes
     - yes
     - yes
     - yes
     - yes

.. list-table:: kb_tspc_1 at ff_fb
   :header-rows: 1

   * - clock transition (ns)
     - 0.02
     - 0.12
     - 0.35
     - 0.7
     - 1
   * - qn1_d0_ns
     - 100
     - 100
     - 100
     - 1.4
     - 1.65
   * - qn1_d1_ns
     - 100
     - 100
     - 100
     - 1.4
     - 1.65
   * - qn0_d1_ns
     - 28
     - 27
     - 32.6
     - 32.4
     - 32.4
   * - qn0_d0_ns
     - 28
     - 27
     - 32.6
     - 32.4
     - 32.4
   * - x1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x0_d0_ns
     - 91.3
     - 91.8
     - 93.9
     - 94.3
     - 94.5
   * - y1_d0_ns
     - 28.9
     - 29.4
     - 31.7
     - 32.1
     - 32.3
   * - y1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y0_d1_ns
     - 41.5
     - 41.6
     - 41.9
     - 42.1
     - 42.4
   * - qn1_fall_share
     - 0.98
     - 0.996
     - 0.936
     - 0.735
     - 0.58
   * - qn1_low_share
     - 0.98
     - 0.987
     - 0.936
     - 0.735
     - 0.58
   * - qn1_dip_share
     - 0.733
     - 0.764
     - 0.555
     - 0.217
     - 0.0494
   * - passes
     - yes
     - yes
     - yes
     - no
     - no

kb_tspc_1_plain (plain)
-----------------------

.. list-table:: Clock transition limit and shortest retention up to it
   :header-rows: 1

   * - corner
     - limit (ns)
     - shortest time (ns)
     - row
   * - tt_zb
     - 1
     - 100 (the window)
     - none shorter
   * - ss_zb
     - 1
     - 100 (the window)
     - none shorter
   * - tt_fb
     - 1
     - 100 (the window)
     - none shorter
   * - ss_fb
     - 1
     - 100 (the window)
     - none shorter
   * - ff_fb
     - 0.35
     - 21.5
     - qn0_d0

.. list-table:: kb_tspc_1_plain at tt_zb
   :header-rows: 1

   * - clock transition (ns)
     - 0.02
     - 0.12
     - 0.35
     - 0.7
     - 1
   * - qn1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_fall_share
     - 0.974
     - 0.996
     - 0.998
     - 0.999
     - 0.999
   * - qn1_low_share
     - 0.974
     - 0.996
     - 0.998
     - 0.999
     - 0.996
   * - qn1_dip_share
     - 0.8
     - 0.835
     - 0.713
     - 0.61
     - 0.553
   * - passes
     - yes
     - yes
     - yes
     - yes
     - yes

.. list-table:: kb_tspc_1_plain at ss_zb
   :header-rows: 1

   * - clock transition (ns)
     - 0.02
     - 0.12
     - 0.35
     - 0.7
     - 1
   * - qn1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_fall_share
     - 0.963
     - 0.994
     - 0.998
     - 0.999
     - 0.999
   * - qn1_low_share
     - 0.963
     - 0.994
     - 0.998
     - 0.999
     - 0.999
   * - qn1_dip_share
     - 0.836
     - 0.864
     - 0.771
     - 0.71
     - 0.629
   * - passes
     - yes
     - yes
     - yes
     - yes
     - yes

.. list-table:: kb_tspc_1_plain at tt_fb
   :header-rows: 1

   * - clock transition (ns)
     - 0.02
     - 0.12
     - 0.35
     - 0.7
     - 1
   * - qn1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_fall_share
     - 0.976
     - 0.996
     - 0.999
     - 0.999
     - 0.976
   * - qn1_low_share
     - 0.976
     - 0.996
     - 0.999
     - 0.999
     - 0.97
   * - qn1_dip_share
     - 0.806
     - 0.852
     - 0.741
     - 0.614
     - 0.547
   * - passes
     - yes
     - yes
     - yes
     - yes
     - yes

.. list-table:: kb_tspc_1_plain at ss_fb
   :header-rows: 1

   * - clock transition (ns)
     - 0.02
     - 0.12
     - 0.35
     - 0.7
     - 1
   * - qn1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x0_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y0_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - qn1_fall_share
     - 0.967
     - 0.995
     - 0.998
     - 0.999
     - 0.999
   * - qn1_low_share
     - 0.967
     - 0.995
     - 0.998
     - 0.999
     - 0.999
   * - qn1_dip_share
     - 0.834
     - 0.87
     - 0.78
     - 0.706
     - 0.617
   * - passes
     - yes
     - yes
     - yes
     - yes
     - yes

.. list-table:: kb_tspc_1_plain at ff_fb
   :header-rows: 1

   * - clock transition (ns)
     - 0.02
     - 0.12
     - 0.35
     - 0.7
     - 1
   * - qn1_d0_ns
     - 100
     - 100
     - 100
     - 1.41
     - 1.66
   * - qn1_d1_ns
     - 100
     - 100
     - 100
     - 1.41
     - 1.66
   * - qn0_d1_ns
     - 23.1
     - 21.5
     - 27.7
     - 27.7
     - 27.6
   * - qn0_d0_ns
     - 23.1
     - 21.5
     - 27.7
     - 27.7
     - 27.6
   * - x1_d0_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - x0_d0_ns
     - 79
     - 79.2
     - 81.5
     - 82.1
     - 82.3
   * - y1_d0_ns
     - 37.2
     - 37.4
     - 39.8
     - 40.5
     - 40.7
   * - y1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 100
   * - y0_d1_ns
     - 39.3
     - 39.3
     - 39.7
     - 40
     - 40.2
   * - qn1_fall_share
     - 0.98
     - 0.996
     - 0.951
     - 0.783
     - 0.64
   * - qn1_low_share
     - 0.98
     - 0.996
     - 0.951
     - 0.783
     - 0.64
   * - qn1_dip_share
     - 0.753
     - 0.767
     - 0.605
     - 0.294
     - 0.101
   * - passes
     - yes
     - yes
     - yes
     - no
     - no
