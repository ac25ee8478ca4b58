============================
holdwell-pair planted faults
============================

1. Design
=========

The faults check of the whole-cell sign-off configuration plants two circuit
faults, each a patch in ``tests/faults`` that signoff applies to a copy of the
project before it reruns one row there. Both sit in blocks that stay
schematic, because the drawn core is simulated from its extraction whatever
its schematic says. Neither patch touches the layout, and the copy holds the
GDS already, so no build step is run.

``mux_switch_b.patch`` leaves out ``xmbp2`` in ``holdwell_mux``, so the B+
top plate reaches the follower gate through one 5 um switch where the other
three plates have two. Path B then holds a differential offset that path A
does not, and the held samples step between the paths at half the sample
rate. ``function_tt`` is aimed at it.

``speed_switch.patch`` draws the ratio switch ``xsw`` of ``holdwell_bias`` as
an NMOS with its body at vss. It is open at speed low, so the seven
low-power units stay off the diode and the 10 MS/s mode runs the followers
at the 80 MS/s current. At speed high it conducts only in part, because its
source sits near vdd - 1 V. ``power_10`` is aimed at it.

2. Results
==========

The table below gives each fault's figures at tt, with and without it. Every
figure is from a whole-cell run with the extracted core. The figures with a
fault were made with ``signoff sim`` in a patched copy of the project, and
those without it by the spec check of ``signoff run signoff/holdwell.toml
--only spec,faults`` on the unpatched tree.

.. list-table:: Planted faults, whole cell, extracted core, tt
   :header-rows: 1
   :widths: 20 14 16 20 15 15

   * - Fault
     - Row
     - Bench
     - Figure
     - Without
     - With
   * - mux_switch_b
     - function_tt
     - function
     - held_error_mv
     - 0.64
     - 15.19
   * - mux_switch_b
     -
     - sfdr80
     - offset_a_mv
     - 1.45
     - 8.86
   * - mux_switch_b
     -
     - sfdr80
     - offset_b_mv
     - 1.15
     - -16.59
   * - mux_switch_b
     -
     - sfdr80
     - image_dbc
     - -75.6
     - -54.0
   * - mux_switch_b
     -
     - sfdr80
     - half_rate_dbc
     - -72.8
     - -34.4
   * - mux_switch_b
     - sfdr_80
     - sfdr80
     - sfdr_db
     - 68.05
     - 34.35
   * - mux_switch_b
     -
     - sfdr80 (model)
     - model_offset_a_mv
     - 1.40
     - 8.83
   * - mux_switch_b
     -
     - sfdr80 (model)
     - model_offset_b_mv
     - 1.16
     - -16.59
   * - mux_switch_b
     - model_sfdr
     - sfdr80 (model)
     - model_sfdr_db
     - 66.98
     - 34.39
   * - speed_switch
     - power_10
     - sfdr10
     - power_mw
     - 0.87
     - 4.27

Under the mux fault the offsets of the two paths move apart by 25.4 mV, and
the half-rate spur sets the SFDR. The model of the same sfdr80 run, fitted
from its block benches in the patched copy, moves its per-path offsets with
the transistors (8.83 and -16.59 mV against 8.86 and -16.59 mV), and its
SFDR stays within 0.04 dB of theirs. The model figures without the fault
are from the tt sfdr80 run of the model document. The speed fault raises the 10 MS/s power
by a factor of 4.9 and leaves sfdr_10 met (65.15 dB in the faults check's
rerun of the last CI run, with the sfdr10 record's 500 ps step cap; 65.04 dB
with the earlier 50 ps cap).

In the same run the faults check passed with both items. The mux fault was
caught by ``spec:function_tt`` at 15.19 mV and the speed fault by
``spec:power_10`` at 4.27 mW, both from the check's own reruns in patched
copies, which repeat the figures above.

The faults check compares each rerun row with the spec check of the same
run. Run alone (``--only faults``), it repeats the whole spec check at every
corner in a sub-run on part of the cores, so it is best run together with
spec.
