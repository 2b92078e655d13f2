Design review
=============

The plan was reviewed before design work, from the requirements and the plan alone. Each
finding below gives the failing case, its severity, the fix taken into the plan and the test
or run that covers it. Findings 12 to 14 came later, from throwaway prototypes. Findings R2.x
come from a second reading of the plan, in which nothing was simulated. Findings 18, 19a to 19c
and 27 were found by runs of the characteriser against the kit's cells and a planted slip in a
shipped Liberty file. Findings 20, 21, 28 and 29 came from placing and routing netlists of 2,000
``kb_inv_1`` and ``kb_inv_8`` cells at 50 % to 95 % utilisation, and from a random draw of
faults against our own checks. Findings 30 to 33 came from the first signoff runs of
``kb_tspc_1``, 34 to 37 from its retention and coupling benches and the block check of its QN
nets, and 38 from the first CI run after its re-size. Findings 39 to 41 came from
characterising ``kb_maj3_1`` and placing voted bits in the CI blocks, 42 to 45 from calibrating and characterising the guard-gate filters, and 46 to 52 from
holding the flip-flop's pulses at its load, a second deck of its constraints at every corner, a
second extraction of a QN net and a block with many ports. Finding 53 came from one flip-flop
feeding another on the same clock, 54 from holding the constraints at the sold loads and
clock, 55 from a run of the kit's M1.e rule on abutted cells outside signoff, and 56 from the
central block that 55's pin change re-routed. Rows marked open have no covering test yet and stand in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - NWell over nBuLay 2.14 um tall (2.48 to 4.62) in a lone isolated cell. Magic reads it
       as pnp area, so every PMOS extracts as pnpMPA and LVS fails.
     - high
     - NWell and nBuLay overhang the VDD edge by 0.24 um and each side by 1.0 um, so the band
       is at least 2.38 um by W + 2.0 um.
     - ``tests/test_pnp.py`` (every lone isolated cell passes, a 2.14 um band fails, 2.30 um
       fails and 2.31 um passes); signoff lvs on ``kb_inv_1`` in ``signoff/central.toml``.
   * - 2
     - Plain cells labelled VPW on the substrate while the tap tied the substrate to VSS, so
       any plain block shorts VPW to VSS and forward bias drives VSS.
     - high
     - The substrate is VSS in every block. Plain cells have no VPW, their NMOS bodies are
       VSS, and their forward-bias corner biases VNW alone.
     - ``tests/test_cells.py`` (no VPW in a plain cell's ports, CDL, LEF or labels; plain
       NMOS body is VSS); signoff lvs on ``kb_inv_1_plain`` and ``kb_biastap_plain`` in
       ``signoff/plain.toml``, and routed on the plain block.
   * - 3
     - An isolated neighbour's nBuLay overhang depended on its own active margin, so next
       to the ΔTMR island it left a gap that breaks NBL.b and opens the ring.
     - high
     - Every isolated cell overhangs nBuLay by exactly 1.0 um at each side and keeps
       Iso-PWell-Activ 0.24 um from its side edges. The island starts its nBuLay 1.0 um inside.
     - ``tests/test_cells.py`` holds the overhang and margin for every isolated cell; signoff
       abutment in ``signoff/central.toml`` pairs every cell with ``kb_endcap``; ``make
       isolation`` finds the ring of a row of each cell between end-caps closed. Abutment against
       ``kb_dtmr`` is open.
   * - 4
     - One Liberty file holding cells of several configurations, with the ΔTMR in one without
       ``differs``, fails arcs.
     - medium
     - One Liberty file per signoff configuration and corner; the ΔTMR in its own
       configuration.
     - ``lib/CONFIG_CORNER.lib`` for each configuration and corner; signoff liberty and arcs
       pass on both configurations. The ΔTMR configuration is open.
   * - 5
     - The central set had no fill and no end-cap, so no row of it could be closed.
     - medium
     - Fills and the end-cap join the central set, ahead of the specification's order.
     - ``kb_fill_1``, ``_2``, ``_4`` and ``kb_endcap`` pass drc, abutment, lvs, pex, lef in both
       configurations; signoff routed passes on the block of each configuration (``make
       block-central``, ``make block-plain``).
   * - 6
     - Characterisation with a process per point takes about 58 min on 2 cores.
     - high
     - One ngspice process per cell and corner with alter loops, 3 x 3 constraint tables,
       stage times measured on 8 and 2 cores.
     - ``make test`` prints the time of every stage; the closing notes give them on 8 cores and
       under ``taskset -c 0,1``.
   * - 7
     - The ΔTMR island is wider than the tap pitch OpenROAD leaves before placement.
     - high
     - Islands carry their own taps and are placed as fixed instances before tap cells.
     - open: no island or block yet.
   * - 8
     - At a row end the first VPW tie could be 27 um from an NMOS, past LU.b, and the kit deck
       does not see it because it grows P+ ties through the ring.
     - medium
     - ``kb_endcap`` holds VPW and VNW ties inside its wall; our isolation check measures LU.b
       inside each ring.
     - ``tests/test_isolation.py`` (an N+Activ 20.5 um from its only tie fails, 19.5 um passes;
       a tie in another ring or in the substrate does not count); ``make isolation`` on a row of
       each isolated cell and ``make isolation-block`` on the routed isolated block.
   * - 9
     - The ΔTMR's Q keeps toggling while ff2 alone misses, so a toggle rate read at Q
       overstates the triplet by about 1.45x.
     - medium
     - A cycle counts only when all three stages capture.
     - open: toggle bench not written.
   * - 10
     - Area rules off the 5 nm grid (Act.d 0.122 um2) pass a wrong 0.120 when both are snapped.
     - low
     - Entries keep the deck's unit and are compared as exact decimals; only drawn coordinates
       are snapped. nmosi values come from the deck file.
     - ``tests/test_rules.py`` (0.120 against 0.122 fails, one grid step either way fails, a
       garbled deck line or value fails, nokit fails); ``python3 -m kobiasgen.rules`` in
       ``make test``.
   * - 11
     - The plan gave the VNW to VPW margin as 0.6 V, but at ss_fb it is 1.08 - 2 x 0.3 = 0.48 V.
     - low
     - The margin is stated as vdd - 2 fbb.
     - ``doc/template.rst``, Bias. The datasheet figure is open.
   * - 12
     - A tap and a fill without pSD in the PMOS band left two cells of N and FS rows touching
       only at a pSD corner across VDD, which fires pSD.a and pSD.b.
     - high
     - pSD covers the PMOS band across every cell, as full-width strips around an N+ tie.
     - signoff abutment and routed on both configurations (``kb_biastap`` and ``kb_endcap``
       hold the strips).
   * - 13
     - The deck checks nmosi.c only inside a closed ring, so an open row between taps never
       tests it.
     - medium
     - Every configuration names ``kb_endcap`` as ``library.endcap`` once it exists; our
       isolation check runs on closed rows.
     - ``library.endcap`` names ``kb_endcap`` in both configurations, and signoff drc passes;
       ``make isolation`` on closed rows and ``make isolation-block`` on the routed block.
   * - 14
     - Cell-level LVS matched an inverter with its well labels removed, because bodies are
       matched by topology.
     - low
     - None at cell level; the routed block's LVS compares every body.
     - signoff routed on both configurations.
   * - R2.1
     - Retention of the TSPC stage is quoted at ss, 125 C and forward bias, but leakage is
       worst at ff, so a 1 MHz clock can lose QN on a fast, hot die.
     - high
     - Retention is measured at ff, 125 C, the highest supply and forward bias, for both stored
       values and both clock phases; the shortest is the datasheet limit, with a spec row.
     - signoff spec rows ``retention_*`` (``benches/tspc_retention.sp``) at every corner, both
       styles; ``make limits`` (``kobiasgen.retention``); doc/datasheets/kb_tspc_1.rst.
   * - R2.2
     - A 1 ns falling clock edge can discharge a stored QN = 1 through N(CLK) and N(Y) while
       every rising-edge arc still passes.
     - high
     - The clock max_transition also requires QN to keep a stated level after the falling
       edge and through the low phase, at every corner and both biases.
     - The retention bench's rows at each corner's ``tclk``; the characteriser's clock sweep
       stops at the first transition where a row fails; ``make limits`` requires ``tclk`` to be
       that limit; ``kobiasgen.ffcheck`` at the Liberty max_transition.
   * - R2.3
     - QN of ``kb_tspc_1`` floats while CLK is low and is a routed output, so coupling from
       neighbouring wires can flip it.
     - high
     - QN may drive only an adjacent ``kb_inv_1`` over a short net with a stated coupling
       limit, enforced by the block scripts and benched with CLK low.
     - signoff spec rows ``coupling_*`` (``benches/tspc_coupling.sp``) at the sold ratio;
       ``make limits`` (``kobiasgen.coupling``: limit at every corner, hand check of the step);
       ``make block-central`` and ``make block-plain`` hold the ratio on every QN net
       (``block/qn_coupling.py``).
   * - R2.4
     - Critical charge taken with CLK at one level overstates the weaker node (QN with CLK
       low, X with CLK high).
     - medium
     - Strikes at each node with CLK low and high, both stored values and both D levels; the
       lowest critical charge and its condition are reported.
     - open: SET study not written.
   * - 18
     - Every transient stepped at 1 ps from start to end, so ``kb_inv_8`` took 27 s per corner
       on one core, and a library with flip-flops and the ΔTMR would not fit CI on 2 cores.
     - high
     - The largest step is a tenth of the faster of the input ramp and the expected output
       transition, and the settle tail follows the load (5.3 s per corner for ``kb_inv_8``).
       Supply energy and input charge are integrated on meter capacitors, because
       ``meas integ`` drifted with the step.
     - ``make steps`` (every delay, slew and energy entry of ``kb_inv_1`` and ``kb_inv_8`` at
       tt_zb and ss_fb, four table corners and the middle, within 1 % of 1 ps steps);
       ``tests/test_characterise.py`` (step rule, a case just past 1 % either way, a missing
       point or entry fails).
   * - 19a
     - Leakage states were named as if every cell inverted, so a non-inverting cell had its two
       leakage values exchanged.
     - medium
     - Each state is named by the input level applied (``!A``, ``A``).
     - ``tests/test_characterise.py`` (unequal leakages in both orders keep their input level).
   * - 19b
     - A falling output of ``kb_inv_1`` reported -0.49 fJ of internal energy, because only the
       supplies were counted and the input returns charge to VDD through the PMOS gate.
     - medium
     - The kit's definition: the mean of the energy from the supplies and the energy to ground,
       less half the load's C vdd², less leakage (``doc/characterisation.rst``).
     - ``tests/test_characterise.py`` (energy by hand; records whose windows differ twenty times,
       both orders, both senses); ``tests/test_compare.py`` (each edge within 1.5 times
       ``sg13g2_inv_1``'s, a factor of 2 fails); ``make crosscheck`` (each edge against a second
       deck that takes ground-side and supply-side meters).
   * - 19c
     - ``make crosscheck`` read the characteriser's records, so a ``kb_inv_1`` cell_fall scaled
       by 0.951 in ``lib/central_ss_zb.lib`` passed it and signoff's arcs.
     - medium
     - The compared point is read from each committed Liberty file, at every Liberty corner of
       both configurations, with a 1 % bar.
     - ``make crosscheck`` on eight files; ``tests/test_crosscheck.py`` (the 0.951 scaling in a
       copy of the shipped file fails, a case just past 1 % either way, swapped edges and biases,
       a missing or garbled file or log).
   * - 27
     - The pool took ``os.cpu_count()``, which is 8 even under ``taskset -c 0,1``, so a 2-core
       run started four times as many ngspice processes as cores.
     - low
     - The pool takes the process's CPU affinity.
     - ``tests/test_characterise.py`` (one allowed core gives one worker).
   * - 20
     - The VPW and VNW stripes on Metal3 were 0.29 um wide on the 0.42 um track pitch, which
       leaves 0.175 um to a wire on the next track, below M3.b (Mn.b). Each stripe took three
       tracks: an isolated row pair kept 10 of 22 Metal3 tracks, a plain one 16 of 22.
     - medium
     - ``bias_track_width`` is Mn.a, one track; the template refuses a width that cannot hold a
       Via2 inside Mn.c or leaves less than Mn.b to an Mn.a wire on the next track. The flow's
       stripes take the same entry. A row pair now keeps 18 of 22 tracks (isolated) and 20 of
       22 (plain).
     - ``block/tracks.py`` on every routed block, which fails when a stripe or its vias take
       more than its own track; ``tests/test_tracks.py`` (the counts above by hand, 0.22 um just
       inside and 0.23 um just past M3.b, a via pad wider than its stripe);
       ``tests/test_rules.py`` (widths and pitches just inside and past the template's limit).
   * - 21
     - A ``kb_biastap`` with its P+ tie removed passed every check, because every row that the
       isolation check saw was shorter than 2 LU.b, so the end-caps' ties served every N+
       diffusion. An end-cap with its tie removed passed signoff too and was seen only on a
       freshly streamed block.
     - medium
     - ``make isolation`` adds ``row_long``: logic cells on both sides of one tap, each side
       LU.b plus the widest logic cell long, so some N+ diffusion is served only by the tap and
       some only by an end-cap.
     - Faults ``tap_tie_removed`` and ``endcap_tie_removed`` (signoff's faults, through
       ``make isolation``); ``tests/test_ties.py`` (each tap and end-cap holds a P+ tie whose
       contacts lie under the Metal1 of VPW, or of VSS in the plain style; the long row fails
       without either cell's p-well tie).
   * - 28
     - ``kb_inv_8``'s A pads lay 1.02 um apart, off the 0.48 um grid, so only one of four took a
       Via1 on a track crossing, and ``kb_inv_1``'s A pin held one crossing. A pin with a single
       landing leaves the router one way in.
     - medium
     - Every signal pin offers at least two landings: crossings of the routing grid where a
       Via1 and its Metal1 enclosure (V1.c, V1.c1 endcaps either way) lie inside the pin. The
       ``kb_inv_8`` pads span to M1.b from the source straps (three landings). They still lie
       under the VPW stripe in the isolated style, so a route leaves them on Metal2 and climbs
       to Metal3 on a neighbouring track, which the one-track stripe now leaves free. Source contacts
       are packed toward their rail, so ``kb_inv_1``'s A pin spans two tracks, and it keeps
       M1.e from the output, beside which it runs for more than 1 um.
     - ``tests/test_pins.py``: every signal pin of every committed LEF, and cases of one grid
       step short, either endcap orientation, a landing split across two rectangles, and a
       garbled or missing LEF.
   * - 29
     - The CI blocks were inverter chains at 38 % to 44 % logic utilisation, which proved little
       about routing.
     - medium
     - Each CI block is 480 ``kb_inv_1`` and 120 ``kb_inv_8`` with random connections from a
       fixed seed, fan-out up to 4 and 16, at about 80 % utilisation with taps and end-caps.
     - signoff's routed on both blocks; ``make isolation-block``; ``tests/test_netlist.py``
       (fan-out reaches each cell's limit and no more, every input driven, the seed repeats).
   * - 30
     - signoff's logic check failed ``kb_tspc_1`` at ff_fb: QN, floating while CLK is low, rose
       to 0.154 V 5.4 ns into a 6 ns vector, past the check's 10 % band.
     - medium
     - Both configurations set ``step_ns = 2`` for the flip-flop, inside its operating condition
       of a clock above 50 MHz. Retention itself stays with the retention bench (review 6.1).
     - signoff logic at ff_fb and the four Liberty corners, both styles.
   * - 31
     - Constraints judged by the captured level alone disagreed with signoff's arcs, which takes a
       capture as working with no glitch and under 1 % push-out and wants it disturbed 30 % short
       of the entry: the hold of a falling D was 5 % too optimistic and the least high pulse
       43 % too long.
     - high
     - A capture works when QN ends within 10 % of its rail and the clock-to-QN delay is at most
       1 % over a relaxed reference in the same run. Each entry lies 10 % of its magnitude beyond
       that boundary on the working side.
     - signoff arcs at the four Liberty corners, both styles; ``make crosscheck`` runs
       ``kobiasgen.ffcheck``, a second simulation of the least pulses at tt_zb that must find
       each entry at most 25 % above its own boundary; ``tests/test_ffcheck.py`` (swapped,
       doubled and halved entries fail, the limits just past either way).
   * - 32
     - At tt_fb the Liberty gave 38.8 ps for a falling QN at a 1 ns clock edge and 1 fF, against
       62.3 ps in signoff's run, because the slow falling edge before it had already pulled QN
       down.
     - medium
     - Only the edges that define a figure take the table's transition; the others are 10 ps.
     - signoff arcs (delays and slews at every bend).
   * - 33
     - With the clock stopped high, Y floats, and at the operating point both stage 3 devices
       conduct: ``kb_tspc_1`` leaks 1013.6 nW at tt_zb with D high and 1744.4 nW with D low,
       against 111.8 and 135.8 pW with the clock low (lib/central_tt_zb.lib).
     - low
     - The Liberty carries the state as it is, and ``doc/characterisation.rst`` says why clock
       gating is not allowed on the cell.
     - signoff arcs (leakage states within a factor of 1.35).
   * - 34
     - At ff_fb the sizes of the first ``kb_tspc_1`` held QN at 0 for 13 to 17 ns and Y at 1,
       with D fallen after capture, for 14 to 15 ns. X at 1 left its band at the rising edge at
       tt_zb, ss_fb and ff_fb with fast clock edges, pulled down through MN2X's gate as Y fell.
     - high
     - MP1C at L 0.25 um, which cuts the leakage that charges a floating X at 0 and couples CLK's
       rise into X; stage-1 PMOS 1.40 um; stage 3 at L 0.16 um with a 1.40 um PMOS. Channel
       length is now a parameter of each poly column.
     - signoff spec rows ``retention_*`` at every corner, both styles; ``tests/test_tspc.py``.
   * - 35
     - The first re-size (stage-3 NMOS 0.60 um, stage 2 at 0.74 um) deepened QN's dip at a rising
       edge with D at 0 again to 36 % of vdd at tt_zb with 1 ns edges, and the retention rows cut
       the clock's max_transition to 0.35 ns at every Liberty corner.
     - medium
     - Stage-2 NMOS 0.80 um and stage-3 NMOS 0.42 um. The dip row holds at 1 ns except at tt_fb
       in the isolated style, where the limit is 0.7 ns. CLK to a falling QN at a 10 ps clock and
       light loads is up to 14 % slower than before, which stands in ``signoff/pending``.
     - signoff spec row ``retention_qn1_dip_share``; the Liberty max_transition.
   * - 36
     - At ff_fb a falling clock edge of 0.7 ns or slower takes a stored QN = 1 below 75 % of vdd
       at once, through N(CLK) and N(Y) while Y rises.
     - high
     - The clock transition limit at ff_fb is 0.35 ns, stated in the datasheet and set as that
       corner's ``tclk``.
     - signoff spec rows ``retention_qn1_*`` at ff_fb; ``make limits``.
   * - 37
     - A shift register placed by the global placer left QN nets beside other wires: in the
       central CI block six of 16 QN nets were at or over the sold coupling ratio (worst 0.25),
       and the last QN drove a block port with no load at all.
     - high
     - The block flow places the register's cells side by side in data order before global
       placement and, while routing, closes Metal3 over them and keeps a Metal2 corridor for
       each QN hop. The last QN drives the port through a ``kb_inv_1``.
     - ``block/qn_coupling.py`` in ``make block-central`` and ``make block-plain``;
       ``tests/test_qn_coupling.py``.
   * - 38
     - ``kobiasgen.ffcheck`` judged a capture's push-out at 1 % of the reference alone, without
       the characteriser's floor of 1 ps. After the re-size, the clock-to-QN delay of a narrow
       low pulse moves only 0.1 ps per ps of width near the boundary, so the second run put the
       least low pulse at 81.2 ps against the characteriser's 68.7 ps at tt_zb and failed CI.
     - low
     - One function, ``in_time`` in ``kobiasgen.sequential``, decides push-out for both.
     - ``tests/test_ffcheck.py`` (the floor and the 1 % each governing, just past either way);
       ``make crosscheck``.
   * - 39
     - In a cell of several inputs the nodes inside the series stacks keep charging for
       nanoseconds after an edge: on the voter an edge 0.33 ns after the previous one came out
       2 % faster than one 4 ns later, and its internal energy grows by 1 to 2 % for each doubling
       of the window. At ss_zb the output had not settled 0.1 ns after a 10 ps input ramp.
     - medium
     - For a cell of several inputs each edge starts from the operating point in its own
       transient and the window runs 0.3 ns plus the load's share; every window must close with
       the output within 1 % of vdd of its rail. The energy is the energy over that window, as
       doc/characterisation.rst says.
     - ``make steps`` on ``kb_maj3_1``; ``make crosscheck`` (arc from A of the voter at its
       side state against a second deck); ``tests/test_characterise.py``.
   * - 40
     - Each arc of the voter has one table, at its slowest side state, and carries that state as
       its ``when``. A timer that applies constants can drop an arc whose ``when`` is false, so a
       voter with a tied input would lose that input's arc.
     - low
     - The voter's inputs are never tied in our blocks; doc/characterisation.rst says so for users
       of the Liberty.
     - signoff arcs and liberty on both configurations.
   * - 41
     - In one row at most two flip-flops of a bit can abut the voter, so the third QN crosses a
       cell; a first guard of the cell edges let a QN net leave the row and detour on Metal3, at a
       coupling ratio of 0.15 on ``q5c`` of the central block.
     - high
     - Each bit is placed as ``rsBa rsBb rvB rsBc`` with ``rsBc`` mirrored. Each QN net keeps a
       Metal2 corridor, corridors sharing width keep a free track between them, and Metal2 over
       each bit is closed but for the corridors and the other pins' ways out.
     - ``block/qn_coupling.py`` in ``make block-central`` and ``make block-plain``;
       ``tests/test_netlist.py``.
   * - 42
     - The guard gate of ``kb_ggf_D`` needs its two inputs to overlap for 70 to 100 ps before X
       moves, and the shortest delay element (two stages at 0.13 um) takes 61 ps, so no chain of
       this filter removes pulses narrower than about 137 ps. The architecture gives the filter
       the range 100 to 1000 ps. Larger guard and element devices brought the floor only to
       113 ps in schematic runs at tt_zb.
     - medium
     - The range of 100 to 1000 ps holds for the delay element (``element_ps`` in
       ``cells/calibration/delay.toml``), which ``kb_d1d2_D`` will use. A filter whose δ lies
       under the first calibrated removal width is refused with the reach of every chain. The
       unmet part of the range stands in ``signoff/pending``.
     - ``tests/test_filter.py`` (the committed table reaches 100 and 1000 ps for the element,
       and a δ one ps under the filter's floor is refused).
   * - 43
     - With delay stages of P 0.60 / N 0.30 um and a guard gate of P 0.60 / N 0.42 um, four
       stages at 0.45 um removed high pulses up to 504 ps and low pulses up to 538 ps at tt_zb,
       so the two polarities alone took 7 % of the ±10 % window about δ.
     - medium
     - Delay stages of P 0.90 / N 0.30 um and a guard PMOS of 0.80 um bring the two
       polarities within 1 % at four stages. Both polarities are searched and the removal width
       is the middle of the band from the widest pulse removed to the narrowest passed, of
       either polarity.
     - ``filter_500`` and ``filter_180`` benches (rows at tt_zb, both polarities);
       ``make crosscheck`` (``kobiasgen/filtercheck.py``).
   * - 44
     - The extracted ``kb_ggf_180`` removed pulses 4 % wider than its schematic at tt_zb, and
       its band from the widest pulse removed to the narrowest passed is 27 ps of the 36 ps that
       ±10 % allows. A table from schematic runs alone put the narrowest passed pulse at 198.8
       ps, past the 198 ps row.
     - medium
     - The calibration adds 0.2 fF to every node that a stage drives, the value at which the
       schematic of ``kb_ggf_180`` matches its extraction. ``kb_ggf_500``, whose window is
       wider, comes out 2 % slow with it.
     - ``filter_180`` bench at tt_zb in both configurations; ``make calibration`` (every
       chain from the table within 2 % of its δ).
   * - 45
     - The characteriser waited 0.1 ns after each input edge, so the window of a filter closed
       before X moved, which follows A only after about δ.
     - medium
     - A parameter set may give ``delay_ns``, the longest A to X delay with margin, which every
       window waits on top of its settle. The check that each window closes with the output
       within 1 % of its rail still applies.
     - signoff arcs on ``kb_ggf_500`` and ``kb_ggf_180`` in both configurations;
       ``make steps`` on ``kb_ggf_500``.
   * - 46
     - The least high clock pulse was found with 1 fF on QN. At central ss_zb its 92.8 ps left
       each QN of a voted bit at 0.47 V when CLK fell, and the voter kept its old output through
       the 10 ns low phase. At the Liberty widths the voted bench failed its high-pulse
       row at all four Liberty corners of both configurations (Liberty of d518c9e).
     - high
     - QN's max_capacitance is the sold load of the operating table, 6 fF (a ``kb_maj3_1`` input
       and a short wire), and the least pulses are found at it. The least high pulse at 10 ps
       grew to 129 to 241 ps.
     - signoff spec rows ``voted_high_pulse`` and ``voted_low_pulse`` (``kobiasgen/votedbench.py``)
       at the four Liberty corners, both configurations; ``make voted-short``.
   * - 47
     - QN's max_capacitance was the delay table's last load, 0.1 pF, a net that neither the
       retention nor the coupling bench had run with.
     - medium
     - The retention and coupling benches run every QN case at the sold load too, and each QN
       figure is the worse of the two loads. The characteriser's clock sweep captures at both.
     - signoff spec rows ``retention_*`` and ``coupling_*`` at every corner; ``make limits``;
       ``tests/test_coupling.py`` (each bench's load equals the operating table's).
   * - 48
     - ``kobiasgen.ffcheck`` bisected the least pulses at tt_zb only and read QN 1 ns after the
       clock's fall, against the characteriser's 0.3 ns. Run at every corner on the Liberty of
       d518c9e, it found the least low pulse at ss_fb, 281.9 ps isolated and 378.1 ps plain, against 109.0 ps by its own
       bisection, an entry that no run had held.
     - medium
     - ffcheck bisects at every Liberty corner of both configurations, at the sold load and the
       characteriser's instant, with its own copies of the capture criteria so that a change on
       either side shows. The re-characterised entries are 122.0 ps in both styles.
     - ``make crosscheck``; ``tests/test_ffcheck.py``.
   * - 49
     - The ``tool:`` rows for signoff's pulse items said that ffcheck found our boundary again,
       though it ran at tt_zb only and with another instant.
     - low
     - The rows name what signoff reports at each corner and the load and instant of both
       definitions.
     - ``signoff/pending``; ``make crosscheck``.
   * - 50
     - Every QN coupling in the SPEF was exactly 0. The ORFS platform's OpenRCX table holds no
       lateral coupling beyond 0.42 um spacing on Metal2 to Metal5, and a QN corridor keeps a
       free track to its neighbours. Magic on the same routes gave 0.296 fF on ``q0a`` of the
       central block, and the plate term alone of the kit's Metal2 data gives at least 0.054 fF
       to ``q0b``.
     - high
     - The block extraction takes the kit's Magic-derived OpenRCX table at its max corner. Its
       coupling on ``q0a`` must agree with Magic's within a factor of 2 (0.381 against 0.296 fF
       in the clean-clone CI run of db338ca). The worst QN ratio of the central block is 0.079.
       Coupling inside the cells that a corridor crosses stays unseen by OpenRCX and is open
       (doc/qn_coupling.rst).
     - ``make qn-extract`` (``block/qn_extract.py``); ``tests/test_qn_extract.py``.
   * - 51
     - No second deck held the setup and hold entries. With the characteriser's push-out planted
       at 10 %, central tt_zb setup of a rising D fell from 0.118 to 0.025 ns and signoff's arcs
       still passed. A second deck then found the setup of a rising D at tt_fb at 44.9 ps against
       the entry's 91.1 ps in the Liberty of d518c9e. Each copy's low phase had been cut to the time under test, which moved
       the clock-to-QN delay by 0.4 ps where it falls only 0.02 ps per ps of setup.
     - medium
     - ffcheck bisects one setup and one hold of each D edge per Liberty file, at 120 ps on D and
       clock, and holds each entry to its band. At the tables' slowest corner it runs each entry
       and a value 25 % and 5 ps short of it. Every copy of a point keeps the reference's phases.
       A floating node drifts through the phase before the test edge, so the second deck keeps
       the characteriser's phases and D's history too: with a shorter low phase it failed the
       hold of a falling D at the slowest corner at plain ss_zb and ss_fb.
       The entry at tt_fb is now 48.8 ps. At the slowest corner, where the short low phase had
       met slow clock edges, the setup of a rising D fell from 277 to 593 ps to between -25 and
       107 ps, and the hold of a falling D at ss_fb from 608 to 18 ps.
     - ``make crosscheck``; ``tests/test_ffcheck.py`` (the planted 0.025 ns entry fails);
       ``tests/test_sequential.py``.
   * - 52
     - ``place_pins`` at two tracks stopped with PPL-0024 on a block of 2,040 instances and 482
       ports, whose top and bottom edges hold 446 slots.
     - medium
     - The flow counts the ports and places them one track apart when two-track slots run out,
       and stops with both counts when one-track slots run out too. The CI blocks are unchanged.
     - ``tests/test_pin_slots.py`` (142 and 143 ports against 142 slots, 70 and 71 against 70).
   * - 53
     - At ff_fb with 0.35 ns clock edges, ``kb_tspc_1`` fed by another's QN on one clock captured
       the new value.
     - high
     - MP1C 0.50 by 0.50 um, MN1D 0.60 um, stage-3 L 0.18 um, nine sites.
     - spec rows ``retention_pair_*``; ``make limits``.
   * - 54
     - Setup and hold entries failed with QN on a D pin or 6 fF after a 10 ns high phase.
     - high
     - Searched at both loads, that phase and D's previous edge in a high phase.
     - ``make crosscheck``.
   * - 55
     - Two ``kb_inv_1`` side by side, one mirrored, put their A pins (0.545 um wide, 1.01 um
       long) 0.18 um apart, under M1.e's 0.22 um; signoff's abutment check passed it.
     - high
     - The pin keeps half of M1.e from the side edge. ``Cell.draw`` refuses Metal1 between the
       rails closer to a side edge than half of M1.b, or than half of M1.e where it runs more
       than M1.e_cr along the edge (doc/template.rst).
     - ``tests/test_cells.py``, every cell drawn by ``make build``.
   * - 56
     - Once ``kb_inv_1``'s A pin moved 20 nm, the central block routed net ``n4`` on Metal2 for
       2.4 um three tracks above ``q3a``'s corridor, in the next row, and ``q3a`` reached a ratio
       of 0.108. The kit's Magic-derived OpenRCX table couples Metal2 out to 2.1 um, and only
       the register's own rows were closed.
     - high
     - Metal2 of the rows on either side of each bit is closed up to the last track nearer than
       2.52 um to the row's edge tracks, but for the register pins' ways out and the columns of
       those rows' pins from their via track nearest the register outward (README, routed
       blocks). With BLOCK_SEED 1 to 8 the worst QN ratio of either block lies between 0.077
       and 0.080, each between two QN nets of one bit (runs of ``make block-central`` and
       ``make block-plain`` on the commit of this row).
     - ``block/qn_coupling.py`` in ``make block-central`` and ``make block-plain``.
