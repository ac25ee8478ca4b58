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

Every via on the plate and M0 paths has two cuts in a line along the wire:
where a bus meets its riser, where a riser meets its track, and at each
unit's Metal4 to Metal5 and Metal5 to TopMetal1 taps. The strip vias and gate
contacts of the devices keep one cut, because a two-cut pad crowds the next
strip. A NoMetFiller box (160/0) over each half's risers, track band and
array keeps the chip's metal fill out of the plate wiring, and the script
draws it mirror-symmetric about the axis.

The whole drawing is shifted 0.2 um to the right of the cell origin. The
reason is given in section 4.

2. Capacitor array
==================

The capacitor array has two rows of ten units inside a ring of dummy units
tied to vss. The assignment is given below, with CA and CB the Caux units
of paths A and B.

.. list-table:: Capacitor array, left to right
   :header-rows: 1
   :widths: 15 85

   * - Row
     - Units
   * - 1 (path A side)
     - CA B+ A- B- A+ B+ A- B- A+ CB
   * - 2 (path B side)
     - CB A+ B- A- B+ A+ B- A- B+ CA

Every group has its centroid at the centre of the array, A and B alternate
along each row, and each group's units see the same number of array edges.
Ch units are 12.86 um squares. Caux is 250 fF, drawn as two half-area units
of 9.09 um, one in each of the group's two places. The MIM top plate is on
the top-plate node and the Metal5 plate on the bottom-plate node. Each
plate net runs on its own straight Metal4 track along the array, in the
same order for A and B.

While one path holds, the other tracks, so its plus plates follow inp and
its minus plates inn. A held top plate must therefore see as much of the
other path's plus side as of its minus side. No assignment of two rows of
ten with the constraints above gives every top plate the same count of
plus, minus and Caux neighbours. In the assignment used here, each A- group
sees four B+ and four B- units, and each A+ group sees two B+, four B- and
the two CB units, whose top plates are on auxp. Each Caux unit is moved
2.2 um from its site toward its Ch neighbour, which keeps its pair's
centroid at the centre and strengthens its top plate's coupling to that
neighbour. The shift is the largest that M5.f allows, because the Caux and
Ch Metal5 plates are 10.29 and 14.06 um wide and must stay 0.6 um apart
along their 10.29 um run. They are 0.625 um apart. Path B is the mirror
image, with the roles of A and B exchanged.

3. Switch rows
==============

The source and drain strips of each input switch face each other across
its gate and couple the switch's own input to its top plate by about
0.44 fF for each 8 um NMOS and 0.47 fF for each 8 um PMOS. Each top-plate
bus of the NMOS row therefore has a 35.1 um Metal2 run of the opposite
input beside it, 0.24 um away, and
both top-plate buses and both input buses span the whole row, so that the
plus and minus sides of a row are mirror images. The Metal2 stack of both
switch rows, counted from the gate edge inward, is listed below.

.. list-table:: Metal2 stack of the switch rows
   :header-rows: 1
   :widths: 20 20 60

   * - Net
     - Width
     - Use
   * - inn
     - 0.24 um
     - Run beside topp, just outside the gate edge (NMOS row only)
   * - topp
     - 0.4 um
     - Bus to the topp riser
   * - auxp
     - 0.4 um
     - Bus to the auxp riser
   * - topn
     - 0.4 um
     - Bus to the topn riser
   * - inp
     - 0.24 um
     - Run beside topn (NMOS row only)
   * - auxn
     - 0.4 um
     - Bus to the auxn riser
   * - inp, inn
     - 0.4 um
     - Buses from the input lines at the left edge

