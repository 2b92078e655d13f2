Row template
============

The kobiasgen row is 11 horizontal tracks of 0.42 um (4.62 um) on a site of 0.48 um, the
Metal2 pitch. It is taller than sg13g2_stdcell's 3.78 um because an isolated NMOS must sit
nmosi.b (1.24 um) inside the nBuLay edge and nmosi.c (0.39 um) from the NWell of its ring.
Every value below is an entry of ``kobiasgen/rules/sg13g2.toml``, either a deck rule or a
template entry built from deck rules.

Rows alternate N and FS and share their rails. Both well styles keep every y coordinate of
this page, so isolated and plain rows abut at both rails.

Vertical budget
---------------

Heights are from the VSS edge of an isolated cell.

============  ============  ==========================================  ==========================
from y (um)   to y (um)     content                                     rule or entry
============  ============  ==========================================  ==========================
0.00          0.22          upper half of the VSS rail (Metal1, 0.44)   rail_width
0.00          0.62          ring strip: NWell over nBuLay               nmosi.d, NW.a
0.62          1.24          p-well margin                               nmosi.b from nBuLay at y = 0
1.24          2.09          NMOS band, a finger at most 0.85 um         nmos_band
2.09          2.48          space from NMOS to the NWell band           nmosi.c
2.48          2.79          NWell enclosure of P+Activ                  NW.c
2.79          4.19          PMOS band, a finger at most 1.40 um         pmos_band
4.19          4.40          drain contact and Metal1 end to the rail    Cnt.c, M1.c1, M1.b
4.40          4.62          lower half of the VDD rail                  rail_width
4.62          4.86          NWell and nBuLay over the row above         well_top_overhang
============  ============  ==========================================  ==========================

The PMOS band ends 0.21 um below the VDD rail. A drain contact then ends 0.07 um inside the
Activ, its Metal1 0.05 um further, and the rail lies 0.23 um above, which meets M1.b. The bands
need 4.57 um with both rails, so 10 tracks (4.20 um) cannot hold them and 11 is the fewest.

pSD covers the PMOS band from y = 2.48 to the VDD edge across the full width of every cell.
Where a cell holds an N+ tie in the band (``kb_biastap``), pSD runs as full-width strips above
and below the tie, pSD.d1 clear of it. Two cells that meet across a shared VDD edge therefore
never touch at a pSD corner.

Horizontal rules
----------------

====================================================  ===========================================
item                                                  value
====================================================  ===========================================
cell width                                            whole sites of 0.48 um
Metal2 tracks                                         x = 0.48 j, on the site edges
Iso-PWell-Activ from a side edge                      at least 0.24 um (iso_side_margin)
nBuLay and NWell past each side edge                  exactly 1.0 um (well_side_overhang)
Metal1, GatPoly and PMOS Activ from a side edge       half of M1.b, Gat.b and Act.b
Metal1 running more than 1.0 um along a side edge     half of M1.e, 0.11 um
====================================================  ===========================================

M1.e asks 0.22 um beside a line wider than 0.3 um over a run of more than 1.0 um (M1.e_w,
M1.e_cr). A neighbour's width is unknown to the cell, so the half rule goes by run alone: two
runs longer than 1.0 um face each other across an edge only when both keep 0.11 um. Between
the rails, ``Cell.draw`` refuses Metal1 that breaks either half rule (``Template.side_problems``).

The side overhang is the same in every isolated cell, so neighbours' nBuLay always overlaps
and NBL.b never sees a gap. A lone cell then meets nmosi.b, 1.0 + 0.24 = 1.24 um.

Magic reads NWell over nBuLay narrower than 2.28 um as pnp area and extracts a PMOS in it as
a pnpMPA. With the top overhang the band of a lone cell is 4.86 - 2.48 = 2.38 um tall and
W + 2.0 um wide. ``tests/test_pnp.py`` holds every P+ diffusion of every lone isolated cell
inside the part of NWell over nBuLay that survives a 1.15 um shrink, and shows that a band of
2.14 um fails.

Tracks and pins
---------------

=====================  ==========  ================================  ==========================
net                    layer       position                          width
=====================  ==========  ================================  ==========================
VSS                    Metal1      centred on y = 0                  0.44 um
VDD                    Metal1      centred on y = 4.62               0.44 um
VPW (isolated only)    Metal3      track 2, y = 0.84                 0.20 um (bias_track_width)
VNW                    Metal3      track 9, y = 3.78                 0.20 um
signal pins            Metal1      two or more landings on the       0.21 um or more (pin_width)
                                   grid x = 0.48 j, y = 0.42 k
=====================  ==========  ================================  ==========================

