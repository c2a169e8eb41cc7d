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

The input pad is drawn by hand. The CSA is built from a device table by the
procedures in ``layout/rows.tcl``, so that a device can be added or resized by
editing its line and its row:

* Devices sit in rows, each with its own guard ring, except a ``group``, whose
  devices share one diffusion at the same finger pitch inside one ring.
* Gate contacts are drawn on one side only. The contact strips and the body
  tap leave the device on metal 1 on the other side (``flip 1`` turns a
  device over), into the channel below or above its row.
* Each net has a metal 2 track in each channel it reaches. Tracks from the row
  below lie in the lower half of a channel and tracks from the row above in
  the upper half, so risers never cross.
* A net on more than one track is joined by a vertical metal 3 spine at the
  right edge of the cell.
* Capacitor plates reach their channel on metal 3.
* ``stack 1`` draws the fingers of a device in series under one gate, as a
  stack of feedback devices needs.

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

CSA
---

.. image:: csa.png
   :width: 150

The filter and servo capacitors fill the lower 291 um of the cell. Each is an
array of 22.5 um wide MIM units in three columns (C4 in 15 units of 29.63 um,
C3, C5 and C6 in 6 units of 18.52 um each), so that the array spans the
column. The bottom plates of C4, C5 and C3 are all on ``vss`` and share one
metal 3 plane. Each plate is collected by a metal 4 bar and climbs on metal 5
over the bank to the spine of its net.

The transistor rows lie above the bank, with the input device at the top,
nearest the pad. From the top down they are:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - feedback
     - Mf, MC2, MC3, MC1
   * - input
     - D1, M1, MR1, D2 (one group), C1, C2
   * - PMOS cascode
     - M2, MR3
   * - NMOS cascode
     - M3, MS4, MS5
   * - sink
     - M4 in two halves of 15 fingers (M4A, M4B), one row each
   * - resistors
     - R2, R1, R3, MN4, MN2, MN3
   * - bias and servo
     - four rows of the remaining devices

M1 and its replica MR1 share one diffusion with 10 um by 0.3 um fingers at one
pitch. The dummy D1 closes the row on the M1 side with every terminal on
``vdd``, and D2 closes it on the MR1 side with drain, gate and source on
``xr``, so both draw no current and LVS drops them. The feedback device Mf
sits beside its clamp copy MC2, with MC3 next to it. C1 sits in the input row
with its top plate reaching up to the ``in`` track and its bottom plate down
to the ``out`` track, so it lies between the two wires. The ``in`` track runs
only in the channel between the feedback and input rows, between ``vinr`` and
``vcl``, and has no spine. Four tracks lie between it and the ``out`` track of
that channel. The supplies and the main branch (``x1``, ``out``, ``x2``, ``xd``) use
0.5 um tracks and 0.6 um spines.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``in``
     - metal 2
     - left end of its track, near the top edge
   * - ``cal``
     - metal 2
     - its track beside C2
   * - ``rst``
     - metal 2
     - its track below the three reset switches
   * - ``out``, ``vgf``, ``vinr``, ``ib``, ``vdd``, ``vss``
     - metal 3
     - top end of the net's spine

The CSA is not yet in either configuration, because its schematic still holds
the estimated wire loads Cw1 and Cw2. It was checked by ``signoff run`` with
``--only drc,lvs,pex`` on a copy of ``signoff/frontend.toml`` that gives csa
its layout. Both DRC decks find no violation, and every device and port
matches, but the LVS item fails on the two ideal capacitors. The cell measures
74.36 um by 510.6 um (37968 um²). Magic extracts 3072 fF of wiring
capacitance, most of it the fringe of the MIM plates (1049 fF from ``vbnf`` to
``vss`` beside the 20 pF of C4). The ``in`` net carries 42 fF of wiring: 19 fF
to ``vdd`` and 12 fF to ``x1``, mostly along the gate bar of M1, 6 fF to
``vss`` and 3 fF to ``out``, which adds to the 54 fF of C1.
