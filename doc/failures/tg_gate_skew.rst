===========================================
Skew between the input switch gate edges
===========================================

Seen
   With the first clock generator the NMOS gate of the input transmission
   gates fell 180 ps before the PMOS gate rose. Driving the core, mux and
   buffer with ideal phase sources that copy these edge times gave 65.9 dB
   SFDR at 3.75 MHz, against 79.6 dB with the two edges aligned (scratch runs,
   tt, schematic).

Cause
   While the PMOS alone still conducts, the top plate follows the input with
   a strength that depends on the level, because the PMOS is nearly off at
   the low end of the range and fully on at the high end. The instant at which
   the top plate stops following therefore moves with the input. The floating
   bottom plates pass a fraction w of that top-plate error into the held
   sample, which shows as odd-order distortion.

Fix
   The clock generator drives ``tg`` and ``tgb`` from matched chains whose
   last edges cross within a few tens of picoseconds at every corner. The
   ``clkgen`` bench prints the skew between them.
