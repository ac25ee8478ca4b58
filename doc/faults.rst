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
figure is from a whole-cell run with the extracted core, as named below the
table.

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
     - 0.43
     - 10.51
   * - mux_switch_b
     -
     - sfdr80
     - offset_a_mv
     - 1.67
     - 1.74
   * - mux_switch_b
     -
     - sfdr80
     - offset_b_mv
     - 1.66
     - -15.96
   * - mux_switch_b
     -
     - sfdr80
     - image_dbc
     - -88.3
     - -55.9
   * - mux_switch_b
     -
     - sfdr80
     - half_rate_dbc
     - -97.7
     - -37.8
   * - mux_switch_b
     - sfdr_80
     - sfdr80
     - sfdr_db
     - 72.82
     - 37.77
   * - mux_switch_b
     -
     - sfdr80 (model)
     - model_offset_a_mv
     - 1.65
     - 1.77
   * - mux_switch_b
     -
     - sfdr80 (model)
     - model_offset_b_mv
     - 1.64
     - -15.83
   * - mux_switch_b
     - model_sfdr
     - sfdr80 (model)
     - model_sfdr_db
     - 74.81
     - 37.85
   * - speed_switch
     - power_10
     - sfdr10
     - power_mw
     - 0.92
     - 4.32
   * - speed_switch
     - sfdr_10
     - sfdr10
     - sfdr_db
     - 69.27
     - 69.09

Under the mux fault the offsets of the two paths move apart by 17.7 mV, and
the half-rate spur sets the SFDR. The model of the same sfdr80 run, fitted
from its block benches in the patched copy, moves its per-path offsets with
the transistors (1.77 and -15.83 mV against 1.74 and -15.96 mV), and its
SFDR stays within 0.08 dB of theirs. The speed fault raises the 10 MS/s
power by a factor of 4.7 and leaves sfdr_10 met, 0.18 dB below its figure
without the fault, with the followers at the 80 MS/s current.

The figures without a fault are those of the clean-clone CI run of the
present design. The function and sfdr10 figures with a fault are from the
faults check of that run, whose reruns in patched copies caught the mux
fault by ``spec:function_tt`` at 10.51 mV and the speed fault by
``spec:power_10`` at 4.32 mW. The sfdr80 figures with the mux fault are from
one ``signoff sim`` run at tt in a patched copy of the design with the Caux
units 2.5 um from their sites, because the faults check reruns only the row
it is aimed at; they were not run again after the Caux units were moved for
M5.f.

The faults check compares each rerun row with the spec check of the same
run. Run alone (``--only faults``), it repeats the whole spec check at every
corner in a sub-run on part of the cores, so it is best run together with
spec.
