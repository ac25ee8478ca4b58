===============================================
False dummy junction on a different device kind
===============================================

Seen
   The extracted netlist gave one shorted dummy on each top plate 36.7 um2
   and 467 um of source junction. It was an NMOS dummy on topan, topbp and
   topbn but a PMOS dummy on topap, so path A's positive plate had about
   48 fF to vdd where the others had about 40 fF to vss.

Cause
   Magic joins the source and drain of a shorted dummy into one terminal and
   leaves the other empty. ext2spice fills an empty terminal from the net's
   area in the source and drain resistance class, which the kit's extraction
   file leaves as Metal1, and only for the first device that it prints on the
   net. It prints devices in the hash order of their positions, so which
   dummy comes first does not follow the mirror symmetry of the layout.

Fix
   The whole core is drawn 0.2 um right of the origin, where the first
   shorted dummy printed on each of the four top plates is an NMOS. The
   false junction is still there, but it is the same on both paths. Of
   twelve shifts between 0 and 2 um, two put an NMOS first on all four
   plates and the others mixed the kinds, so any device move can undo this. ``make matching`` sums as, ad, ps and pd per MOS kind on
   each top plate and fails when A and B differ.
