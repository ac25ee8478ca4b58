=========================================
Input coupled into the held top plates
=========================================

Seen
   A step probe at tt on the extracted core moved a held sample by 0.4 % of
   a 1.8 V differential input change made in mid-hold, against 0.01 mV with
   the schematic core. The extraction gave topap 6.47 fF to inp and 1.45 fF
   to inn, and topan 6.64 fF to inn and nothing to inp.

Cause
   The source and drain strips of each input switch face each other across
   its gate, about 0.44 fF for an 8 um NMOS and 0.47 fF for an 8 um PMOS
   (Magic, Metal1 to Metal1). The kit's device model holds no such term, so
   the schematic core does not show it. While one path holds, the other path
   tracks, so inp and inn swing in opposite directions and this coupling
   reaches the held top plates differentially. The inn bus also ran under
   the whole topp half of the row, while the inp bus stopped at the topp
   devices, so the two sides were not even mirror images.

Fix
   Both top-plate buses and both input buses span the whole row, and each
   top-plate bus has a 28.1 um run of the opposite input beside it in the
   NMOS row. The differential drive of each top plate is now within 0.02 fF
   of zero (``feedthrough_a_ff`` and ``feedthrough_b_ff`` of
   ``make matching``, extracted core).
