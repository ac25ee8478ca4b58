=========================================
Via pads under the minimum metal area
=========================================

Seen
   DRC of the drawn core reported M2.d and M3.d (minimum area 0.144 um2) at
   the stacks that tie the axis shield to the substrate columns and at the
   vdd stack on one well tie.

Cause
   A stack of single ``via_stack`` cells from Metal1 to Metal4 leaves
   0.29 um by 0.2 um pads (0.058 um2) on the layers in between, where no wire
   widens them.

Fix
   Stacks through more than one via level get a 0.5 um square pad on each
   intermediate layer.
