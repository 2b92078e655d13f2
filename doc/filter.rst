Guard-gate filter
=================

``kb_ggf_D`` passes A to X and removes pulses narrower than δ, the number in its name in ps. A
delay element of long-channel inverters turns A into AD, a copy of A delayed by about δ. The
guard gate is an inverting C-element: G falls only while A and AD are both high, rises only while
both are low, and floats while they disagree. An output inverter drives X from G. A pulse on A
that ends before AD takes it up never drives G, so X does not move.

The library holds ``kb_ggf_500`` and ``kb_ggf_180``, each in the isolated and the plain style.
Every size comes from the parameter set (``cells/kb_ggf_500.toml``), and the stage count and
channel length of the delay element come from the calibration below.

.. list-table:: Pins
   :header-rows: 1

   * - pin
     - direction
     - function
   * - A
     - input
     - data, possibly carrying a single-event transient
   * - X
     - output
     - A with every pulse narrower than δ removed, delayed by about δ
   * - VDD, VSS
     - supply
     - rails
   * - VNW, VPW
     - bias
     - PMOS and NMOS bodies (VPW in the isolated style only)

The Verilog model removes pulses narrower than its path delay rather than δ (``assign X = A``
with the Liberty's delay, 0.263/0.266 ns for ``kb_ggf_180`` and 0.592/0.603 ns for
``kb_ggf_500`` at central tt_zb), so which pulses the cell removes is given by the filter bench,
not by gate-level simulation.

.. list-table:: Devices (um)
   :header-rows: 1

   * - part
     - PMOS W
     - NMOS W
     - L
   * - delay stages (A to S1 to AD)
     - 0.90
     - 0.30
     - from the calibration
   * - guard gate, two in series each side
     - 0.80
     - 0.42
     - 0.13
   * - output inverter
     - 1.20
     - 0.80
     - 0.13

.. list-table:: Cells
   :header-rows: 1

   * - cell
     - stages
     - stage L (um)
     - width (sites)
     - area (um2)
   * - ``kb_ggf_180``
     - 2
     - 0.240
     - 9
     - 19.96
   * - ``kb_ggf_500``
     - 4
     - 0.400
     - 14
     - 31.05

The delay stages are drawn in pairs that share a supply column, and the guard gate shares one
with the output inverter. A reaches the first stage and the guard gate's A inputs by a poly bar
under the NMOS row. The cells are tapless, like every row cell but the tap and the end-cap.

Calibration
-----------

δ is the filter's removal width, not the delay element's delay. A pulse passes only when both
guard-gate inputs overlap long enough for G to pull X across, which takes 70 to 100 ps at tt_zb.
The generator therefore chooses the chain on the measured removal width.

``python3 -m kobiasgen.calibrate`` simulates the filter's schematic at tt_zb for 2, 4, 6 and 8
stages at eleven lengths from 0.13 to 0.60 um, and writes ``cells/calibration/delay.toml``. For
each chain the table holds:

- ``element_ps``, the delay from A to AD, the mean of both edges;
- ``removal_ps``, midway between the widest pulse removed and the narrowest pulse passed, of
  either polarity;
- ``dead_band_ps``, the removal width less the element's delay, which is the overlap that the
  guard gate needs.

For a δ the generator takes the fewest stages whose lengths reach it and interpolates the length
linearly, on the 5 nm grid. The table was run with 0.2 fF on every node that a stage drives. At
that value the schematic of ``kb_ggf_180`` removes the same pulses as its extraction, and
``kb_ggf_500`` comes out 2 % wider (design review 44). The filter and the delay element share the
table, and ``kb_d1d2_D`` will take its chain from ``element_ps``.

``make calibration`` simulates each filter's chain from the table again and fails above 2 %. In
the run of the committed table both chains removed pulses within 0.6 % of δ (``kb_ggf_180``
179.0 ps, ``kb_ggf_500`` 497.5 ps).

The delay element spans 63 ps to 1.6 ns, so any δ from 100 to 1000 ps can be built as a delay.
The filter cannot remove pulses narrower than about 137 ps, because the shortest element (two
stages at 0.13 um) already takes 63 ps before the guard gate's overlap. A filter with a δ under
the first removal width of the table is refused (design review 42, ``signoff/pending``).

