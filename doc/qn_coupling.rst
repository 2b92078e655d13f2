QN coupling against a second extraction
=======================================

The QN coupling check (``block/qn_coupling.py``) reads Cc and C_net of every net that a
``kb_tspc_1`` QN drives from the SPEF that OpenRCX writes for the routed block. We extract one QN
net again with Magic and compare, because a coupling that the rules table cannot see would pass
the check unseen:

    python3 block/qn_extract.py signoff/central.toml build/block/central q0a

The script prints three columns for the net, each with Cc to every neighbour, the total Cc, C_net
and the ratio.

.. list-table::
   :header-rows: 1

   * - column
     - source
   * - OpenRCX
     - the block's SPEF, read by the QN check's own code
   * - Magic, routes
     - the block's stream with every cell instance taken out, so that only the routes and vias
       that OpenRCX sees are left, with a label of the DEF net on every routed wire
   * - Magic, cells too
     - the whole stream, flattened

On the Magic side C_net is the node's capacitance to the substrate, its coupling to the supplies
and wells, and the same Liberty pin capacitances that the QN check adds. The driver's and the
sinks' own cells are also extracted alone, and their coupling onto the pin is printed, because
that part of the third column lies inside the cells. ``make qn-extract`` fails when the Cc of
OpenRCX and of Magic on the routes differ by more than a factor of 2, or when one of them is zero
and the other is not. A missing tool, file or label, an unread line of the DEF or ``.ext``, or a
net joined to another fails it as an error.

Rules table
-----------

The ORFS ihp-sg13g2 platform names an OpenRCX table that holds lateral coupling on Metal2 to
Metal5 only at the first spacing, 0.21 um (0.118 fF/um on Metal2 over substrate). From 0.42 um
on every coupling entry is 0 and the ground column grows by about what is missing, so the table
keeps the total and puts all of it to ground. Metal1 and the diagonal entries are 0 at every
spacing. A QN corridor keeps a free track to every other wire, so its nearest neighbour is at
least 0.64 um away and every QN coupling read 0. The flow now extracts with the kit's
Magic-derived OpenRCX table at its max corner.

The plate term alone, from the SG13G2 Process Specification (sections 2.16, Layer Thickness
Values, and 2.17, Parasitic Capacitances), gives two Metal2 wires 0.64 um apart at least 28 aF/um
(68 aF/um² over 540 nm of oxide is 36.7 aF/um of permittivity, times the 490 nm Metal2 thickness,
over the spacing). Magic gives 67 aF/um for the same pair (``tests/test_qn_extract.py``). On
``q0a`` the 1.92 um parallel run beside ``q0b`` is at least 0.054 fF by the plate term.

Results
-------

Net ``q0a`` (``rs0a`` QN to ``rv0`` C) is the longest QN net of bit 0. It runs 1.92 um beside
``q0b`` at a 0.84 um pitch and crosses ``rs0b``. Values in fF.

.. list-table:: q0a, central block
   :header-rows: 1

   * -
     - OpenRCX, ORFS table (block of d518c9e)
     - OpenRCX, kit's max table
     - Magic, routes
     - Magic, cells too
   * - Cc to q0b
     - 0.000
     - 0.318
     - 0.151
     - 0.253
   * - Cc total
     - 0.000
     - 0.400
     - 0.332
     - 1.354
   * - C_net
     - 4.707
     - 5.418
     - 4.504
     - 5.057
   * - ratio
     - 0.000
     - 0.069
     - 0.069
     - 0.211

In the plain block ``q0a`` gives 0.376 fF from OpenRCX with the kit's table and 0.274 fF from
Magic on the routes. The worst QN ratio is 0.078 in both blocks (``q4b``), under the sold 0.1.

Of the 1.354 fF with the cells, 0.702 fF is the end cells' own coupling onto their pins
(``kb_maj3_1`` C 0.566 fF, ``kb_tspc_1`` QN 0.136 fF), which their extracted netlists and Liberty
already hold. The rest, about 0.65 fF, is mostly coupling to ``q0b`` and ``q0c`` at the voter's
pins and 0.07 fF to the inner nodes of ``rs0b``, which the corridor crosses. It would make the
ratio about 0.113. OpenRCX never sees inside a cell, so no SPEF can hold it, and it stands in
``signoff/pending`` as ``kobiasgen:check:qn_cell_coupling``. Magic's sidewall model gives about
twice the ORFS table's coupling at the 0.21 um minimum spacing, so it may read high. The kit's
Magic-derived tables are not independent of Magic, so their agreement shows that the flow reads
them as intended, and the plate term bounds the coupling from below.

The figures come from ``make qn-extract`` on the commit that closes Metal2 beside the register's
rows (design review 56), with 8 cores, where Magic took 4 to 11 s a run. The ORFS table's column
is from the block of d518c9e.
