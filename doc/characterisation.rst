Characterisation
================

We characterise every cell on the netlist that ``signoff extract`` writes
(``build/extracted/CELL.spice``, Magic's extraction with wiring capacitance), with the kit's
PSP models for ngspice. ``python3 -m kobiasgen.characterise signoff/CONFIG.toml`` runs one
ngspice process for each cell and corner, with one thread, in a run folder of its own, and a
process pool as wide as the machine. Each process loads the models once and steps through the
table points with ``alterparam`` and ``reset``.

Corners
-------

=======  =======  ========  ========  ========
corner   process  vdd (V)   temp (C)  fbb (V)
=======  =======  ========  ========  ========
tt_zb    tt       1.20      25        0.0
ss_zb    ss       1.08      125       0.0
tt_fb    tt       1.20      25        0.3
ss_fb    ss       1.08      125       0.3
=======  =======  ========  ========  ========

The bias follows the style. In the isolated style VNW is vdd - fbb and VPW is fbb. The plain
style has no VPW, so its forward-bias corners bias the PMOS alone.

Method
------

- Each table point is one transient run with a rising and then a falling input edge. The input
  is a straight ramp whose 20 % to 80 % time is the table's input transition.
- Delays are taken at 50 % of vdd, slews from 20 % to 80 %, as in sg13g2_stdcell.
- Tables are 5 x 5: input transitions of 10, 40, 120, 350 and 1000 ps, and loads of 1, 4, 12,
  35 and 100 fF per unit of drive (eight times these for ``kb_inv_8``).
- Energy per arc is the energy that all supplies deliver during the edge, less leakage and,
  on a rising output, less the load's C vdd². An input edge can return charge through the gate
  capacitance to VDD, so the energy of a falling output can be slightly negative. The sum of the
  two edges is the meaningful figure.
- Input capacitance is the charge the input source delivers over an edge divided by vdd, the
  median over the table points, for each edge.
- Leakage is read by ``op`` with the input held at each level, as the power of all sources, so
  the high state includes the gate leakage drawn from the input driver.

``python3 -m kobiasgen.liberty`` writes one Liberty file for each configuration and corner
(``lib/CONFIG_CORNER.lib``) with pg_pin groups for VDD, VSS, VNW (nwell) and, in the isolated
style, VPW (pwell), a voltage_map for each corner and related_bias_pin on every signal pin.
``python3 -m kobiasgen.verilog`` writes the Verilog models with specify delays taken from the
tt_zb Liberty at the middle table point. Cells with no logic have area-only Liberty entries
and no Verilog. signoff judges their tie bench ``well_ties`` instead, which holds every bias net
0.3 V inside the rails and requires less than 1 nA from it.

Cross-checks
------------

signoff re-simulates the delay, slew, capacitance, leakage and energy of each Liberty file.
Two figures are not re-simulated by signoff, and we check them ourselves.

- The Verilog specify delays equal the Liberty entries they came from (``tests/test_verilog.py``,
  with unequal rise and fall so a swap is caught).
- The forward-bias speed-up is compared with a second ngspice run that uses a deck of its own
  (pulse stimulus, both biases in one run). ``make crosscheck`` runs it for ``kb_inv_1`` at tt
  and ss at 40 ps and 4 fF, and fails above a 3 % difference.

Results
-------

The tables below are written by ``python3 -m kobiasgen.compare`` from the committed Liberty
files, which ``make views`` produced on the 8-core development machine for the commit that
added this note, and from the kit's sg13g2_stdcell Liberty at the matching corner. Both are read
by bilinear interpolation at the same input slew and load. The kit has no forward-bias corner.

.. include:: characterisation_tables.rst

Notes on the figures:

- Our inverters are slightly faster on the falling edge than the kit's and about equal on the
  rising edge, with 14 to 28 % more input capacitance and about 20 % more switching energy
  for the x1, because the devices are wider (0.80 and 1.20 um against 0.74 and 1.12 um).
- Forward bias of 0.3 V speeds the isolated inverters up by about 10 % on both edges. The plain
  inverters gain only on the rising edge, because their NMOS body stays on VSS.
- Forward bias raises leakage three to four times at tt and four to five times at ss.