Filter bench
------------

The ``filter_500`` and ``filter_180`` benches run ``python3 -m kobiasgen.filterbench`` on the
netlist that signoff extracts, at every corner. A is driven by pulses with 40 ps edges (20 to
80 %) and X is loaded with 4 fF. Each search halves the width eleven times between one input
ramp and three times δ plus 200 ps.

- A pulse is removed while X stays within 10 % of vdd of its rail, and passes once X comes within
  10 % of vdd of the other rail. Pulses in between leave a partial glitch on X.
- High pulses (from a low A) and low pulses (from a high A) are searched apart. The widest pulse
  removed is the lesser of the two, and the narrowest passed the greater.
- For the hold rows the guard gate's two AD gates are moved to a source of their own in a copy of
  the extracted netlist. A then switches while AD stays, and the run reads how long G stays
  within 10 % of vdd of its rail, up to a 200 ns window.

.. list-table:: Rows of each filter bench
   :header-rows: 1

   * - row
     - bound
     - corners
   * - widest pulse removed
     - at least 0.9 δ
     - tt_zb
   * - narrowest pulse passed
     - at most 1.1 δ
     - tt_zb
   * - widest pulse removed
     - at least 0.5 δ
     - all
   * - narrowest pulse passed
     - at most 2 δ
     - all
   * - G hold time
     - at least 10 δ
     - all

δ is calibrated at tt_zb only, so the other corners are held to half and twice δ. G floats in use
for at most the element's delay, which is less than δ, and ten times δ is the margin we ask of its
hold time.

``make crosscheck`` runs ``kobiasgen/filtercheck.py``, a second deck on the extracted cells. At
tt_zb it applies fixed pulses 3 % inside each bound that the search found, which must be removed
and passed as the bound says. At ff_fb it reads G 3 % before and after each hold time that ended
inside the window, where G must be inside and then outside its band.

Results
-------

The figures below come from the filter benches in the clean-clone CI run of 7b8ec5f (8 cores),
in ps, for the isolated style. Removed is the widest pulse removed and passed the narrowest
pulse passed, each the worse of the two polarities. Element is the delay from A to AD.

.. list-table:: ``kb_ggf_500``
   :header-rows: 1

   * - corner
     - removed
     - passed
     - passed less removed
     - element
   * - tt_zb
     - 495.7
     - 524.4
     - 28.7
     - 421.5
   * - ss_zb
     - 790.8
     - 833.9
     - 43.1
     - 673.0
   * - tt_fb
     - 445.5
     - 469.4
     - 23.9
     - 379.5
   * - ss_fb
     - 700.7
     - 740.6
     - 39.9
     - 600.6
   * - ff_fb
     - 419.2
     - 449.5
     - 30.3
     - 377.7

.. list-table:: ``kb_ggf_180``
   :header-rows: 1

   * - corner
     - removed
     - passed
     - passed less removed
     - element
   * - tt_zb
     - 165.6
     - 192.3
     - 26.6
     - 99.6
   * - ss_zb
     - 249.8
     - 300.4
     - 50.6
     - 151.6
   * - tt_fb
     - 147.2
     - 171.2
     - 24.0
     - 90.0
   * - ss_fb
     - 219.2
     - 263.6
     - 44.4
     - 135.4
   * - ff_fb
     - 115.3
     - 145.9
     - 30.6
     - 80.6

- At tt_zb both filters meet the 0.9 δ and 1.1 δ rows, ``kb_ggf_180`` by 3.6 ps on the removed
  side.
- The removal width follows the delay element across corners. The widest pulse removed is 1.39
  to 1.58 times δ at ss_zb and 0.64 to 0.84 times δ at ff_fb. At every corner a filter removes
  every transient up to half its δ and passes every pulse wider than twice δ. A design that
  needs a tighter band must size δ for its corner.
- The plain style is within 1 % of these at zero bias. With forward bias it removes 3 to 5 %
  wider pulses, because only VNW is biased.
- G floated at 1 for the whole 200 ns window at every corner. At 0, where the PMOS of AD leaks
  it up, it held 22.3 ns (``kb_ggf_500``) and 22.1 ns (``kb_ggf_180``) at ff_fb, 45 and 123
  times δ, and the whole window elsewhere.
