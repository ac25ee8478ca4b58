===========================================
SFDR lost at tt and ff_cold
===========================================

Seen
   With the new sampling path (ten input NMOS, one Caux unit, 8 um M7) and
   the extracted-size wire loads, ``sfdr80`` gave 63.2 dB at ss_hot and
   64.1 dB at ss_cold, but 58.5 dB at tt and 53.8 dB at ff_cold (HD3 -58.5
   and -53.8 dBc), against 71.8 dB and 70.8 dB for the original sizes with
   the estimated loads. The resized buffer was in those runs. With the
   original buffer and bias the same path gave 58.0 dB at tt and 53.5 dB at
   ff_cold.

Cause
   Not yet found. The buffer is not the cause. The core alone gave -81.6 dBc
   at ff_cold in the sampling bench with ideal phases copied from the clock
   generator's bench at ff_cold with the new gate loads, so the third
   harmonic is made in the whole cell after the top plates or by edges that
   the copied phases do not reproduce. The original sizes have not been run
   at tt or ff_cold with the extracted-size loads, so the share of the loads
   themselves is not known.

Fix
   None yet. The next runs are ``sfdr80`` at tt and ff_cold with the
   original path and the extracted-size loads, and one with the top plates
   and buffer gates saved, to place the harmonic.
