==============================
holdwell-pair review benches
==============================

The review of the plan asked to see quantities that no row of the
specification holds. Each has a short bench, run by ``make review`` through
``signoff sim``, and its last results are given here with the corner and the
netlist that made them. None of them gates CI. Section 6 records the corner
work on the sampling path and the buffer that set the present sizes, and
section 9 gives the start-up, input capacitance and offset spread for the
datasheet.

Sections 1 to 5 give the figures of the present design from single
``signoff sim`` runs of the sign-off configuration, which simulates the
extracted core inside the schematic clock generator, mux, buffer and bias.
The runs of this document were made before the Caux units were moved from
2.5 to 2.2 um off their sites for M5.f (layout document, section 2), which
changed the extracted plates by under 1.5 fF, and were not repeated after
it.
Section 6 records the corner work that set the present sizes. Its figures
were made on the schematic, with the wire loads of the drawn core added to
``holdwell_path`` as lumped capacitors (76 fF on each top plate, 60 fF on
each bottom plate and 5 fF on each Caux plate) and with the clock drivers
of the earlier loads.

1. Input switch resistance
==========================

``tg_resistance`` forces 10 mV across path A's positive input transmission
gate at each level from 0.3 V to 1.3 V. The bow is the largest departure of
the resistance from the straight line through its ends.

.. list-table:: Input switch resistance (tg_resistance, extracted core)
   :header-rows: 1

   * - Corner
     - At 0.3 V
     - At 0.8 V
     - At 1.3 V
     - Bow
   * - ss_hot
     - 22.0 ohm
     - 29.1 ohm
     - 47.4 ohm
     - 5.9 ohm
   * - ss_cold
     - 13.7 ohm
     - 17.8 ohm
     - 30.1 ohm
     - 4.4 ohm

