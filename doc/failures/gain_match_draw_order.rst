===============================================
Gain match over its limit on a new device order
===============================================

Seen
   With the Caux units moved 2.2 um from their sites, so that their Metal5
   plates keep the 0.6 um of M5.f from the Ch plates, the gain_match row
   read -0.1055 % against its 0.1 % (mismatch, tt, extracted core, 30
   seeds, clean-clone CI run): mean -0.0055 %, sigma 0.0333 %. The same
   bench on the layout with a 2.5 um shift read -0.0971 % (mean -0.0045 %,
   sigma 0.0308 %, ``signoff sim``, outside CI). Seed by seed the two runs
   correlate by 0.91 and differ by up to 0.031 %, and three seeds change
   sign.

Cause
   The extraction lists the devices in an order that follows their
   positions. Moving the Caux units moved the MIM units among the core's
   MOS in that list, though the MOS keep their own order. The kit's
   mismatch values are drawn as ngspice reads the instances, so the same
   seed numbers are taken to give the core's devices other draws, while the
   schematic clock generator keeps its own; the high but not full
   correlation fits that reading, which was not traced draw by draw. The
   30 seeds are then a partly new sample of the same statistic. A 3 sigma
   read from 30 draws is good to about 13 % (one sigma), and both reads lie
   within that of the limit.
   Without mismatch the paths' gains differ by 0.0002 % (sfdr80, tt,
   extracted core), and the plate differences between A and B are the same
   within 0.001 fF as before (``make matching``).

Fix
   Not fixed. The row is listed in ``signoff/pending`` with its figure.
   The model puts the largest terms of the paths' gain difference in the
   tgon and first tgb driver stages (86 and 85 ppm a path) and the first
   tg stage (53 ppm), so larger devices there are the next lever, against
   the lead of tgb over tg that attempts 3 to 5 of the failure note "Path
   gain set by the tg to tgb interval" balanced between ss_hot and
   ff_cold.
