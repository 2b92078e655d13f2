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
     - 30.4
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
     - 0.972
     - 0.996
     - 0.998
     - 0.999
     - 0.999
   * - qn1_low_share
     - 0.972
     - 0.996
     - 0.998
     - 0.999
     - 0.999
   * - qn1_dip_share
     - 0.764
     - 0.787
     - 0.697
     - 0.615
     - 0.565
   * - pair_qnf_share
     - 1
     - 1
     - 1
     - 1
     - 1
   * - pair_qnr_share
     - 1
     - 1
     - 1
     - 1
     - 1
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
     - 0.999
   * - qn1_dip_share
     - 0.798
     - 0.854
     - 0.765
     - 0.689
     - 0.625
   * - pair_qnf_share
     - 1
     - 1
     - 1
     - 1
     - 1
   * - pair_qnr_share
     - 1
     - 1
     - 1
     - 1
     - 1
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
     - 0.98
     - 0.997
     - 0.999
     - 0.999
     - 0.969
   * - qn1_low_share
     - 0.98
     - 0.997
     - 0.999
     - 0.999
     - 0.962
   * - qn1_dip_share
     - 0.769
     - 0.797
     - 0.741
     - 0.57
     - 0.473
   * - pair_qnf_share
     - 1
     - 1
     - 1
     - 1
     - 1
   * - pair_qnr_share
     - 1
     - 1
     - 1
     - 0.999
     - 0.998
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
     - 0.973
     - 0.996
     - 0.998
     - 0.999
     - 0.999
   * - qn1_low_share
     - 0.973
     - 0.996
     - 0.998
     - 0.999
     - 0.997
   * - qn1_dip_share
     - 0.787
     - 0.852
     - 0.779
     - 0.636
     - 0.576
   * - pair_qnf_share
     - 1
     - 1
     - 1
     - 1
     - 1
   * - pair_qnr_share
     - 1
     - 1
     - 1
     - 1
     - 1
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
     - 1.42
     - 1.67
   * - qn1_d1_ns
     - 100
     - 100
     - 100
     - 1.42
     - 1.67
   * - qn0_d1_ns
     - 36.3
     - 30.4
     - 39.1
     - 44.2
     - 44.2
   * - qn0_d0_ns
     - 36.3
     - 30.4
     - 39.1
     - 44.1
     - 44.2
   * - x1_d0_ns
     - 79.1
     - 59.4
     - 73.6
     - 86.8
     - 88.5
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
     - 44.9
     - 44.8
     - 45.1
     - 45.5
     - 45.8
   * - qn1_fall_share
     - 0.983
     - 0.997
     - 0.952
     - 0.772
     - 0.628
   * - qn1_low_share
     - 0.983
     - 0.989
     - 0.951
     - 0.772
     - 0.628
   * - qn1_dip_share
     - 0.708
     - 0.726
     - 0.577
     - 0.207
     - 0.0532
   * - pair_qnf_share
     - 1
     - 1
     - 0.956
     - 3.03e-05
     - 3.01e-05
   * - pair_qnr_share
     - 1
     - 1
     - 0.974
     - 0.111
     - 0.0002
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
     - 22.5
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
     - 0.972
     - 0.996
     - 0.998
     - 0.999
     - 0.999
   * - qn1_low_share
     - 0.972
     - 0.996
     - 0.998
     - 0.999
     - 0.999
   * - qn1_dip_share
     - 0.758
     - 0.787
     - 0.701
     - 0.614
     - 0.563
   * - pair_qnf_share
     - 1
     - 1
     - 1
     - 1
     - 1
   * - pair_qnr_share
     - 1
     - 1
     - 1
     - 1
     - 1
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
     - 0.999
   * - qn1_dip_share
     - 0.797
     - 0.856
     - 0.765
     - 0.69
     - 0.625
   * - pair_qnf_share
     - 1
     - 1
     - 1
     - 1
     - 1
   * - pair_qnr_share
     - 1
     - 1
     - 1
     - 1
     - 1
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
     - 0.98
     - 0.997
     - 0.999
     - 0.999
     - 0.986
   * - qn1_low_share
     - 0.98
     - 0.997
     - 0.999
     - 0.999
     - 0.979
   * - qn1_dip_share
     - 0.784
     - 0.818
     - 0.725
     - 0.623
     - 0.542
   * - pair_qnf_share
     - 1
     - 1
     - 1
     - 1
     - 1
   * - pair_qnr_share
     - 1
     - 1
     - 1
     - 1
     - 1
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
     - 0.973
     - 0.996
     - 0.998
     - 0.999
     - 0.999
   * - qn1_low_share
     - 0.973
     - 0.996
     - 0.998
     - 0.999
     - 0.999
   * - qn1_dip_share
     - 0.8
     - 0.85
     - 0.769
     - 0.685
     - 0.619
   * - pair_qnf_share
     - 1
     - 1
     - 1
     - 1
     - 1
   * - pair_qnr_share
     - 1
     - 1
     - 1
     - 1
     - 1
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
     - 100
     - 1.66
   * - qn1_d1_ns
     - 100
     - 100
     - 100
     - 100
     - 1.66
   * - qn0_d1_ns
     - 27.8
     - 22.5
     - 29.1
     - 35.4
     - 35.8
   * - qn0_d0_ns
     - 27.8
     - 22.5
     - 29.1
     - 35.4
     - 35.8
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
     - 42.4
     - 42.2
     - 42.5
     - 43.1
     - 43.4
   * - qn1_fall_share
     - 0.983
     - 0.997
     - 0.965
     - 0.814
     - 0.688
   * - qn1_low_share
     - 0.983
     - 0.997
     - 0.965
     - 0.814
     - 0.688
   * - qn1_dip_share
     - 0.724
     - 0.735
     - 0.617
     - 0.28
     - 0.0959
   * - pair_qnf_share
     - 1
     - 1
     - 0.999
     - 9.65e-06
     - 9.07e-06
   * - pair_qnr_share
     - 1
     - 1
     - 0.984
     - 0.287
     - 0.00342
   * - passes
     - yes
     - yes
     - yes
     - no
     - no
