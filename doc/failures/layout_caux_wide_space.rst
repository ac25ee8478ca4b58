==========================================
Caux plates too near their Ch neighbours
==========================================

Seen
   With each Caux unit moved 2.5 um from its site toward its Ch neighbour,
   its 10.29 um Metal5 plate lay 0.325 um from the neighbour's 14.06 um
   plate over a 10.29 um run, four times in the core, against the 0.6 um
   that M5.f asks beside lines over 10 um wide. The drc check of
   ``signoff run signoff/core.toml`` and the kit's whole deck
   (``run_drc.py``, maximal rule set) both passed the layout.

Cause
   The shift was chosen for the top plates' coupling, and the Metal5
   plates, which the cmim PCell draws 0.6 um beyond the MIM, were not
   counted. The kit's deck checks M1.e, M1.f, Mn.e and Mn.f as the space
   between a metal and its own wide part with KLayout's shielding on. The
   wide part's edges lie on the metal's own edges and shield every pair, so
   it reports none of these spaces.

Fix
   The shift is 2.2 um, which leaves the plates 0.625 um apart; the
   extraction's feedthrough drive fell from 0.66 to 0.54 fF with it.
   ``make wide-space`` runs the four rules with shielding off in
   ``make check``, and the faults check of the core plants the 2.5 um shift
   for it to catch. The move changed the extraction's device order, and
   with it the mismatch draws of the gain_match row (failure note "Gain
   match over its limit on a new device order").
