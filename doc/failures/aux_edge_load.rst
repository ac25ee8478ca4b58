===========================================
Wide charge-steering switch slows its gate
===========================================

Seen
   With one Caux unit and 80 um of input NMOS, widening M7 from 8 um to
   16 um each way lowered the sampled HD3 of the core from -65.8 dBc to
   -68.9 dBc at ss_hot. These runs drove the core from ideal phase sources
   copied from the clock generator's own bench, whose gate loads were the
   old switch sizes. The whole cell with the 16 um M7 gave only 63.5 dB
   SFDR (``sfdr80``, ss_hot, schematic with extracted-size wire loads).
   Phases copied again with the new gate loads gave -62.6 dBc in the same
   core bench.

Cause
   The aux and auxb drivers of the clock generator are sized for the
   original 4 um M7. With 32 um of NMOS on aux, its falling edge took 707 ps
   and the aux to auxb skew grew to 160 ps at ss_hot, against 155 ps and
   under 1 ps with the old loads. The gap from M7 opening to M3 and M4
   closing shrank from 601 ps to 217 ps. M7 then opens over a long and
   level-dependent interval while the bottom plates still float, and the
   charge it leaves behind depends on the input.

Fix
   M7 went back to 8 um each way (two 4 um instances), which gives a 388 ps
   aux edge, 70 ps of skew and a 449 ps gap to M3 and M4 in the same
   scratch run of the clock generator's bench, and -63.4 dBc in the core
   bench with matching phases. A wider M7 needs stronger aux drivers first.
   The clock generator's bench still models the old switch loads.
