# kobiasgen

kobiasgen draws standard cells for IHP SG13G2 as gdstk polygons, for TMR registers whose NMOS sit in an isolated p-well that can be biased apart from the substrate. Every cell is built from a parameter set in `cells/`, and every length it draws comes from one rule table, `kobiasgen/rules/sg13g2.toml`, transcribed from the kit's DRC deck. Each parameter set gives two cells: the isolated style (`kb_inv_1`, ports VDD, VSS, VNW, VPW) and the plain style (`kb_inv_1_plain`, NMOS bodies on the substrate and VSS, ports VDD, VSS, VNW).

The row template is 11 tracks of 0.42 um (4.62 um) on a 0.48 um site, `KobiasSite`. doc/template.rst gives its budget.

## Set-up and use

On a fresh machine with the kit under `$PDK_ROOT` and the EDA tools on the path:

    make          # draw, extract and characterise every cell, and refresh the committed views
    make test     # rebuild everything into build/, run our own checks, then signoff on each configuration

`make test` needs `signoff`, the sign-off command installed on the machine. It runs `signoff run` on `signoff/central.toml` and `signoff/plain.toml` in that order and stops at the first that fails. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which also names every cell, view, block, study and fault of the specification that is not built yet.

Python packages are pinned in `requirements.txt` (gdstk, klayout and pytest from PyPI). `make` installs them into the interpreter it runs (`PYTHON`, default `python3`) before first use and records that in `build/packages.stamp`, so a fresh virtual environment needs no step of its own. `.ci/run` installs the same packages and runs `make test`.

Each configuration includes its locked limits file, `signoff/NAME.limits.toml`, which holds the kit, the five corners and, for the central configuration, the named faults. These files are copies of the project's lock and are never edited here; `signoff run` compares them with it.

## Layout of the repository

| folder | contents |
|---|---|
| kobiasgen/ | rule table, template, drawing helpers, cell drawers, CDL and LEF writers |
| cells/ | one parameter set per cell; cells/calibration/delay.toml, the delay chains of the guard-gate filters, written by `python3 -m kobiasgen.calibrate` |
| cdl/, lef/, lib/, verilog/ | committed views, written by `make` |
| block/ | block netlist writer, OpenROAD flow, KLayout stream-out, the Metal3 track count and the QN coupling check, for signoff's routed check |
| benches/ | SPICE benches that signoff runs: well ties, and the flip-flop's retention and QN coupling; the voted-bit and filter benches are commands in kobiasgen/ |
| checks/ | our KLayout isolation check |
| signoff/ | signoff configurations and the pending list |
| doc/ | template budget, characterisation, guard-gate filter, QN coupling against a second extraction, design review, datasheets |
| tests/ | unit tests; tests/extracted for those that simulate the extracted cells; tests/cases for our own inputs, tests/faults for planted bugs |

## Our own checks

