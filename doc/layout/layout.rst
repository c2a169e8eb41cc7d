Layout of the front end
=======================

The input pad and the CSA are drawn in Magic. Each cell has a Tcl script in
``layout/`` that places the PDK's device generators (the ``sky130::*_draw``
procedures) and draws every wire at fixed coordinates, with no router. The
shared procedures in ``layout/draw.tcl`` place a generator cell and return the
positions of its contact strips, gate contacts and guard ring, so that a
device can be resized without moving its wires by hand. ``make layouts``, part
of ``make all``, writes ``build/layout/CELL.gds``, and ``make pictures``
redraws the pictures in this folder. No GDS is committed.

Both cells fit a column one strip pitch (75 um) wide. Extraction is
capacitance only, and the extracted netlists replace the schematics in every
row of ``signoff/channel.toml`` and ``signoff/frontend.toml`` once a cell has
its ``layout`` key.

Input pad
---------

.. image:: input_pad.png
   :width: 400

The bond pad is 60 um by 60 um of top metal with a 56 um by 56 um passivation
opening, sized for wire bonding at 75 um pitch. Its metal is part of the cell,
so the pad capacitance is extracted rather than estimated. The two clamps sit
below the pad between a ``vss`` rail at the bottom edge and a ``vdd`` rail
above them. Each clamp has its own guard ring (substrate tap for the NMOS, well
tap for the PMOS), which ties the body inside the cell. The pad net is
collected on metal 2 from both drains and climbs to the pad through a stack of
vias beside the opening.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``pad``
     - metal 5
     - the bond pad
   * - ``vdd``
     - metal 1
     - rail at y = 16 to 18 um, full width
   * - ``vss``
     - metal 1
     - rail at y = 0 to 2 um, full width

The results below come from ``signoff run signoff/frontend.toml -j 2`` on the
extracted layout.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the PDK's KLayout deck and Magic's full rules
     - no violation
   * - LVS
     - 2 devices and 3 ports match
   * - size
     - 75 um by 78.5 um (5887.5 um²)
   * - extracted wiring capacitance
     - 55.4 fF in all: ``pad`` to ``vss`` 36.7 fF, ``pad`` to ``vdd`` 5.1 fF,
       ``vdd`` to ``vss`` 13.6 fF

The schematic's 60 fF estimate of the pad and bond wire was removed when the
pad was drawn. The bond wire itself is not part of the layout and is not
extracted.
