Characterisation
================

We characterise every cell on the netlist that ``signoff extract`` writes
(``build/extracted/CELL.spice``, Magic's extraction with wiring capacitance), with the kit's
PSP models for ngspice. ``python3 -m kobiasgen.characterise signoff/CONFIG.toml`` runs one
ngspice process for each cell and corner, with one thread, in a run folder of its own. The
process pool is as wide as the cores the process may use (its CPU affinity, so ``taskset``
narrows it). Each process loads the models once and steps through the table points with
``alterparam`` and ``reset``.

Corners
-------

The corners are the locked part of each configuration (``signoff/CONFIG.limits.toml``). The
configuration adds only the Liberty file of each corner that has one.

=======  =======  ========  ========  ========  =======
corner   process  vdd (V)   temp (C)  fbb (V)   Liberty
=======  =======  ========  ========  ========  =======
tt_zb    tt       1.20      25        0.0       yes
ss_zb    ss       1.08      125       0.0       yes
tt_fb    tt       1.20      25        0.3       yes
ss_fb    ss       1.08      125       0.3       yes
ff_fb    ff       1.32      125       0.3       no
=======  =======  ========  ========  ========  =======

The bias follows the style. In the isolated style VNW is vdd - fbb and VPW is fbb. The plain
style has no VPW, so its forward-bias corners bias the PMOS alone. ff_fb is the leakiest
corner. No timing view is sold there, so the characteriser and the Liberty writer skip it and
say so, while signoff runs logic and the well-tie bench at all five corners.

Method
------

- Each table point is one transient run with a rising and then a falling input edge. The input
  is a straight ramp whose 20 % to 80 % time is the table's input transition.
- Delays are taken at 50 % of vdd, slews from 20 % to 80 %, as in sg13g2_stdcell.
- Tables are 5 x 5: input transitions of 10, 40, 120, 350 and 1000 ps, and loads of 1, 4, 12,
  35 and 100 fF per unit of drive (eight times these for ``kb_inv_8``).
- The largest time step of a point is a tenth of the faster of the input ramp and the output
  transition we expect there. The expected transition is 5 ps, plus 0.08 of the input
  transition, plus 2.5 ns per pF of load per unit of drive, which lies below every inverter
  edge we measured at tt. After each input edge the run waits 0.1 ns plus 40 ns per pF per
  unit of drive.
- Supply energy and input charge are integrated by ngspice itself, on 1 pF capacitors fed by
  current-controlled sources, because ``meas integ`` over the source currents drifts with the
  step at every breakpoint. The meters start each run at 0 V, because ``meas`` keeps only seven
  digits.
- Every window must close with the output within 1 % of vdd of its rail, or the run fails.
- Input capacitance is the charge the input source delivers over an edge divided by vdd, the
  median over the table points, for each edge.
- Leakage is read by ``op`` with the inputs held at each combination of levels, as the power of
  all sources, so a high input adds the gate leakage drawn from its driver. Each state is named
  by the levels applied (``!A`` and ``A``, or ``!A & B & !C`` for three inputs), so a
  non-inverting cell gets the same names as an inverting one.

``python3 -m kobiasgen.stepcheck signoff/central.toml`` (``make steps``) holds the step rule.
It runs ``kb_inv_1`` and ``kb_inv_8`` at tt_zb and ss_fb at the four corners and the middle
of the table, once with the rule and once as the characteriser ran before (1 ps steps and a
0.5 ns settle), and fails if any delay, slew or energy entry moves by more than 1 %. Over the
whole 5 x 5 grid the largest move was 0.36 % (a slew of ``kb_inv_8`` at tt_zb, from
``python3 -m kobiasgen.stepcheck signoff/central.toml --all-points`` on the development machine
for the commit that added this note). A configuration that holds ``kb_maj3_1`` has it checked too,
with the rules of a cell of several inputs below, and so is ``kb_ggf_500``.

The guard-gate filters (doc/filter.rst) move X only about δ after A. Their parameter sets give
``delay_ns``, the longest delay from A to X with margin (1.2 ns for ``kb_ggf_500`` and 0.5 ns
for ``kb_ggf_180``), and every window waits that long on top of its settle. The input pulse of
a table point is then always wider than δ, so the filter passes it.

Internal energy
---------------

The internal energy of an edge is the mean of the energy drawn from the supplies and the
energy delivered to ground, less half the load's C vdd² and less leakage. The switching energy
of the load, C vdd² / 2 for every edge, is left to the power tool. By charge conservation the
mean equals the supplies' energy, plus vdd / 2 times the charge into the input, less C vdd²
where the output rises, which is how the characteriser computes it. A cell's own capacitance
is then shared between the edges, no arc is negative, and the two edges of an inverter are
close, as in sg13g2_stdcell.

We took this definition from the kit's Liberty. Counting the supplies alone gave a falling
edge of about -0.5 fJ for ``kb_inv_1`` and a rising edge three times the kit's. On the kit's
own ``sg13g2_inv_1``, extracted by ``signoff extract`` and run through the characteriser's deck
at tt (a one-off run on the development machine, not repeated in CI), the definition gave the
kit's rise_power within 3 % at three table points (1.567 against 1.568 fJ at 40 ps and 4 fF)
and a fall_power 8 to 9 % higher. The difference lies in the falling edge alone, where a
capacitance from the output to VDD counts in full. We have not found which extraction the
kit's tables were made from.

``python3 -m kobiasgen.liberty`` writes one Liberty file for each configuration and corner
(``lib/CONFIG_CORNER.lib``) with pg_pin groups for VDD, VSS, VNW (nwell) and, in the isolated
style, VPW (pwell), a voltage_map for each corner and related_bias_pin on every signal pin.
``python3 -m kobiasgen.verilog`` writes the Verilog models with specify delays taken from the
tt_zb Liberty at the middle table point, one path from each input. Cells with no logic have
area-only Liberty entries and no Verilog. signoff judges their tie bench ``well_ties`` instead, which holds every bias net
0.3 V inside the rails and requires less than 1 nA from it.

Cells of several inputs
-----------------------

The output's function comes from the parameter set, such as ``X = (A & B) | (B & C) | (A & C)``
for ``kb_maj3_1``. ``kobiasgen/logic.py`` reads it with Liberty's operators and precedence, and
the Verilog writer renders the same tree. The function's inputs must be the schematic's input
pins and its output the schematic's one output.

Each input has one arc to the output. The side states of an input are the levels of the other
inputs under which it alone decides the output, and its timing_sense follows from the function
over them. A function that is not unate in every input, such as ``A ^ B`` or a multiplexer, is
refused, since it would need an arc for each sense. The voter's arcs are these.

=====  ========================  ==============
input  side states               timing_sense
=====  ========================  ==============
A      ``!B & C``, ``B & !C``    positive_unate
B      ``!A & C``, ``A & !C``    positive_unate
C      ``!A & B``, ``A & !B``    positive_unate
=====  ========================  ==============

Each arc is characterised at its slowest side state. In the same ngspice process as the tables,
the deck runs the table's middle point (120 ps, 12 fF per unit of drive) at every side state and
holds the state whose worse edge, the larger of cell_rise and cell_fall, is the largest, the
first of equals. The whole table then runs at that state. The deck compares the delays as it
prints them, to six digits, and the characteriser makes the same choice from the printed values
and fails if the two differ. The chosen state is the arc's ``when`` in the record and in the
Liberty, and the record keeps both middle delays of every side state under ``side_states``.

The series stacks change three rules of the method:

- Each input edge runs from the operating point, in a run of its own. A node inside a stack goes
  on charging for nanoseconds after an edge, so an edge that follows soon after another comes
  out faster. On a hand-written netlist of the voter at tt_zb, 40 ps and 4 fF, the falling
  output came 2 % sooner when the input fell 0.33 ns after it rose than when it fell 4 ns after,
  and each further doubling of the gap slowed it by about 0.5 %. From the operating point the
  delay is that of an input held for long, the slowest.
- The run waits 0.3 ns plus 40 ns per pF per unit of drive after each input edge, since at ss_zb
  the voter's output had not settled 0.1 ns after a 10 ps input ramp.
- The expected output transition of the step rule is 20 ps plus 2.5 ns per pF per unit of drive,
  without a share of the input transition, since the first stage sharpens a slow input. The
  voter's output took 43 to 51 ps at ss_zb and 1 fF for every input transition.

An input held at vdd counts as a supply and one held at 0 as ground, so the internal energy of an
edge adds vdd times the charge that each input held high delivers, metered like that of the
switching input. The internal energy grows with the window as the stacked nodes charge, by 1 to
2 % for each doubling on the hand-written netlist. The tables hold it over the window above, and
the step check's reference run keeps that window for these cells and changes the step alone.

Each combinational timing and internal_power group of such a cell carries the ``when`` of its
side state, and the Liberty writer refuses an arc whose timing_sense or ``when`` does not follow
from the function. We write no ``sdf_cond``, because the Verilog paths carry no condition and an
SDF ``COND`` would match none of them. A timer disables an arc whose ``when`` is false under
constant inputs, so a voter with a tied input would lose the arc of an input that still decides
its output. The voters of a TMR register have no tied input.

On the hand-written netlist, a corner of the voter took 30 to 43 s on one core, for 12 runs at
the middle point and 150 table runs. Over the whole table the step check's largest move was
0.27 % at tt_zb and 0.13 % at ss_zb and ss_fb (``--all-points``). These figures are to be taken
again on the drawn cell.

Flip-flop
---------

``kb_tspc_1`` is characterised by ``kobiasgen/sequential.py`` on the same extracted netlist. Each
run holds several copies of the cell, each with its own clock, data and load, in one transient;
a copy first stores the opposite of the value under test with a fast clock edge, so that no slow
edge has moved QN before the edge that is measured. Only the edges that define a figure take the
table's transition.

- Clock to QN: 5 x 5 tables over clock transition and load, both QN edges, energy as for the
  inverters (supplies' energy plus half of vdd times the clock's charge, less leakage and less
  C vdd² on a rising QN). The falling clock edges between are fast. D's edge ends at least 1 ns
  before each measured clock edge begins, longer than any setup entry, which the characteriser
  checks.
- Setup and hold for both D edges: 3 x 3 tables over D transition (10, 120, 350 ps) and clock
  transition (10 ps, 120 ps, 1 ns), searched at the loads and clock the cell is sold for. QN
  drives either the D pin of a second ``kb_tspc_1`` on the same clock or 6 fF, and each entry is
  the larger of the two. The high phase after the test edge lasts 10 ns (``longest_phase_ns`` in
  the operating table of ``cells/kb_tspc_1.toml``, 50 MHz at 50 % duty). D's previous edge comes
  1.5 ns after a rising clock edge, as on a path from another flip-flop. For a hold, that is the
  edge before the test edge's low phase. For a setup, D must hold its old value at that edge, so
  its previous edge comes after a leading clock pulse.
- A capture works when QN lies within 10 % of its rail 0.3 ns after the clock's fall, counted
  from the fall's 50 % point plus half the copy's slowest clock ramp, and the clock-to-QN delay
  is at most 1 % (1 ps at least) over that of a relaxed reference, with D moved 0.5 ns beyond its
  ramp, run first at the same point. Every copy of a point keeps the reference's clock phases, so
  that each meets the test edge from the same state. The search starts from a bracket of 0 and
  100 ps at the first point and of ±15 ps around the neighbouring result afterwards, widens it
  until one end works and the other fails, and bisects to 2 ps in at most six steps. Where a slow
  edge makes a shorter time work below one that fails, the entry is the least time above every
  failure.
- The constraint runs take time steps of up to 10 ps, since their phases are long and flat. At
  central tt_zb, at the middle point, the slowest corner and a 10 ps D with a 1 ns clock, the
  entries lay 0 to 7 ps above those found with the step rule of the other runs. With 25 ps steps
  the setup of a rising D at the last point came out 7 ps lower and failed the second deck. These
  were one-off searches at those points on the development tree of e393575.
- Least high and low clock pulse: the same search over the pulse width at each clock transition,
  the worse of both captured values, with QN at its max_capacitance. That is the sold load of the
  operating table in ``cells/kb_tspc_1.toml`` (6 fF), and the Liberty carries it on QN in place of
  the last table load.
- Every constraint and pulse width is written 10 % of its magnitude (2 ps at least) beyond the
  boundary on the side where the cell works. signoff asks that the cell works at an entry and is
  disturbed 30 % short of it; the margin keeps the entry inside both in another simulator's
  numerics.
- Clock max_transition: the largest transition of 120 ps, 350 ps, 700 ps and 1 ns up to which
  both captures work with slow edges on both sides at 1 fF and at the sold load, QN stays within
  20 % of its rail through the following low phase, and every spec row of the configuration's retention bench holds after
  edges of that transition. The characteriser runs the bench's own deck, under our model header,
  with its window cut to 1 ns past the 20 ns rows. The sweep ends at 1 ns. The isolated style
  stops at 700 ps at tt_fb, where QN's dip at a slower rising edge with D at 0 again passes half
  of vdd, and every other Liberty corner reaches 1 ns. The limits and the retention at each
  corner are in doc/datasheets/kb_tspc_1.rst.
- Pin energy with QN held: the clock's rising and falling edge with D at the stored value
  (``D & !QN`` and ``!D & QN``), and D's edges with the clock high and low.
- Leakage: the operating point of each input state, as for the inverters. While the clock stops
  high, Y floats and the operating point leaves both stage 3 devices partly on, so at tt_zb the
  two clock-high states leak seven to sixteen thousand times more than the others (1013.6 nW
  with D high and 1744.4 nW with D low, against 111.8 and 135.8 pW). With D low, X is left
  floating too and leaks down through MN1D. This is the cell's real state if
  its clock stops high, which is one more reason that clock gating is not allowed on it.

A flip-flop record (``kb_tspc_1``) adds ``ff`` (clock and data pin), the setup, hold and
pulse-width tables, and the input pins' energies by state. The Liberty writer turns them into
the cell's ff group, setup_rising and hold_rising groups on the data pin, a min_pulse_width group
on the clock and internal_power groups with their ``when``. Their templates are written only into
libraries that hold such a cell, so the inverter libraries stay as they were. The Verilog model
is a register loaded on the rising clock edge, with the clock-to-output path, a ``$setuphold`` for
each data edge and a ``$width`` for each clock level, each the middle entry of its table. A
negative hold is written as it is; simulators that do not model negative limits take it as zero.
Yosys reads the model with its default ``read_verilog``, which skips the specify block: its
``-specify`` option accepts neither the notifier argument nor ``$width``.

Cross-checks
------------

signoff re-simulates the delay, slew, capacitance, leakage and the sum of the two energies of
each Liberty file. We check the rest ourselves.

- The Verilog specify delays equal the Liberty entries they came from (``tests/test_verilog.py``,
  with unequal rise and fall so a swap is caught).
- The Verilog setup and hold limits equal the middle Liberty entries of the same data edge
  (``tests/test_verilog.py``, with the two setup tables in both orders).
- ``make crosscheck`` reads ``kb_inv_1`` at 40 ps and 4 fF from every committed Liberty file of
  both configurations and runs a second ngspice deck of its own at that corner: each input edge
  a ramp from the operating point in a run of its own, 1 ps steps, and the energy over 4 ns as
  the mean of supply-side and ground-side meters, less the leakage that the other run averages
  before its edge, with the substrate's return current measured on its own source. Each delay
  and each edge's energy must agree within 1 %, and so must the forward-bias speed-up of each
  delay. The two runs agree to 0.02 % and the two energy edges of ``kb_inv_1`` differ by 4 % or
  more, so a swapped edge fails, and so does the 0.951 scaling that once passed in a shipped
  file.
- Where a configuration holds ``kb_maj3_1``, the same check reads the arc from its input A, holds
  B and C at the levels of the arc's ``when`` by sources metered like supplies, and closes each
  energy window where the characteriser does. On the hand-written netlist the two runs agreed
  within 0.05 % at the four Liberty corners. At tt_zb the voter's two edges differed by 12 % in
  delay and 29 % in energy, and holding the other side state moved every entry by 18 % or more,
  so a swapped edge, a swapped sense and a mislabelled state each fail.
- The edge assignment of the energy is held by test records whose two windows differ twenty
  times, in both orders and for both senses, and so are the energy drawn through an input held
  high, the choice of the slowest side state and the names of eight leakage states
  (``tests/test_characterise.py``).
- Each energy edge of ``kb_inv_1`` at tt_zb lies within a factor of 1.5 of ``sg13g2_inv_1``'s at
  100 ps and 10 fF (``tests/test_compare.py``), so a factor of 2 fails. The kit's two edges
  differ by only 2 %, so this cannot see a swap.

Results
-------

The tables below are written by ``python3 -m kobiasgen.compare`` from the committed Liberty
files, which ``make views`` produced on the 8-core development machine for the commit that
searched the constraints of ``kb_tspc_1`` at the loads and clock it is sold for (design review
54), and from the kit's sg13g2_stdcell Liberty at the
matching corner. Both are read by bilinear interpolation at the same input slew and load. The kit has no forward-bias corner.

.. include:: characterisation_tables.rst

Notes on the figures:

- Our inverters are slightly faster on the falling edge than the kit's and about equal on the
  rising edge, with 15 to 30 % more input capacitance, because the devices are wider (0.80
  and 1.20 um against 0.74 and 1.12 um).
- ``kb_inv_1`` takes 11 % more internal energy than ``sg13g2_inv_1`` on the rising edge and
  24 % more on the falling edge at tt_zb. Our falling edge is the larger one, the kit's the
  smaller, as the run on the kit's extracted cell above would lead one to expect.
- Forward bias of 0.3 V speeds the isolated inverters up by about 10 % on both edges. The plain
  inverters gain only on the rising edge, because their NMOS body stays on VSS.
- Forward bias raises leakage three to four times at tt and four to five times at ss.

Flip-flop against the kit
~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m kobiasgen.compare`` also sets ``kb_tspc_1`` beside ``sg13g2_dfrbp_1`` from the same
files, each figure read at one point (100 ps transitions, 6 fF, which is ``kb_tspc_1``'s
max_capacitance).

.. include:: flipflop_tables.rst

- ``kb_tspc_1`` takes 0.38 of the kit flip-flop's area and its worse clock-to-output edge
  is 2.2 times as fast at tt_zb and at ss_zb. The paper reports its TSPC about twice as fast as the
  kit's flip-flop with 41 % less area. The kit cell holds a reset and both outputs, ours neither.
- Its clock pin is 2.1 times as heavy, since four of the nine gates are clocked and MP1C is
  0.50 by 0.50 um (doc/datasheets/kb_tspc_1.rst).
- The hold of a rising D is positive (59 ps at tt_zb): D rising soon after the edge discharges
  X while Y evaluates. The kit's flip-flop holds with negative times on both edges.
- Against the sizes of the first ``kb_tspc_1`` (commit 62bb59f), the re-size for retention
  costs 3 % on the worse clock-to-output edge at tt_zb and 5 % at ss_zb, 31 % on the setup of a
  rising D (78 to 102 ps at tt_zb), 50 % more clock capacitance and 22 % more energy per cycle.
- The re-size of design review 53 (narrow, long MP1C, a ninth site) cost 2 % on the worse
  clock-to-output edge at tt_zb (107.8 to 110.1 ps) and 3 % at ss_zb, 84 % on the setup of a
  falling D (127.5 to 234.6 ps at tt_zb) and 2.6 times the least low clock pulse, and 12.5 %
  in area, in the Liberty of 3381c7a against that of 8fc39e9. The setup of a rising D and the
  clock capacitance fell, and so did the energy per cycle at tt_zb.
- Searching the constraints at the sold loads and clock (design review 54) then raised the setup
  of a rising D at tt_zb from 65.3 to 94.2 ps and the hold of a rising D from 52.9 to 59.1 ps,
  and moved the hold of a falling D from -100.7 to -84.1 ps.
- Energy per cycle with D toggling is about a sixth of the kit cell's. The kit's output
  tables include the load's C vdd²/2 (about 4 fJ at 6 fF) and ours do not; the kit's second
  output is left out.
- Forward bias of 0.3 V speeds the clock-to-QN delay up by 10 to 15 %.
- Characterisation takes 140 to 180 s per Liberty corner on one core (``seconds_by_part`` in
  each record of the ``make views`` run above), of which the constraint searches take half,
  against a budget of about 60 s. This stands in ``signoff/pending``.

Voter against the kit
~~~~~~~~~~~~~~~~~~~~~

The kit has no majority cell, so ``python3 -m kobiasgen.compare`` sets ``kb_maj3_1`` beside the
same voter built from the kit's nearest cells, three ``sg13g2_nand2_1`` into one
``sg13g2_nand3_1``. The kit's voter is read stage by stage as a timer reads it, at 100 ps on
the input and 10 fF on X, and ours at the same point from the arc of each input's slowest side
state. The Liberty files are those of the ``make views`` run of commit 4782b5f, which added
the voter.

.. include:: voter_tables.rst

- ``kb_maj3_1`` takes 7 % less area than the four kit cells and leaks 19 % less at tt_zb.
- Its falling X is within 3 % of the kit voter's from every input, and its rising X is 7 to 9 %
  slower.
- Each input loads its driver with 30 to 35 % less capacitance, since our NAND2 devices are
  0.60 um wide.
- Characterisation takes 40 to 45 s per Liberty corner on one core in the isolated style and 55
  to 61 s in the plain style (``seconds`` in each record of that run, with other runs on the
  machine).

