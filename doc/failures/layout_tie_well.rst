=========================================
N-well too close around the well tie
=========================================

Seen
   DRC of the drawn core reported NW.e1 at six places around the n-well ties
   above the PMOS rows. After the first correction two markers were left,
   one at the right-hand end of each tie.

Cause
   The ``ntap1`` PCell draws its own NWell 0.24 um around the tie, but a tie
   inside ThickGateOx must be enclosed by 0.62 um. The first correction drew
   the well exactly 0.62 um beyond the tie's nominal end, while the tie's
   width is passed to the PCell rounded to 10 nm, so the right-hand end was
   enclosed by only 0.615 um.

Fix
   The row's NWell is drawn 0.7 um beyond the tie on every side.