The run length was calibrated in the output domain. With the drive of the
extraction balanced to within 0.01 fF, the step testbench still moved the
held sample by about -0.03 % of a mid-hold input change, so the runs are set
where the step testbench read nearest zero, at a drive of about 0.67 fF in
the extraction (failure note "Balanced couplings leave a feedthrough
residue"). With the Caux units at their present shift, the same runs give
0.54 fF.

4. Checks
=========

``signoff run signoff/core.toml`` checks the GDS with the kit's KLayout DRC
deck on one thread, compares it with ``circuits/holdwell_core.spice`` by
LVS, extracts its capacitance, and runs the offset row over 30 mismatch
seeds on the extraction. The planted fault ``tests/faults/layout_ch_unit.patch``
wires the bottom plate of one B+ Ch unit to path A's track, and LVS must
refuse it. The area is printed as ``holdwell_core.area_um2``.

The kit's deck checks M1.e, M1.f, Mn.e and Mn.f, the space beside wide
lines, as the space between a metal and its own wide part, with KLayout's
shielding on. The wide part's edges lie on the metal's own edges and shield
every pair, so the deck reports none of these spaces. ``make wide-space``
runs the same four rules on every metal with shielding off, with the values
of the kit's rule file, and exits 1 on any pair. ``make check`` runs it
after the layout, and the gap is listed in ``signoff/pending``
(drc-wide-space). The planted fault ``tests/faults/layout_aux_shift.patch``
moves the Caux units 2.5 um, which leaves their plates 0.325 um from their
neighbours', and ``make wide-space`` must report M5.f.

The last run of ``signoff run signoff/core.toml`` passed DRC, LVS and the
offset row, LVS refused the first fault, and ``make wide-space`` found no
pair on the core and reported the second fault's four M5.f spaces.

``make matching`` prints the matching figures from the extracted netlist
and exits 1 when one of them is beyond its target. The targets are 0.5 fF
between the plates of A and B, 0.2 fF between the paths' couplings of any
clock net to each bottom plate, 1.1 fF of differential feedthrough drive
(0.05 % of the 1.1 pF hold node), and no difference between A and B in the
MOS junction area and perimeter on each top plate for each device kind. The
feedthrough drive of a top plate is its coupling to inp, to the other
path's positive top plate and to the other path's auxp, less its coupling
to inn, to the other path's negative top plate and to the other path's
auxn. The figure of a path is the drive of its positive plate less that of
its negative plate.

The table below gives the matching figures of the present layout (``make
matching``, extracted core).

.. list-table:: Matching figures, extracted core
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Path A
     - Path B
     - Difference
   * - Top plate, positive side
     - 100.38 fF
     - 100.35 fF
     - 0.03 fF
   * - Top plate, negative side
     - 106.72 fF
     - 106.63 fF
     - 0.09 fF
   * - Bottom plate, positive side
     - 68.52 fF
     - 68.56 fF
     - 0.04 fF
   * - Bottom plate, negative side
     - 61.54 fF
     - 61.63 fF
     - 0.10 fF
   * - cut to own positive bottom plate
     - 0.54 fF
     - 0.54 fF
     - 0.00 fF
   * - cut to own negative bottom plate
     - 0.47 fF
     - 0.47 fF
     - 0.00 fF
   * - bot to own positive bottom plate
     - 0.71 fF
     - 0.71 fF
     - 0.00 fF
   * - bot to own negative bottom plate
     - 0.74 fF
     - 0.74 fF
     - 0.00 fF
   * - Feedthrough drive, positive top plate
     - 0.343 fF
     - 0.328 fF
     -
   * - Feedthrough drive, negative top plate
     - -0.199 fF
     - -0.203 fF
     -
   * - Feedthrough figure (positive less negative)
     - 0.542 fF
     - 0.532 fF
     -
   * - NMOS junctions on each top plate
     - 98.93 um2, 918.5 um
     - 98.93 um2, 918.5 um
     - 0
   * - PMOS junctions on each top plate
     - 23.12 um2, 144.2 um
     - 23.12 um2, 144.2 um
     - 0

No clock net couples to the other path's bottom plates, and tg, tgb, aux
and auxb couple to no bottom plate. The plate figures are the wiring
capacitance of each net to every other net and to substrate, without the
devices. With the input switches of ten NMOS and three PMOS a side, the
runs, the restacked buses and the two-cut vias added 7.6 fF to each positive
and 10.0 fF to each negative top plate, and 1.5 to 1.9 fF to each bottom
plate, against the layout before them. The wider switches of twelve NMOS and
five PMOS a side and their longer runs added 8.8 and 9.4 fF more.

The couplings behind the feedthrough figures of path A are given below
(``make matching``, extracted core). Path B's are the same within 0.02 fF.

.. list-table:: Couplings of path A's top plates, extracted core
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Top plate
     - inp / inn
     - topbp / topbn
     - auxbp / auxbn
     - Drive
     - Before
   * - topap
     - 9.14 / 8.45 fF
     - 2.05 / 3.35 fF
     - 1.46 / 0.51 fF
     - 0.34 fF
     - 5.17 fF
   * - topan
     - 8.74 / 8.57 fF
     - 3.35 / 3.69 fF
     - 0.28 / 0.31 fF
     - -0.20 fF
     - -4.94 fF

The last column is the drive of the layout before the array was reassigned
and the runs were drawn, when path A's feedthrough figure was 10.1 fF
(0.46 %).

The extracted netlist gives the first shorted dummy printed on each top
plate 36.7 um2 and 467 um of source junction that is not drawn. Magic joins
a shorted dummy's source and drain into one terminal, and ext2spice fills
the empty one from the net's Metal1 area, for the first device that it
prints on the net only. It prints devices in the hash order of their
positions. With the drawing at the origin, that device was a PMOS on topap
and an NMOS on the other three plates. Shifted by 0.2 um, it is an NMOS on
all four, so both paths carry the same false junction of about 40 fF to
vss. A device move can change this, and the junction rows of ``make
matching`` then fail. It is listed in ``signoff/pending``.

5. Offset runs
==============

The offset row was run three times on the layout with input switches of ten
NMOS and three PMOS a side, 30 mismatch seeds at tt each. The first is the sign-off run. The second ran on a copy of the
extracted netlist in which the four dummies with the false junction have
their drawn source area and perimeter (2.72 um2, 16.68 um), through a
scratch configuration with ``extracted`` set on the core. The third
extracted the core with ``parasitics = "rc"`` in a scratch configuration.
The results are given below.

.. list-table:: Inter-path offset, 30 seeds, tt
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run (offset bench)
     - abs(mean) + 3 sigma
     - Mean
     - Sigma
   * - Sign-off, extracted core
     - 1.098 mV
     - 0.055 mV
     - 0.348 mV
   * - Drawn dummy junctions, extracted core
     - 1.107 mV
     - 0.056 mV
     - 0.350 mV
   * - Wire resistance, extracted core (rc)
     - 1.003 mV
     - 0.109 mV
     - 0.298 mV

The CI run before these changes gave 1.31 mV (mean 0.31 mV, sigma 0.33 mV).
The clean-clone CI runs of the layout with twelve NMOS and five PMOS a
side gave 1.083 mV (mean 0.058 mV, sigma 0.342 mV, signoff run of the core
configuration, extracted core) with the clock generator before its tg and
tgb chains were reordered, and 0.870 mV (mean 0.036 mV, sigma 0.278 mV)
with the present one. With the Caux units moved for M5.f, which changed
the extraction's device order and so the seeds' draws, the present layout
gave 0.826 mV (mean 0.056 mV, sigma 0.257 mV). The drawn core is
24,528 um2 in all three. The false junction is now the same on
both paths, so putting the drawn areas back moved the offset by less than
0.01 mV. The rc run took 44 CPU-minutes of user time against 31 for the
whole sign-off run on the same machine. Its extraction puts 31 to 33 ohm of
wiring between each side's four M0 devices, taken together, and its four Ch
bottom plates, the same on A and B within 0.3 ohm.
