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
   The clock generator drives ``tg`` and ``tgb`` from ``tgon`` through two
   and three matched stages, so that they cross mid-supply within 25 ps at
   every corner (``tg_skew_ps`` of the ``clkgen`` bench, schematic: 16 ps at
   tt, 25 ps at ss_hot). SFDR at 19.375 MHz and tt rose from 62.9 dB to
   71.4 dB (``sfdr80``, tt, schematic, before and after the revision of the
   clock generator that made this change, which also changed the hold
   latch force).