The bias tracks run the full cell width, so they join in a row, and the power grid strapping
them never touches the shared rails. The bias nets carry no DC current, so each track is one
Metal3 track wide (Mn.a): it holds its Via2 inside Mn.c, and an Mn.a wire on the next track
keeps 0.22 um, over Mn.b. An isolated row pair keeps 18 of its 22 Metal3 tracks for routing,
a plain one 20. A landing is a grid crossing at which a Via1 with its Metal1 enclosure, V1.c
on two sides and the V1.c1 endcap on the other two, lies inside the pin's shapes; every signal
pin offers at least two. Source contacts are packed toward their rail, so the supply straps
leave the gap between the bands tall enough for ``kb_inv_1``'s A pin to span two tracks.

Well labels
-----------

The wells are labelled for Magic as the prototype showed: the isolated p-well by a Substrate
text ``VPW`` (40/25) inside it, and the NWell by a ``VNW`` text on the NWell pin purpose
(31/2). In the plain style the Substrate text is ``VSS``, and there is no VPW anywhere. The
wells and the Metal3 tracks of a cell are separate pieces of one net. The tap cells join them,
and signoff takes them as joined by the level above.

Tap policy
----------

Cells are tapless except ``kb_biastap``, ``kb_endcap`` and, when drawn, the ΔTMR island.
``kb_biastap`` is two sites wide. In the isolated style it holds a P+ tie in the p-well,
strapped by Metal1, Via1 and Via2 to the VPW track, and an N+ tie in the NWell band strapped
the same way to the VNW track. In the plain style the P+ tie goes to the VSS rail instead.
The isolated ``kb_endcap`` (nine sites) is an ordinary isolated cell on its row side, with the
same tie column one site in from that edge. Its wall, NWell over nBuLay from the VSS edge to
the top overhang, stands nmosi.c from the p-well tie, and its nBuLay ends under the wall's
outer edge. A substrate tie to VSS sits NBL.f beyond the wall and NBL.f clear of the nBuLay a
neighbour on the outer side would overhang. On its row side the end-cap abuts any cell in any
flip. On its outer side an isolated neighbour's nBuLay ends two NBL.f and the tie, 1.3 um,
from the wall's, under NBL.b (1.5 um) once both are on VNW, so only the core's edge may lie
there, as ``tapcell`` places it in the block flow. The plain ``kb_endcap_plain`` is the plain
tap column in two sites. A row of isolated cells is one p-well strip, closed below by the ring
strip, above by the NWell band and at both ends by the walls.

Every N+Activ in a p-well must lie within LU.b (20 um) of a p-well tie in the same isolated
well, and every P+Activ in an NWell within LU.a of an NWell tie, so a block places the tap at
a pitch under 40 um. ``make isolation`` checks each cell in a short row between end-caps, and
``row_long``: logic cells on both sides of one tap, each side LU.b plus the widest logic cell
long, so that some N+ diffusion is served by the tap alone and some by an end-cap alone.

Bias
----

=====  ===========================================  ===========================  =====  =========
port   isolated style                               plain style                  zero   forward
=====  ===========================================  ===========================  =====  =========
VDD    PMOS sources                                 same                         vdd    vdd
VSS    NMOS sources                                 NMOS sources and bodies      0      0
VPW    isolated p-well, NMOS bodies                 none                         0      fbb
VNW    NWell, ring and nBuLay, PMOS bodies          NWell, PMOS bodies           vdd    vdd - fbb
=====  ===========================================  ===========================  =====  =========

The forward bias is fbb = 0.3 V. VNW stays vdd - 2 fbb above VPW, 0.48 V at the slow corner,
so the ring and nBuLay junctions stay reverse biased.

Blocks
------

``block/netlist.py`` writes a block of every logic row cell of a signoff configuration with
random connections from a fixed seed: the Makefile asks for 480 ``kb_inv_1`` with fan-out up
to 4 and 120 ``kb_inv_8`` with fan-out up to 16, and outputs that drive nothing become ports.
``block/flow.tcl`` places and routes it in OpenROAD on ``KobiasSite`` at a logic target of
0.8 (``BLOCK_UTILISATION``), about 80 % with taps and end-caps. The floorplan puts the core's lower edge on a whole number of rows. End-caps
close every row, ``kb_biastap`` goes in every 16 um, and fills close the rows end to end. The
grid has Metal1 followpins for VDD and VSS, Metal3 stripes on the bias tracks (mirrored in FS
rows, with ``-skip_trim`` so they run the full row), and Metal4 straps on the 0.48 um track
grid joined to both. ``block/stripes.tcl`` and ``block/tracks.py`` count the Metal3 tracks
that the bias stripes and their vias leave free in each row pair, and fail when a stripe
takes more than its own track. ``block/stream.py`` writes the GDS with KLayout from the DEF, the kit's
technology LEF and layer map, and our cells' GDS. signoff's routed check runs on each block,
and ``checks/isolation.py`` on the isolated one.
