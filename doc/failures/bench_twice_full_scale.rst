=========================================
Function bench driven at twice full scale
=========================================

Seen
   The first ``function`` run at tt on the schematic gave ``held_error_mv``
   of 4.69 mV with a third harmonic at -55.2 dBc, and ``amplitude_mv`` of
   1938 mV where about 980 mV was expected.

Cause
   The bench fixture took its amplitude parameter as the differential peak but
   drove each input side with half of it as its own peak, so the differential
   swing was 4 Vpp. The inputs went from -0.2 V to 1.8 V, far outside the
   0.3 V to 1.3 V range that the input switches are sized for.

Fix
   The fixture now takes ``swing``, the differential peak-to-peak voltage, and
   drives each side with ``swing/4``. The same core driven with ideal phase
   sources at 2 Vpp gives 78.5 dB SFDR at 3.75 MHz (scratch run, tt,
   schematic), so the error was the stimulus and not the circuit.
