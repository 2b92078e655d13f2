kb_tspc_1: operating limits
===========================

``kb_tspc_1`` (isolated p-well) and ``kb_tspc_1_plain`` are positive-edge TSPC flip-flops with an
inverted output. X, Y and QN are dynamic nodes, and QN is both the output pin and a storage node:
it floats while CLK is low. A stored value that leaks or is coupled away makes no timing arc
fail, so the cell is sold only inside the limits below. Both styles have the same limits unless a
table says otherwise.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - function
   * - D
     - input
     - data, captured on the rising edge of CLK
   * - CLK
     - input
     - clock; must keep running (no clock gating)
   * - QN
     - output
     - inverted data, undriven while CLK is low
   * - VDD, VSS
     - supply
     - rails
   * - VNW, VPW
     - bias
     - PMOS and NMOS bodies (VPW in the isolated style only)

Sizes (um, from ``cells/kb_tspc_1.toml``):

.. list-table::
   :header-rows: 1

   * - device
     - W
     - L
   * - MP1D
     - 1.40
     - 0.13
   * - MP1C
     - 0.50
     - 0.50
   * - MN1D
     - 0.60
     - 0.13
   * - MP2C
     - 0.74
     - 0.13
   * - MN2X, MN2C
     - 0.80
     - 0.13
   * - MP3Y
     - 1.40
     - 0.18
   * - MN3C, MN3Y
     - 0.42
     - 0.16, 0.18

Operating limits
----------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - limit
     - value
     - held by
   * - lowest clock frequency
     - 50 MHz at 50 % duty, so that neither phase lasts longer than 10 ns
     - signoff spec rows ``retention_*``: every floating node holds at least 20 ns at every
       corner, after the corner's slowest allowed clock edge
   * - clock transition (20 to 80 %)
     - 1 ns at tt_zb, ss_zb and ss_fb; at tt_fb 0.7 ns in the isolated style and 1 ns in the
       plain style; 0.35 ns at ff_fb
     - the Liberty max_transition of CLK at the Liberty corners, and the sweep of
       ``python3 -m kobiasgen.retention`` (``make limits``), which fails when a configuration's
       ``tclk`` differs from the limit it finds
   * - QN coupling
     - Cc / (Cc + C of the net) at most 0.1, where Cc is QN's coupling to switching nets and C of
       the net is every other capacitance on QN
     - signoff spec rows ``coupling_*`` at that ratio; ``block/qn_coupling.py`` on every routed
       block
   * - QN load
     - at most 6 fF (the Liberty max_capacitance): one ``kb_maj3_1`` input, at most 4.2 fF at the
       Liberty corners, and a wire of up to 1.8 fF
     - the least clock pulses of the Liberty are found at this load; the retention and coupling
       benches run at it as well as at one ``kb_tspc_1`` D pin; the ``voted`` bench holds three
       flip-flops into ``kb_maj3_1`` at the Liberty's pulses
   * - setup and hold
     - the Liberty entries, each the worse of QN on one ``kb_tspc_1`` D pin and on 6 fF, with a
       10 ns high phase after the edge and D's previous edge 1.5 ns after a rising clock edge
     - the characteriser's search under those conditions; ``make crosscheck`` runs every entry
       again under them
   * - clock gating
     - not allowed
     - a stopped clock loses QN once the retention time has passed, and with CLK stopped high Y
       floats and the cell draws 1013.6 nW at tt_zb with D high and 1744.4 nW with D low, the
       Liberty leakage of those states

A clock transition limit is the largest transition of the sweep (20 ps, 120 ps, 350 ps, 700 ps,
1 ns) up to which every row of the retention bench holds: each floating node for 20 ns, QN at 1
above 80 % of vdd over the falling edge and the 10 ns low phase, QN at 1 above 50 % of vdd
over the next rising edge with D at 0 again, and a second ``kb_tspc_1`` on the same clock, whose D
takes QN with no wire, within 20 % of vdd of the old value through the high phase after QN
changes, for QN falling and rising. At the slower edges the rising-edge dip sets the
limit at tt_fb in the isolated style. At ff_fb, with 0.7 ns edges, the second flip-flop captures
the new value and the dip takes QN below 30 % of vdd.

Measured limits
---------------

The figures below come from ``make limits`` on the commit that re-sized the cell for a second
flip-flop on the same clock (design review 53), with 8 cores, on the netlists that ``signoff
extract`` wrote.

.. list-table:: Shortest retention at ff_fb, over every allowed clock transition
   :header-rows: 1

   * - style
     - shortest time
     - node and case
     - clock transition
   * - isolated
     - 30.4 ns
     - QN at 0, CLK low, D fallen to 0
     - 0.12 ns
   * - plain
     - 22.5 ns
     - QN at 0, CLK low, D fallen to 0
     - 0.12 ns

Retention alone would allow a clock down to 1 / (2 x 22.5 ns), about 22 MHz, in the plain style
at ff_fb. We sell 50 MHz, which leaves every floating node twice the half period. At the four
Liberty corners every node holds for the whole 100 ns window of the bench.

The coupling limit is the largest ratio at which QN keeps 80 % of vdd from the opposite rail
through a 10 ns low phase, with an aggressor swinging rail to rail in 50 ps, both at the lightest
load sold (one ``kb_tspc_1`` D pin and no wire) and at the heaviest (6 fF). QN at 0 against a
rising aggressor sets every limit. The least limit found is 0.125 (plain style, ff_fb), and the
sold 0.1 is 0.8 of it, the most that ``kobiasgen.coupling`` allows. At a ratio of 0.05 the
step on QN agrees with the charge-sharing hand value, vdd times the ratio, within 2 % at every
corner; the study fails beyond 25 %.

The generated tables hold every figure of the two sweeps.

.. include:: kb_tspc_1_retention.rst

.. include:: kb_tspc_1_coupling.rst
