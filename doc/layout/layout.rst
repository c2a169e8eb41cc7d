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
  right edge of the cell. Spines whose channels do not overlap share a column.
* Capacitor plates reach their channel on metal 3.
* ``stack 1`` draws the fingers of a device in series under one gate, as a
  stack of feedback devices needs. ``inner`` names the strips between the
  fingers with labels on metal 1 in the top cell, so the extracted netlist
  keeps the names of the stack's inner nets.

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

The filter and servo capacitors fill the lower 318 um of the cell. Each is an
array of 22.5 um wide MIM units in three columns, at least two rows high so
that the generator straps the top plates of a column:

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Top plate
     - Bottom plate
     - Units
   * - C4 (100 um by 100 um)
     - ``vbnf``
     - ``vss``
     - 15 of 22.5 um by 29.63 um
   * - C5 (50 um by 50 um)
     - ``vcnf``
     - ``vss``
     - 6 of 22.5 um by 18.52 um
   * - C3 (50 um by 50 um)
     - ``vgf``
     - ``vss``
     - 6 of 22.5 um by 18.52 um
   * - C7 (40 um by 40 um)
     - ``vinr``
     - ``vss``
     - 6 of 22.5 um by 11.85 um
   * - C6 (50 um by 50 um)
     - ``vdd``
     - ``vcpf``
     - 6 of 22.5 um by 18.52 um

They are stacked from the bottom in the order of the table. The bottom plates
on ``vss`` share one metal 3 plane. Each plate is collected by a metal 4 bar
and climbs on metal 5 over the bank to the spine of its net.

The transistor rows lie above the bank, with the input device near the top,
closest to the pad. From the top down they are:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - clamp
     - MC3, MC1
   * - feedback
     - the feedback stack (Mfa, Mfb, Mfc) and its clamp copy (MC2, MC2b,
       MC2c), one group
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
   * - bias, servo and filters
     - five rows of the remaining devices, with the four reset switches
       (MBY, MBY2, MBY3, MBY4) in one row

M1 and its replica MR1 share one diffusion with 10 um by 0.3 um fingers at one
pitch. The dummy D1 closes the row on the M1 side with every terminal on
``vdd``, and D2 closes it on the MR1 side with drain, gate and source on
``xr``, so both draw no current and LVS drops them.

The feedback stack and its clamp copy are six 0.42 um by 8 um fingers of
nfet_01v8_lvt in one diffusion. The two stacks meet on a shared ``out`` strip,
so the strips read ``in``, ``fm``, ``fn``, ``out``, ``cn``, ``cm``, ``vcl``
from left to right. The four inner strips carry labels of their nets, so the
operating-point guesses of the channel reach them by name in the extracted
netlist. MC3, whose gate is ``vcl`` and whose source is ``vgf``, sits in the
row above.

C1 sits in the input row with its top plate reaching up to the ``in`` track and
its bottom plate down to the ``out`` track, so it lies between the two wires.
The ``in`` track runs only in the channel between the input and feedback rows,
between ``vir`` and ``vcl``, and has no spine. Two tracks (``vcl`` and
``vss``) lie between it and the ``out`` track of that channel. The supplies
and the main branch (``x1``, ``out``, ``x2``, ``xd``) use 0.5 um tracks and
0.6 um spines.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``in``
     - metal 2
     - left end of its track, below the feedback row
   * - ``cal``
     - metal 2
     - its track beside C2
   * - ``rst``
     - metal 2
     - its track above the four reset switches
   * - ``out``, ``vgf``, ``vinr``, ``ib``, ``vdd``, ``vss``
     - metal 3
     - top end of the net's spine

Checks of the CSA
~~~~~~~~~~~~~~~~~

The results below come from ``signoff run signoff/frontend.toml -j 2`` at
commit bce6053, on the extracted input pad and CSA.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the PDK's KLayout deck and Magic's full rules
     - no violation
   * - LVS
     - 61 devices and 9 ports match
   * - size
     - 74.36 um by 555.38 um (41298 um²)
   * - extracted wiring capacitance
     - 3378 fF in all, most of it the fringe of the MIM plates (about
       1050 fF from ``vbnf`` to ``vss`` beside the 20 pF of C4)
   * - wiring of ``in``
     - 44.2 fF: 19.5 fF to ``vdd`` and 12.1 fF to ``x1``, mostly along the
       gate bar of M1, 7.3 fF to ``vss``, 2.7 fF to ``out`` (in parallel with
       the 47.4 fF of C1), 1.1 fF to ``vir`` and 1.1 fF to ``cal``
   * - planted fault (``tests/faults/replica_gate_on_input.patch``, MR1's gate
       on ``in``)
     - caught by LVS

C1 is 4.72 um square. Together with the wiring between ``in`` and ``out`` it
sets the pole of the CSA, which the shaper's 100 units of 53 fF cancel; the
size was chosen on the extracted CSA for the smallest tail 8 us after a hit at
0.2 nA (0.63 mV at tt, against 4.5 mV with C1 at 5 um).

.. list-table:: ENC on the extracted input pad and CSA, the rest of the channel on transistors (same run)
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - peaking code
     - 2
     - 0
     - 0
     - 3
   * - ENC, 1 nA (e rms, limit 150)
     - 133.9
     - 126.1
     - 137.2
     - 136.2