| command | what it holds |
|---|---|
| `python3 -m kobiasgen.rules` | every deck entry of the rule table equals the kit deck's value as an exact decimal, every rule the generator names is in the table, and every layer matches the deck's layer map |
| `make isolation` | a row of each isolated cell between end-caps, and a row longer than 2 LU.b with one tap in the middle, is one p-well closed by an unbroken NWell over nBuLay ring at least nmosi.d wide, and each N+Activ in it lies within LU.b of a P+ tie in the same ring (`checks/isolation.py`) |
| `make block-central`, `make block-plain` | the routed block's bias stripes and their vias leave every Metal3 track free but their own (`block/tracks.py`), and every net that a `kb_tspc_1` QN drives stays below the sold coupling ratio (`block/qn_coupling.py`) |
| `python3 -m kobiasgen.build` | every cell, as `Cell.draw` draws it, keeps between its rails half of M1.b from each side edge, and half of M1.e where Metal1 runs more than M1.e_cr along it, so that neighbours in any flip meet M1.b and M1.e (`kobiasgen/template.py`, doc/template.rst) |
| `pytest tests/test_pins.py` | every signal pin of every committed LEF offers at least two Via1 landings on the routing grid (`kobiasgen/pins.py`) |
| `make crosscheck` | one point of kb_inv_1 in every committed Liberty file (both delays, both energies, and the forward-bias speed-up) agrees with a second ngspice deck of our own within 1 %, and so does the arc from A of kb_maj3_1 at the side state its Liberty names, in each configuration that holds the voter; every kb_ggf cell's widest removed and narrowest passed pulse at tt_zb, from the bisection of the filter bench, hold against fixed pulses 3 % inside each bound (`kobiasgen/filtercheck.py`); in every Liberty file of both configurations, kb_tspc_1's least high and low clock pulse at 10 ps with QN at its max_capacitance, and its setup and hold for each D edge at 120 ps on D and clock, lie between the boundary that a second deck of its own finds and 25 % above it (2 ps either side for the pulses, 5 ps for the constraints); every setup and hold entry works with QN on a `kb_tspc_1` D pin on the same clock and on 6 fF, a 10 ns high phase after the test edge and D's previous edge 1.5 ns after a rising clock edge, the conditions under which the constraints are sold and found; at the tables' slowest corner each setup and hold also fails 25 % and 5 ps short of it at one of those loads; QN's max_capacitance is the sold load of `cells/kb_tspc_1.toml`; and both captures work with QN in its band at the clock's max_transition at the lightest and the sold load, which must be the 1 ns end of the sweep unless the cell fails there, in a capture or in a row of the retention bench (`kobiasgen/ffcheck.py`) |
| `make limits` | at every corner of both configurations, each configuration's clock transition `tclk` is the largest of the sweep up to which every row of the retention bench holds (`kobiasgen/retention.py`); the sold QN coupling ratio is at most 0.8 of the least limit found, and at a ratio of 0.05 the step on QN agrees with vdd times the ratio within 25 % (`kobiasgen/coupling.py`). Both write their tables to doc/datasheets/ |
| `make qn-extract` | the coupling of QN net `q0a` of each routed block, from OpenRCX, agrees within a factor of 2 with Magic's extraction of the same routes (`block/qn_extract.py`) |
| `make voted-short` | a voted bit at central ss_zb with both clock pulses 60 % short of the Liberty fails the voted bench's rows; 30 % short it still passes them, a miss listed in `signoff/pending` (`tests/extracted/`) |
| `make register-race` | at ff_fb in both styles, three `kb_tspc_1` in a chain on one clock from a `kb_inv_1`, loaded so that its slower edge takes the corner's `tclk`, capture a pattern of ten values and the second keeps the old value at every edge (`tests/extracted/`) |
| `make calibration` | each kb_ggf cell's delay chain, taken from cells/calibration/delay.toml, removes pulses within 2 % of its δ when its schematic is simulated again at tt_zb |
| `make steps` | every table entry of kb_inv_1 and kb_inv_8, and of kb_maj3_1 and kb_ggf_500 where the configuration holds them, at tt_zb and ss_fb, at the table's corners and middle, lies within 1 % of a run with 1 ps steps |
| `pytest tests/test_pnp.py` | every P+ diffusion of a lone isolated cell lies in NWell over nBuLay that survives a 1.15 um shrink, so Magic extracts a PMOS and not a pnpMPA |

## Routed blocks

`make block-central` and `make block-plain` write a block of the configuration's cells (`block/netlist.py`), place and route it in OpenROAD (`block/flow.tcl`) and extract it with OpenRCX, using the kit's Magic-derived rules at their max corner (under `libs.tech/librelane/openrcx`; `RCX_RULES` names another file). The ORFS platform's own table holds no lateral coupling beyond 0.42 um spacing, so it read every QN net's coupling as zero (design review 50). The extraction keeps every coupling capacitance, however small, in `build/block/NAME/NAME_block.spef`. The target fails unless both block checks pass.

Pins go on the top and bottom edges, two tracks apart, or one track apart when the ports outnumber those slots; a block with more ports than one-track slots stops with the two counts. `BLOCK_STOP=pins` ends the flow after pin placement, for tests.

