=========================================
Gate contacts drawn as contact arrays
=========================================

Seen
   The first ``signoff run signoff/core.toml --only drc,lvs,pex`` on the
   drawn core passed LVS but gave 280 Cnt.f, 168 Gat.d, 168 Cnt.e, 448 M1.b,
   48 M2.b and 24 V1.b errors, at every gate contact and at every Metal1 to
   Metal2 via on a source or drain strip.

Cause
   The kit's ``via_stack`` PCell draws two by two vias when only its layers
   are given (``vn_columns`` and ``vn_rows`` default to 2). Each gate contact
   became a 0.62 um poly pad with four contacts, wider than the 0.45 um gate
   and close to the active, and each strip via became a 0.7 um pad that
   crowded the next strip.

Fix
   The layout script places every via stack with ``vn_columns`` and
   ``vn_rows`` of 1. The next run had no error of these rules.