These are the switches of twelve 8 um NMOS and five 8 um PMOS a side, widened
from ten and three with the buffer equalise (failure note "Buffer equalise
costs SFDR at 80 MS/s"), which meet the plan's 6 ohm at both corners. With
ten and three the bow was 7.3 ohm at ss_hot and 5.3 ohm at ss_cold. The bow
follows the NMOS width, because the PMOS half conducts little at 3.0 V: two
more PMOS instances took 0.2 ohm off it at ss_hot (tg_resistance,
schematic core).

2. Bottom plates while they float
=================================

``path_bottom`` runs a full-scale 19.375 MHz tone at 80 MS/s and prints the
lowest voltage of the four bottom plates from 100 ns to 500 ns.

.. list-table:: Lowest bottom-plate voltage (path_bottom, extracted core)
   :header-rows: 1

   * - Corner
     - Path A
     - Path B
     - bottom_min_v
     - CPU time
   * - ss_hot
     - -0.397 V
     - -0.411 V
     - -0.411 V
     -
   * - ff_cold
     - -0.518 V
     - -0.529 V
     - -0.529 V
     -

These are single runs of the present design, with the TG PMOS opened
first; each path's figure is the lower of its two plates. The design before
that reorder gave -0.280 V at ss_hot and -0.421 V at ff_cold, the sizes
before the corner work -0.438 V at ss_hot, and the design before the buffer
equalise -0.294 V at ss_hot (path A -0.292 V, 2.3 CPU-minutes) and
-0.424 V at ff_cold (path B -0.398 V, 2.5 CPU-minutes). The plates dip
about 0.12 V further since the TG PMOS opens about 125 ps before the NMOS;
the mechanism was not traced. The excursion now misses the plan's -0.3 V at both
corners, so the row ``bottom-plate-excursion`` stays open. The crossings of
section 7 reach -0.52 V with fast devices and slow passives.

``bottom_leak`` forces path A's bottom plates to -0.23 V with every switch
open and prints the current into one plate, junctions and M3/M4
subthreshold together. On the extracted core of the layout before the
tape-out repairs it printed 9.3 uA at ss_hot, against 7.7 nA in the
schematic run of the corner work. On the present extracted core it prints
7.67 nA at ss_hot (``signoff sim``, outside CI), the schematic figure, and
a loss bound of 0.058 mV (``bottom_loss_mv``) for the whole 7.5 ns window.
The 9.3 uA was not traced on the earlier layout. The bound is loose, because
the plates sit that low for well under a nanosecond, and the leakage is in
every whole-cell figure.

3. Pedestal against level
=========================

``pedestal`` samples a slow full-scale tone and compares path A's held top
plates with the input at each sampling edge.

.. list-table:: Pedestal of path A (pedestal, tt, extracted core)
   :header-rows: 1

   * - Figure
     - Value
   * - Differential gain
     - 0.976
   * - Differential offset
     - 0.55 mV
   * - Largest residual from a straight line
     - 1.44 mV
   * - Common-mode pedestal
     - -3.4 mV, spread 2.1 mV over the range
   * - Levels
     - 65

The run took about 20 CPU-minutes beside other review runs. The
differential offset is common to both paths, because the inter-path offset
of the ``offset`` row is the difference of the two paths' held values. The
residual from a straight line is the injection residue against level,
0.78 mV with the original sizes and estimated loads. With the TG PMOS
opened first the common-mode pedestal fell from +117 mV to -3.4 mV, the
differential gain from 0.992 to 0.976, the offset from 1.22 to 0.55 mV,
and the residual rose from 0.77 to 1.44 mV; the held output of the whole
cell, which the mux sharing and the followers follow, sits about 0.12 V
lower (datasheet, section 5.12).

4. Interlock gap and buffer gates
=================================

The interlock gap between one path's input switches opening and the other
path's closing is in the clock generator's own document, with its bench
``clkgen``. The same document gives the ``mux_gate`` bench, which prints
the lowest buffer gate voltage and the mux sharing coefficient of each
path. The table below gives its results on the present design.

.. list-table:: Buffer gates (mux_gate, extracted core)
   :header-rows: 1

   * - Corner
     - gate_min_v
     - k_a
     - k_b
     - CPU time
   * - ss_hot
     - +0.133 V
     - 0.0487
     - 0.0489
     -
   * - ff_cold
     - +0.099 V
     - 0.0577
     - 0.0579
     -

The gates are equalised while both muxes are open, so they no longer drift
towards vss in the gap (the design before the equalise read +0.076 V at
ss_hot and +0.082 V at ff_cold, 1.2 and 1.5 CPU-minutes). With the TG PMOS
opened first the held levels, and with them the gates, sit about 0.1 V
lower than before (+0.233 V at ss_hot and +0.260 V at ff_cold). k of the
two paths agrees to within 0.5 %. The bench's carry figures rest on the
differential gate level before each closing, which the equalise holds at
zero, so they mean nothing now (under 1e-6 at both corners), and only the
step testbench judges the carry.

5. Follower current-source headroom
===================================

``headroom`` holds the positive follower gate at 1.3 V plus a common-mode
pedestal of 0.16 V and prints Vds minus the saturation voltage of one
current-source finger from the model's operating point. The pedestal is the
+0.137 V of the earlier tt pedestal run, rounded up.

.. list-table:: Current-source headroom (headroom, schematic buffer)
   :header-rows: 1

   * - Corner
     - Output
     - Saturation voltage
     - headroom_v
   * - ss_cold
     - 2.447 V
     - 0.308 V
     - 0.245 V
   * - ss_hot
     - 2.369 V
     - 0.388 V
     - 0.243 V

The source stays in saturation at both corners, below the plan's 0.3 V, so
the row ``headroom`` stays open. The original buffer gave 0.196 V at
ss_cold and 0.185 V at ss_hot, and twenty followers a side would give
0.296 V at ss_cold (scratch runs of the corner work).

6. Corner work on the sampling path
===================================

6.1 Result
----------

The sizes below replace the original path, buffer and bias. Each group is
made of repeated instances of one width, as the layout draws them.

.. list-table:: Device groups of holdwell_path, per side
   :header-rows: 1

   * - Group
     - Kind
     - W
     - L
     - Count
     - Before
   * - Input TG, NMOS
     - sg13_hv_nmos
     - 8 um
     - 0.45 um
     - 10
     - 6
   * - Input TG, PMOS
     - sg13_hv_pmos
     - 8 um
     - 0.40 um
     - 3
     - 3
   * - Dummy, NMOS
     - sg13_hv_nmos
     - 8 um
     - 0.45 um
     - 5
     - 3
   * - Dummy, PMOS
     - sg13_hv_pmos
     - 4 um
     - 0.40 um
     - 3
     - 3
   * - Ch unit
     - cap_cmim
     - 12.86 um
     - 12.86 um
     - 4
     - 4
   * - M3 (M4 on the other side)
     - sg13_hv_nmos
     - 5 um
     - 0.45 um
     - 6
     - 2
   * - M7, NMOS
     - sg13_hv_nmos
     - 4 um
     - 0.45 um
     - 2
     - 1
   * - M7, PMOS
     - sg13_hv_pmos
     - 4 um
     - 0.40 um
     - 2
     - 1

M0 stays at four 5 um instances between the two bottom plates, and Caux
drops from two 12.86 um units to one between the two aux plates. The buffer
has sixteen 10 um by 0.4 um followers a side (six before) and six 25 um by
1 um current sources a side (six of 80 um before). The bias reference is one
5 um by 1 um unit with seven more for the low-power step (one 16 um unit and
seven of 16 um before), so the 30 to 1 and 30 to 8 ratios are kept.

The gate loads that the clock generator drives per path are given in the
following table. The total input switch gate area is 1.46 times the
original.

.. list-table:: Switch gate loads per path, both sides
   :header-rows: 1

   * - Gate
     - Now
     - Before
   * - tg
     - 160 um NMOS, 24 um PMOS
     - 96 um NMOS, 24 um PMOS
   * - tgb
     - 48 um PMOS, 80 um NMOS
     - 48 um PMOS, 48 um NMOS
   * - aux
     - 16 um NMOS
     - 8 um NMOS
   * - auxb
     - 16 um PMOS
     - 8 um PMOS
   * - bot
     - 60 um NMOS
     - 20 um NMOS
   * - cut
     - 20 um NMOS
     - 20 um NMOS

A scratch copy of the ``clkgen`` bench with these loads at ss_hot gave
186 ps on the tg edge (148 ps with the old loads), 158 ps on tgb (127 ps),
a tg to tgb skew of 29 ps (25 ps), 388 ps on aux (155 ps), an aux to auxb
skew of 70 ps (under 1 ps), 297 ps on bot (145 ps) and a gap of 449 ps from
aux to bot (601 ps). The clock generator's drivers and its bench loads
should be checked against these sizes.

The results are given below. The original sizes gave 57.7 dB at ss_hot with
the extracted-size loads and 71.8 dB at tt, 61.6 dB at ss_cold and 70.8 dB
at ff_cold with the estimated loads. ``sfdr_80`` is met at ss_hot and
ss_cold and missed at tt and ff_cold, which the failure note on SFDR lost
at tt and ff_cold describes.

.. list-table:: Whole-cell results (schematic, extracted-size wire loads)
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Sizes
     - CPU time
   * - sfdr80
     - ss_hot
     - 63.5 dB
     - M7 16 um
     - 15.2 min
   * - sfdr80
     - ss_hot
     - 63.2 dB
     - present
     - 14.4 min
   * - sfdr80
     - ss_cold
     - 63.3 dB
     - M7 16 um
     - 16.7 min
   * - sfdr80
     - ss_cold
     - 64.1 dB
     - present
     - 15.7 min
   * - sfdr80
     - tt
     - 58.5 dB
     - present
     - 15.8 min
   * - sfdr80
     - ff_cold
     - 53.8 dB
     - present
     - 16.7 min
   * - sfdr80
     - tt
     - 58.0 dB
     - present path, original buffer
     - 15.1 min
   * - sfdr80
     - ff_cold
     - 53.5 dB
     - present path, original buffer
     - 16.2 min
   * - sfdr80 power_mw
     - tt
     - 6.15 mW
     - present
     - same run
   * - noise
     - ss_hot
     - 177.4 uV
     - present
     - 2 s
   * - tg_resistance bow
     - ss_hot
     - 7.3 ohm
     - present
     - 4 s
   * - tg_resistance bow
     - ss_cold
     - 5.3 ohm
     - present
     - 3 s

6.2 Method
----------

The first ``sfdr80`` run at ss_hot with the extracted-size wire loads gave
57.7 dB (HD3 -57.7 dBc), against 58.8 dB with the estimated loads. Two
scratch benches of the core alone were used to move the sizes, each a few
CPU-minutes:

* a tracking bench, path A held in track with a full-scale 19.375 MHz tone
  from the 50 ohm sources, with the HD3 of the top-plate difference;
* a sampling bench, the core driven by ideal phase sources copied from a
  run of the ``clkgen`` bench, path A sampling 32 times, with the HD3 of a
  sine fit to its held top plates just before the mux connects them.

The sampling bench read -58.6 dBc for the original sizes at ss_hot, within
1 dB of the whole cell. Its phases must be copied with the same gate loads
as the sizes under test, because the loads change the edges (see the
failure note on the wide charge-steering switch).

6.3 Attempts
------------

Every attempt is listed, in order. HD3 figures are at ss_hot, from the
scratch benches of section 6.2 unless a bench is named.

.. list-table:: Sampling path attempts at ss_hot
   :header-rows: 1

   * - Change from the original path
     - Bow
     - Tracking HD3
     - Sampled HD3
     - Outcome
   * - None
     - 11.8 ohm
     - -62.4 dBc
     - -58.6 dBc
     - ``sfdr80`` 57.7 dB
   * - Caux 1 unit
     - 11.8 ohm
     - -63.8 dBc
     - -63.6 dBc
     - kept
   * - Caux 0 units
     -
     -
     - -58.4 dBc
     - dropped, the TG charge stays in the sample
   * - Caux 3 units
     -
     -
     - -56.5 dBc
     - dropped
   * - M0 2 x 5 um
     -
     -
     - -58.8 dBc
     - no gain, longer M0 delay
   * - M0 6 x 5 um
     -
     -
     - -58.3 dBc
     - dropped
   * - NMOS 8 x 8 um
     - 9.0 ohm
     - -64.6 dBc
     -
     - superseded
   * - NMOS 8, PMOS 2 or 4 x 8 um
     - 9.2, 8.8 ohm
     - -64.7, -64.5 dBc
     -
     - PMOS share has no effect
   * - NMOS 10 x 8 um
     - 7.3 ohm
     - -66.4 dBc
     - -62.7 dBc
     - kept
   * - NMOS 10, Caux 1
     - 7.3 ohm
     -
     - -63.7 dBc
     - partial
   * - M7 8 um, Caux 2
     -
     -
     - -59.0 dBc
     - dropped
   * - M7 8 um, Caux 1
     -
     -
     - -64.2 dBc
     - partial
   * - NMOS 10, Caux 1, M7 8 um
     - 7.3 ohm
     -
     - -65.8 dBc
     - kept
   * - M7 16 um, Caux 1
     -
     -
     - -63.6 dBc
     - partial
   * - NMOS 10, Caux 1, M7 16 um
     - 7.3 ohm
     -
     - -69.1 dBc
     - ``sfdr80`` 63.5 dB ss_hot, 63.3 dB ss_cold; -62.6 dBc with phases
       copied under its own gate loads; dropped (failure note)
   * - NMOS 10, Caux 1, M7 8 um, with its own loads
     - 7.3 ohm
     -
     - -63.4 dBc
     - kept, see table of section 6.1

Caux acts two ways. It absorbs the input switches' differential charge
before the hold, which favours a large Caux, and it lags the top plates
through M7 while they track and between M0 and the input switches opening,
which favours a small one. One unit is the balance at these sizes, and the
balance may move with the corner. The core alone read -81.6 dBc at ff_cold
with one unit and -72.1 dBc with two (sampling bench, phases copied at
ff_cold). The whole-cell HD3 at ss_hot is 6 dB above what the core alone
predicts, because the heavier tg and aux loads slow the clock generator's
edges. Stronger drivers for tg, tgb, aux and auxb are the next lever and
belong to the clock generator.

6.4 Noise
---------

``noise`` at ss_hot gave 195.5 uV with the original sizes and the
extracted-size loads (hold part 171 uV, sampled part 94.8 uV with the wcs
hold capacitor). A per-device summary of the hold part put 41 % of the
power in the follower current sources, 33 % in the followers, 16 % in the
mux switches and 10 % in M3 and M4. The mux is therefore not the largest
contributor. The sources' share is set by their gm against the follower's,
so wider followers and narrower sources at the same current were tried,
with wider M3 and M4.

.. list-table:: Noise attempts (noise, ss_hot, schematic, scratch runs)
   :header-rows: 1

   * - Followers a side
     - Current sources a side
     - M3, M4
     - held_noise_uv
   * - 6 x 10 um
     - 6 x 80 um
     - 2 x 5 um
     - 195.5
   * - 6 x 10 um
     - 6 x 80 um
     - 6 x 5 um
     - 192.6
   * - 12 x 10 um
     - 6 x 80 um
     - 2 x 5 um
     - 190.3
   * - 12 x 10 um
     - 6 x 40 um
     - 2 x 5 um
     - 185.9
   * - 12 x 10 um
     - 6 x 20 um
     - 4 x 5 um
     - 177.5, headroom 0.19 V at ss_cold
   * - 16 x 10 um
     - 6 x 40 um
     - 6 x 5 um
     - 181.0
   * - 16 x 10 um
     - 6 x 30 um
     - 6 x 5 um
     - 179.0
   * - 16 x 10 um
     - 6 x 25 um
     - 4 x 5 um
     - 178.9
   * - 20 x 10 um
     - 6 x 25 um
     - 6 x 5 um
     - 177.5
   * - 16 x 10 um
     - 6 x 25 um
     - 6 x 5 um
     - 177.4 (``noise``, 2 s)

The last row is the present buffer, with a 5 um bias unit. The headroom it
leaves is in section 5. Putting the original buffer back did not restore
``sfdr80`` at tt and ff_cold (section 6.1), so the buffer is kept.

7. Corner crossings
===================

The four corners of the specification leave out fast devices hot at low
supply and passives against transistors. Each block's shortest bench was
run once at the three crossings below, outside CI, with
``signoff sim crossings/crossings.toml BENCH --corner NAME``, on the
extracted core.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Devices
     - vdd
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 3.0 V
     - 85 C
     - typical
   * - ss_bcs
     - ss
     - 3.0 V
     - 85 C
     - bcs
   * - ff_wcs
     - ff
     - 3.6 V
     - -40 C
     - wcs

The results are given below, from a third run, on the present design
(buffer equalise, twelve input NMOS and five input PMOS a side, TG PMOS
opened first), with ``signoff sim`` outside CI. The second run, on the
design before the tg and tgb reorder, gave the figures in brackets. The
first run, on the design before the equalise and the wider switch, gave
gap_ps of 1112, 1343 and 702, bow of 4.1, 7.3 and 0.8 ohm, bottom_min_v of
-0.333, -0.305 and -0.412 V and held_error_mv of 0.75, 0.42 and 0.46. The
clkgen bench holds no passives, so its ss_bcs and ff_wcs runs repeat ss_hot
and ff_cold.

.. list-table:: Crossing results, present design (design before the tg and tgb reorder)
   :header-rows: 1

   * - Bench, figure
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - clkgen, gap_ps
     - 972 (1109)
     - 1157 (1339)
     - 619 (701)
   * - clkgen, nonoverlap_ps
     - 478 (478)
     - 549 (549)
     - 219 (219)
   * - clkgen, tg_skew_ps
     - 176 (23)
     - 215 (22)
     - 127 (27)
   * - clkgen, eq_after_ps and eq_before_ps
     - 358, 265 (358, 265)
     - 442, 340 (442, 340)
     - 217, 169 (217, 169)
   * - tg_resistance, bow
     - 3.2 ohm (3.2)
     - 6.1 ohm (6.1)
     - 0.6 ohm (0.6)
   * - path_bottom, bottom_min_v
     - -0.418 V (-0.320)
     - -0.422 V (-0.291)
     - -0.523 V (-0.408)
   * - function, held_error_mv
     - 0.57 (0.68)
     - 0.35 (0.53)
     - 0.58 (0.19)
   * - step, carry_pct
     - 0.018 (0.010)
     - 0.012 (0.011)
     - 0.029 (0.005)
   * - step, feedthrough_pct
     - 0.018 (0.018)
     - 0.019 (0.019)
     - 0.036 (0.016)
   * - step, aperture_pct
     - 0.080 (0.072)
     - 0.085 (0.085)
     - 0.023 (0.016)

Every clkgen run gave first_path_a 1, reset_ok 1 and no glitch. No block
stopped working, the function row's 2 mV holds and carry and feedthrough
stay under 0.05 % at every crossing; feedthrough at ff_wcs rose to
0.036 % with the reorder. The bottom plates fall below the plan's -0.3 V
at all three crossings, as at ss_hot and ff_cold, which the open row
``bottom-plate-excursion`` covers, and the bow at ss_bcs is 6.1 ohm against
the plan's 6 ohm.

8. SFDR at 10 MS/s
==================

After the corner work, ``sfdr_10`` reads 64.5 dB at tt with HD3 the largest
spur, against 79.4 dB before it (sfdr10, tt, schematic), and 68.1 to
74.9 dB at the other corners (extracted core). It meets the specification's
62 dB and misses the plan's 68 dB typical. Single runs at tt on the
extracted core located part of the loss, as listed below.

.. list-table:: SFDR at 10 MS/s, tt, extracted core
   :header-rows: 1

   * - Variant
     - sfdr10 at tt
     - sfdr80
   * - Present design (Caux 250 fF, resized buffer)
     - 64.5 dB
     - 68.1 tt, 68.1 ss_hot, 70.0 ss_cold, 69.7 ff_cold
   * - Buffer and bias of the first whole-cell run
     - 65.5 dB
     - not run
   * - Caux 500 fF (two full units)
     - 67.7 dB
     - 72.1 tt, 61.8 ss_hot, 64.4 ss_cold

Caux of 500 fF would recover most of the 10 MS/s figure but costs 6 dB of
SFDR at 80 MS/s at ss_hot, so 250 fF is kept. The figures above were run
with the sfdr10 record stepped at 50 ps at most; with the 500 ps step cap
of the CPU budget document (section 5), a CI run of that time gave
64.85 dB at tt and 68.0 to 75.1 dB at the other corners (sfdr10, extracted
core). On the present design, with the buffer equalised and the TG PMOS
opened first, the CI run gives 69.27 dB at tt, above the plan's 68 dB, and
67.05 to 73.80 dB at the other corners (datasheet, section 5.3).


9. Datasheet benches
====================

9.1 Bias start-up after power-up
--------------------------------

``startup`` holds ``holdwell_bias`` and ``holdwell_buffer`` with their
1 pF SAR stand-in loads, the buffer gates at 0.9 V through 200 ohm, and the
20 uA reference sink present from the start. The sink is given the
compliance of a mirror output, so it cannot pull ibias below vss while the
reference diode is still off. vdd rises linearly from 0 V to its corner
value in 1 us, a typical supply ramp, with speed tied to vdd for high and
to vss for low. The start-up time runs from vdd reaching 90 % of its value
until the follower current of both sides stays within 1 % of its mean
from 2.8 to 3 us, and it is 0 where the current is already in that band. The same deck
repeats both modes with a 10 ns ramp, which stands for a hard supply step.

The results are given below, with the vdd at which the current enters the
band on the 1 us ramp. They were run again on the present buffer, with its
equalise switches held off as in a hold, each run beside the four
simulations of a CI run, and every figure came out as in the runs before
the equalise; the CPU times are those of the new runs.

.. list-table:: Bias start-up (startup, schematic bias and buffer)
   :header-rows: 1

   * - Corner
     - Follower current, high / low
     - 1 us ramp, high
     - 1 us ramp, low
     - 10 ns ramp, high
     - 10 ns ramp, low
     - CPU time
   * - tt
     - 1179 / 149.0 uA
     - 0 ns, from 2.21 V
     - 101.5 ns
     - 105.0 ns
     - 54.4 ns
     - 17.9 s
   * - ss_hot
     - 1180 / 149.4 uA
     - 0 ns, from 2.29 V
     - 101.5 ns
     - 115.3 ns
     - 60.0 ns
     - 19.7 s
   * - ss_cold
     - 1173 / 148.5 uA
     - 0 ns, from 2.28 V
     - 100.7 ns
     - 98.0 ns
     - 61.4 ns
     - 17.6 s
   * - ff_cold
     - 1177 / 148.5 uA
     - 0 ns, from 2.11 V
     - 102.5 ns
     - 93.7 ns
     - 48.4 ns
     - 20.6 s

On the 1 us ramp the followers are biased before vdd reaches 90 % in speed
high. In speed low the follower current stays up to 1.4 % above its final
value (tt) while vdd is still rising, and it enters the band 0.7 to 2.5 ns
after the end of the ramp, so the low-mode figure is set by the ramp. A
scratch run of the same deck at tt with a 10 us ramp entered the band at
2.28 V in speed low and 2.46 V in speed high. With a supply step the
followers need up to 115 ns (ss_hot, speed high) on the user's 20 uA.
Samples held earlier than that after power-up come from followers that
are not yet biased. The
row benches draw 200 uA for their first 15 ns to start faster, as the
failure note on the slow start of the follower bias describes.

These figures hold while a mux connects the buffer gates to a path. In
reset both muxes are off, the gates float up with the follower outputs and
the followers are not biased (failure note on unbiased followers in reset).
A scratch run of the whole cell before the equalise gave 48 mV and 2.2 mV
for the first two held samples after release at tt. On the present design
the whole-cell reset bench of section 9.4 finds only the first invalid.

9.2 Input capacitance in track
------------------------------

``input_cap`` holds the switch gates of ``holdwell_core``, ``holdwell_mux``,
``holdwell_buffer`` and ``holdwell_bias`` where the clock generator puts
them while path A tracks and path B holds and drives the followers, then
with the paths swapped. Each input is driven through its 50 ohm source at
1 MHz, with vinp at 0.3, 0.8 and 1.3 V and vinn at 1.6 V minus that level.
The single-ended capacitance is the imaginary part of the admittance at the
vinp pin over 2 pi f, with vinn at AC ground through its source. The
differential capacitance is the current into vinp over
v(vinp) - v(vinn) for an antiphase drive, which is the capacitance that a
differential source sees between the pins. Track with bot open (the last
half period before the sampling edge) is run once, at 0.8 V with path B
tracking.

The results are given below. The largest figures are taken over the three
levels and both paths.

.. list-table:: Input capacitance at 1 MHz (input_cap, extracted core)
   :header-rows: 1

   * - Corner
     - Single-ended at 0.8 V, path A / B
     - Single-ended, largest
     - Differential at 0.8 V, path A / B
     - Differential, largest
     - Pre-sample, single-ended / differential
     - CPU time
   * - tt
     - 1.986 / 1.986 pF
     - 2.013 pF
     - 1.177 / 1.177 pF
     - 1.191 pF
     - 1.521 / 1.180 pF
     - 65.6 s
   * - ss_hot
     - 2.118 / 2.117 pF
     - 2.145 pF
     - 1.256 / 1.256 pF
     - 1.270 pF
     - 1.605 / 1.258 pF
     - 14.7 s
   * - ss_cold
     - 2.113 / 2.113 pF
     - 2.136 pF
     - 1.253 / 1.253 pF
     - 1.265 pF
     - 1.600 / 1.256 pF
     - 26.8 s
   * - ff_cold
     - 1.856 / 1.856 pF
     - 1.883 pF
     - 1.100 / 1.100 pF
     - 1.113 pF
     - 1.442 / 1.103 pF
     - 11.6 s

These runs are of the present core, with twelve input NMOS and five PMOS a
side, each run beside the four simulations of a CI run. The wider switch
raised the single-ended figure at 0.8 V by 8 % against the core with ten
NMOS and three PMOS (1.836 pF at tt in the same bench). The two paths agree
within 0.01 % at 0.8 V. The capacitance is lowest at mid-scale and at most
1.5 % higher at 0.3 V or 1.3 V. With bot open the hold capacitors of the two
sides are in series through M0, so the single-ended figure falls by 0.41 to
0.51 pF while the differential one rises by under 0.5 %. The CPU time
differs between corners because the operating points at ss_cold and tt need
more gmin and source stepping.

9.3 Offset spread
-----------------

The histogram below shows the 30 mismatch seeds of the ``offset`` row from
the ``signoff run`` of the core configuration at tt on the extracted core in
the clean-clone CI run of the present circuits, benches and layout script.
Their mean is 0.056 mV and their sigma 0.257 mV, so abs(mean) + 3 sigma is
0.826 mV against the 2 mV limit. The plot is drawn by
``python3 -m holdwell.plot offset`` from the run's sample folders.

.. image:: offset_histogram.png
   :alt: Histogram of the inter-path offset over 30 seeds, tt, extracted core

9.4 Whole-cell reset
--------------------

``reset`` powers up the whole cell as the SAR converter would. vdd ramps from
0 V in 1 us with the 20 uA reference sink present from the start, clk
(12.5 or 100 ns, 50 % duty) and rst_n are scaled with vdd, and rst_n is
released 100 ns after vdd reaches its value, with 0.9 V differential on the
input. Sample 0 is the first that path A takes after the release. Each held
sample is read 0.5 ns before the next rising clk edge and compared with the
last sample of its own path. Speed high is run first, then speed low. The
runs were made once with ``signoff sim`` at each corner on the extracted
core of the present design, beside other review runs after the clean-clone
CI run, and took about 17 CPU-minutes each.

.. list-table:: Whole-cell reset (reset, extracted core)
   :header-rows: 1

   * - Corner
     - Sample 0, high / low
     - Samples 1 to 13, largest, high / low
     - ibias pin, high / low
     - Supply in reset / running, high
     - Supply in reset / running, low
   * - tt
     - -5.72 / -5.43 mV
     - 0.22 / 0.17 mV
     - 2.145 / 2.496 V
     - 1042 / 2084 uA
     - 168 / 280 uA
   * - ss_hot
     - -4.71 / -3.57 mV
     - 0.30 / 0.03 mV
     - 1.793 / 2.195 V
     - 691 / 1938 uA
     - 168 / 262 uA
   * - ss_cold
     - -5.54 / -4.78 mV
     - 0.13 / 0.06 mV
     - 1.774 / 2.088 V
     - 507 / 1906 uA
     - 167 / 258 uA
   * - ff_cold
     - -8.85 / -8.69 mV
     - 0.45 / 0.39 mV
     - 2.502 / 2.801 V
     - 1204 / 2256 uA
     - 167 / 301 uA

Only sample 0 is beyond half an LSB (0.98 mV), at every corner and in both
modes (``invalid_samples_high`` and ``invalid_samples_low`` print 1). The
ibias pin reads the same in the last 25 ns of reset and while running, to
0.5 mV. In reset the supply current is 27 to 53 % of the running current in
speed high, because the followers' gates float and their current falls. An
earlier scratch run at tt of the design before the equalise, with the bench
fixture's 200 uA start-up current on ibias, gave 48 mV and 2.2 mV for the
first two samples. The reset bench replaces it.