QN of `kb_tspc_1` floats while CLK is low, so the cell is sold for short QN nets only. The QN coupling check finds each net that a QN drives in the block's Verilog, takes its parasitics from the SPEF and computes

    ratio = Cc / (Cc + C_net)

where Cc is the coupling to other signal nets and C_net is the net's ground capacitance, its coupling to VDD, VSS, VNW and VPW, and the input capacitance of every sink pin. A ratio at or above `coupling_ratio` in the `[operating]` table of `cells/kb_tspc_1.toml` fails the block. The SPEF is read in its own units through its name map, and the capacitances of each net must add up to its `*D_NET` total. Every choice we made leans towards a larger ratio:

- Each sink pin counts with its smallest capacitance over the configuration's Liberty corners and over `capacitance`, `rise_capacitance` and `fall_capacitance`.
- The driver's own QN capacitance is left out.
- A block output port on a QN net adds no load.

A file, section, line, net or pin that cannot be read or matched fails the check, and so does a block without a `kb_tspc_1`.

The CI blocks hold a register of six voted bits (`--voted kb_tspc_1=6:kb_inv_8:kb_maj3_1:kb_ggf_500`, in the plain block the `_plain` cells). Each bit holds a `kb_ggf_500` filter, which takes the previous bit's vote, and three flip-flops whose D take the filter's X and whose QN each drive one input of a `kb_maj3_1`. One `kb_inv_8` clocks all eighteen flip-flops. Without the last field of `--voted` the bits have no filter and the flip-flops take the previous vote directly. The random logic holds twelve `kb_ggf_180` (`--cell kb_ggf_180=12:2`), because signoff's routed check needs every row cell of the configuration in the block.

| Instance | Cell | Connections |
| --- | --- | --- |
| `rb` | `kb_inv_8` | A from port `clk`, Y on `clk_tree` |
| `rfB` | `kb_ggf_500` | A on `vB-1` (port `rin` for bit 0), X on `fB` |
| `rsBa`, `rsBb`, `rsBc` | `kb_tspc_1` | D on `fB`, CLK on `clk_tree`, QN on `qBa`, `qBb`, `qBc` |
| `rvB` | `kb_maj3_1` | `qBa` on C, `qBb` on B, `qBc` on A, X on `vB` (port `rout` for the last bit) |

Before global placement the flow places each bit as `rfB rsBa rsBb rvB rsBc`, so that `rsBb` and the mirrored `rsBc` abut the voter and only `rsBa`'s QN crosses a cell. The filter leads its bit, where its X abuts `rsBa`'s D and lies one cell from `rsBb`'s, and it is mirrored if its X pin lies in the half of the cell away from the flip-flops. Any cell between the flip-flops and the voter would lengthen a QN net, so `rsBc`'s D, at the far end of the bit, is the one long branch of `fB`. `block/netlist.py` gives each flip-flop the voter input that suits its place: `rsBb` the leftmost, `rsBa`, whose QN runs above `rsBb`'s, the higher of the other two, and `rsBc` the last. The bits fill the fewest rows from the top with breaks at tap cells only between bits. The register's rows are one row apart, so that the clock, vote and filter nets leave each of them through a free row, and data turns at each row's end.

While routing, Metal3 over the register's rows is closed and each QN net keeps a Metal2 corridor from its driver pin to its load pin. A corridor is one track of the row, with a climb over each pin to the tracks that hold its via. QN corridors that share some width keep a free track between them, since coupling between two QN nets of one bit counts as Cc too. Every other pin under a corridor keeps its vias two tracks away and a way out of the row. Metal2 over each bit is closed but for the corridors and those ways out. The kit's Magic-derived OpenRCX table couples two Metal2 wires out to 2.1 um apart and not at 2.52 um, the last spacing of its Metal2 tables, which the flow reads from it; so Metal2 of the rows on either side is closed too, over the bit's width and up to the last track nearer than 2.52 um to the row's edge tracks. The ways out run on through it, and each pin of those rows keeps its column from the via track nearest the register outward.

`--register CELL=STAGES:BUFFER[:OUTPUT]` still writes a plain shift register, which the flow places and guards in the same way, with a break at a tap cell allowed between any two stages.
