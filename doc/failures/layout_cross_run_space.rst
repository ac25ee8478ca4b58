=========================================
Cross runs at the plain Metal2 space
=========================================

Seen
   DRC of the drawn core reported M2.e at four places, one beside each of
   the cross runs of the opposite input in the NMOS switch rows of both
   paths.

Cause
   The runs were drawn 0.21 um from their top-plate bus, the Metal2 space of
   M2.b. Rule M2.e asks for 0.24 um where one of the two lines is wider than
   0.195 um and they run side by side for more than 1 um, which holds for a
   0.4 um bus beside a run of about 25 um.

Fix
   The runs are drawn 0.24 um from the bus. The coupling per micron fell from
   about 0.23 fF to 0.20 fF, so both runs were lengthened from 23.8 um to
   28.1 um to keep the feedthrough balance (``make matching``, extracted
   core).
