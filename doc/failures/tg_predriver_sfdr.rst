==============================================
SFDR lost to a faster TG predriver
==============================================

Seen
   In the leaner clock generator the stage that drives both TG chains
   (``xtgon``) was first made 2u/4u, which brought ``tg_skew_ps`` down from
   25 to 13.8 ps at ss_hot and from 16 to 7.2 ps at tt (``clkgen``,
   schematic). On the whole cell, SFDR at 19.375 MHz fell from 71.75 dB to
   69.10 dB (``sfdr80``, tt, schematic), and HD3 of the ``function`` tone
   rose from -75.6 to -71.9 dBc (computed from the held record of that
   bench, tt, schematic).

Cause
   The tg and tgb edges that close the sampling path set how the TG's channel
   charge splits between the source and the top plates, and that split
   depends on the input level. The original edge shapes, with tgb crossing
   mid-supply 16 ps after tg at tt, happen to give less third-order residue
   than the better-matched ones. Matching at mid-supply is therefore not the
   right target on its own.

Fix
   ``xtgon`` is back to 3u/6u, which gives 17.7 ps at tt, 28.5 ps at ss_hot
   and 12.6 ps at ff_cold, close to the earlier generator. SFDR at tt is
   71.70 dB (``sfdr80``, tt, schematic). Any later change to the TG drivers
   must be judged by ``sfdr80`` and not by ``tg_skew_ps`` alone.
