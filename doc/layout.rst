=================================
holdwell_core drawn sampling core
=================================

1. Design
=========

``holdwell_core`` holds both sampling paths, and it is the only block that
is drawn. The layout is written by ``layout/holdwell_core.py``, which places
the kit's ``nmosHV``, ``pmosHV``, ``cmim``, ``ptap1``, ``ntap1`` and
``via_stack`` PCells one at a time and draws the wires on fixed tracks.
``make layout`` runs it in KLayout and writes ``build/gds/holdwell_core.gds``,
which is never committed. ``make plot`` writes the picture below.

.. image:: holdwell_core.png

Path A is drawn above the array's long axis and path B is its mirror image
below it, so a gradient across the core shifts both paths alike. Each path's
switches sit in three rows beside the array: M3, M4 and M0 nearest the
axis, then the input NMOS with their dummies and the M7 NMOS, then the
PMOS row in its own n-well. Every device's repeated instances sit side by
side. The gate lines enter from the left edge, where the clock generator
is, and have the same length in both paths. A grounded Metal4 shield runs
on the axis between the two paths' plate tracks.

The capacitor array has two rows of ten units inside a ring of dummy units
tied to vss. The assignment is given below, with CA and CB the Caux units
of paths A and B.

.. list-table:: Capacitor array, left to right
   :header-rows: 1
   :widths: 15 85

   * - Row
     - Units
   * - 1 (path A side)
     - CA B- A+ B+ A- B- A+ B+ A- CB
   * - 2 (path B side)
     - CB A- B+ A+ B- A- B+ A+ B- CA

Every group has its centroid at the centre of the array, and each group's
units see the same number of array edges. Ch units are 12.86 um squares.
Caux is 250 fF, drawn as two half-area units of 9.09 um, one in each of the
group's two places, so its centroid stays at the centre. The MIM top plate
is on the top-plate node and the Metal5 plate on the bottom-plate node.
Each plate net runs on its own straight Metal4 track along the array, in
the same order for A and B.

2. Checks
=========

``signoff run signoff/core.toml`` checks the GDS with the kit's KLayout DRC
deck on one thread, compares it with ``circuits/holdwell_core.spice`` by
LVS, extracts its capacitance, and runs the offset row over 30 mismatch
seeds on the extraction. The planted fault ``tests/faults/layout_ch_unit.patch``
wires the bottom plate of one B+ Ch unit to path A's track, and LVS must
refuse it. The area is printed as ``holdwell_core.area_um2``.

``make matching`` prints the matching figures from the extracted netlist.
The table below gives them for the present layout, against the targets of
the plan (0.5 fF between the plates of A and B, 0.2 fF between any clock
net's coupling to the bottom plates of the two paths).

.. list-table:: Matching figures, extracted core
   :header-rows: 1
   :widths: 40 20 20 20

   * - Net
     - Path A
     - Path B
     - Difference
   * - Top plate, positive side
     - 84.21 fF
     - 84.18 fF
     - 0.03 fF
   * - Top plate, negative side
     - 87.39 fF
     - 87.30 fF
     - 0.08 fF
   * - Bottom plate, positive side
     - 67.54 fF
     - 67.58 fF
     - 0.04 fF
   * - Bottom plate, negative side
     - 59.42 fF
     - 59.51 fF
     - 0.09 fF
   * - cut to own bottom plates
     - 1.01 fF
     - 1.01 fF
     - 0.00 fF
   * - bot to own bottom plates
     - 1.45 fF
     - 1.45 fF
     - 0.00 fF

No clock net couples to the other path's bottom plates, and tg, tgb, aux
and auxb couple to no bottom plate. The plate figures are the wiring
capacitance of each net to every other net and to substrate, without the
devices.

Note that the extracted netlist gives one shorted dummy on each top plate
an extra 36.7 um2 and 467 um of source junction beyond every device's own
areas, on an NMOS for three plates but on a PMOS for topap. Path B is drawn
by the same code as the mirror image of path A, so the difference comes
from the extraction. It is listed in signoff/pending.
