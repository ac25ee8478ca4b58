==============================
holdwell-pair review benches
==============================

The review of the plan asked to see four quantities that no row of the
specification holds. Each has a short bench, run by ``make review`` through
``signoff sim``, and its last results are given here with the corner and the
netlist that made them. None of them gates CI. The ``path_bottom`` and
``pedestal`` runs below were made with the earlier bench fixture, which
released reset at 30 ns and drew no start-up current from ibias, so the
follower bias may still have been settling during their first samples. They
have not been run again with the present fixture.

1. Input switch resistance
==========================

``tg_resistance`` forces 10 mV across path A's positive input transmission
gate at each level from 0.3 V to 1.3 V. The bow is the largest departure of
the resistance from the straight line through its ends.

.. list-table:: Input switch resistance (tg_resistance, schematic)
   :header-rows: 1

   * - Corner
     - At 0.3 V
     - At 0.8 V
     - At 1.3 V
     - Bow
   * - ss_hot
     - 44.3 ohm
     - 58.2 ohm
     - 94.4 ohm
     - 11.7 ohm
   * - ss_cold
     - 27.4 ohm
     - 35.7 ohm
     - 60.1 ohm
     - 8.7 ohm

The bow exceeds the 6 ohm that the plan set for a tracking third harmonic of
-70 dBc at 19.375 MHz with the full tracking load. The PMOS half conducts
little at 3.0 V, so a wider PMOS barely moves it (24 um to 48 um gave 10.6 ohm
at ss_hot in a scratch run). The corners will show whether ``sfdr_80`` needs a
wider NMOS.

2. Bottom plates while they float
=================================

``path_bottom`` runs a full-scale 19.375 MHz tone at 80 MS/s and prints the
lowest voltage of the four bottom plates from 40 ns to 440 ns.

.. list-table:: Lowest bottom-plate voltage (path_bottom, schematic)
   :header-rows: 1

   * - Corner
     - bottom_min_v
   * - ss_hot
     - -0.438 V
   * - ff_cold
     - -0.565 V

Both are below the -0.3 V that the plan allowed, and both occur about 1.3 ns
after the path's sampling edge, while the cut-off and input switches open. At
tt the same window reaches -0.15 V (scratch run with an earlier revision of
the clock generator). The charge of the cut-off switch M0 lands on the floating bottom
plates together with the kick of its gate edge. It stays open with the
corners.

3. Pedestal against level
=========================

``pedestal`` samples a slow full-scale tone and compares path A's held top
plates with the input at each sampling edge.

.. list-table:: Pedestal of path A (pedestal, tt, schematic)
   :header-rows: 1

   * - Figure
     - Value
   * - Differential gain
     - 0.986
   * - Differential offset
     - 0.37 mV
   * - Largest residual from a straight line
     - 0.78 mV
   * - Common-mode pedestal
     - +137 mV, spread 1.2 mV over the range

4. Interlock gap
================

The interlock gap between one path's input switches opening and the other
path's closing is in the clock generator's own document, with its bench
``clkgen``.
