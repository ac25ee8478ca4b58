=============================================
Balanced couplings leave a feedthrough residue
=============================================

Seen
   With the switch-row runs and the array balanced so that the differential
   drive of each path's held top plates read 0.000 and -0.011 fF in the
   extraction (``make matching``), the step testbench still moved the held
   sample by -0.030 to -0.035 % of a 1.8 V input change in mid-hold and late
   in the hold, and by -0.059 % for a change just after the TGs open (step,
   tt, extracted core, floating buffer gates, ten-NMOS TG). The same residue,
   -0.031 to -0.036 %, came back with twelve input NMOS a side and the runs
   set to 0.005 fF.

Cause
   Not traced to one capacitor. The drive counts only the direct couplings
   of each held top plate to inp, inn and the tracking path's top and Caux
   plates. A route through a floating node, such as the holding path's own
   Caux plates, which couple 22 fF to a top plate once M7 is open, is not in
   that sum. The residue has the same size at tt and ss_hot and with either
   buffer, so it is a fixed capacitive path.

Fix
   The runs were calibrated in the output domain. With the drive at 0.67 fF
   the step testbench read -0.005 to -0.014 % (step, tt, extracted core,
   twelve input NMOS a side), so the length of the runs was set to give
   about 0.67 fF in the extraction, with the five-PMOS TG as well. The
   same runs give 0.54 fF with the Caux units at their present shift. The
   matching check keeps its 1.1 fF target on the drive.
