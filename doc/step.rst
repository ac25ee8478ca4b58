=====================================================
holdwell-pair channel changes: carry and feedthrough
=====================================================

1. Use behind an input multiplexer
==================================

The converter's input multiplexer changes channel between samples, so a held
sample must carry nothing of the previous sample and nothing of an input
change during its hold. SFDR and the function testbench cannot see either
error, because both are linear and shared by the two paths. The step
testbenches measure them in the output domain, each path against its own
settled samples, and the project's own rows ``carry`` and ``feedthrough``
hold them to 0.05 % of a full-scale step, half an LSB of 2 Vpp at 10 bits.

2. Step testbenches
===================

``benches/step.sp`` runs the whole cell at 80 MS/s and ``benches/step10.sp``
at 10 MS/s with speed low, both from the stimulus ``benches/step.inc``. The
differential source steps by 1.8 V through the 50 ohm a side fixture, with
200 ps edges, six times in 37 kept samples. Levels of five and six samples
give each path a first sample after a change in both directions, and
settled samples of its own at both levels, from the fourth sample after a
change on. Each change falls in the hold of the sample before it, at one of
three offsets from that sample's clk edge, as listed below.

.. list-table:: Positions of the input changes
   :header-rows: 1
   :widths: 18 30 52

   * - Position
     - Offset from the clk edge
     - Figure of the sample held during the change
   * - after
     - 1.6 ns
     - ``aperture``, a change just after the holding path's TGs are open
   * - mid
     - 0.4 period
     - ``feedthrough``
   * - before
     - period less 2 ns
     - ``feedthrough``

The reader ``holdwell/step.py`` finds each change from the source, places it
in a hold, and checks that a change of the after position starts once both
TG gates of the holding path are off (``aperture_margin_ns``). It prints the
figures below for each path and position, and the worst of both paths.
Every percentage is a sample's displacement from its own path's settled
level towards the other level, in % of that path's output step.

.. list-table:: Figures of the step testbenches
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - carry_pct
     - First sample after a change
   * - carry2_pct
     - Second sample after a change, taken by the other path
   * - feedthrough_pct
     - Sample whose hold contains a mid-hold or late change
   * - aperture_pct
     - Sample whose hold contains a change just after its TGs open
   * - settle_ns
     - From the mux closing (mux gate at vdd/2) to the output staying within
       1 mV of its value at the end of the hold, first sample after a change
   * - kick_mv
     - Largest departure of an input pin from its source, from the change to
       the second edge after it
   * - residue_uv
     - Departure of an input pin from its source at the clk edges of the
       first and second samples after a change
   * - kick_steady_mv, residue_steady_uv
     - The same in periods without a change
   * - invalid_samples
     - Samples after a change until every later sample of the level is
       within 0.05 %

3. Starting point
=================

The design as it stood when the step testbenches were written gave the
figures below (``step`` and ``step10``, extracted core, and ``step`` at tt
once with ``--schematic``).

.. list-table:: Step figures of the starting design
   :header-rows: 1
   :widths: 20 10 10 13 12 11 10 14

   * - Run
     - carry %
     - carry2 %
     - feedthrough %
     - aperture %
     - settle ns
     - kick mV
     - invalid samples
   * - step, tt
     - 4.49
     - 0.20
     - 0.40
     - 0.33
     - 3.78
     - 429
     - 2
   * - step, ss_hot
     - 4.19
     - 0.18
     - 0.37
     - 0.14
     - 4.08
     - 330
     - 2
   * - step, ss_cold
     - 4.12
     - 0.17
     - 0.37
     - 0.31
     - 3.84
     - 409
     - 2
   * - step, ff_cold
     - 4.86
     - 0.24
     - 0.43
     - 0.43
     - 3.33
     - 528
     - 2
   * - step10, tt
     - 4.44
     - 0.20
     - 0.40
     - 0.33
     - 20.8
     - 412
     - 2
   * - step10, ss_hot
     - 4.12
     - 0.17
     - 0.37
     - 0.14
     - 23.3
     - 332
     - 2
   * - step, tt, schematic core
     - 4.83
     - 0.24
     - 0.0016
     - 0.0045
     - 3.78
     - 418
     - 2

Both paths gave the same carry within 0.01 % at every corner. The carry is
the buffer gates' memory, y[n] = (1 - k) x[n] + k y[n-1], and the second
sample carries k squared. The feedthrough is 0.0016 % with the schematic
core and 0.40 % with the extracted one at tt, so it travels through the
drawn wiring and not through the open switches.

4. Carry
========

The buffer gates floated through the break-before-make gap and shared what
they kept with the next path's Ch, so the first sample after a change was
k short of its level. In the present design the clock generator's output eq
is high while both mux switches are off, and it shorts gp to gn by a 4u
NMOS and voutp to voutn by a transmission gate in ``holdwell_buffer``. The
next path therefore meets a buffer at zero differential, whatever the last
sample was, and the sharing becomes a plain gain of 1 - k. Each mux driver
takes eq into its first stage, a NOR, so that no mux closes before the
equalise switches are off. The equalise pulse does not follow the speed
pin: the switches, not the followers, set its pace, and the follower then
slews from the common mode in the hold that follows.

Three variants were built and judged in the output domain, as listed below
(step, tt, extracted core of the time, before the array was balanced). The
failure note "Buffer equalise costs SFDR at 80 MS/s" gives every figure of
the A/B, with the spectra, noise and power.

.. list-table:: Equalise variants
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Variant
     - carry %
     - carry2 %
     - sfdr10, tt, dB
     - sfdr80, ss_hot, dB
   * - Floating gates (as it was)
     - 4.49
     - 0.205
     - 64.85
     - 68.08
   * - (a) gp to gn only
     - 0.017
     - 0.003
     - 58.83
     - 65.15
   * - (b) gp to gn and voutp to voutn
     - 0.050
     - 0.002
     - 66.50
     - 65.54
   * - (c) as (b), each mux held off until eq is low
     - 0.051
     - 0.004
     - 66.46
     - 65.52

A short of the gates alone leaves the follower outputs 0.33 % of the last
sample apart, which the follower's gate-source capacitance takes into the
next sample, and costs most at 10 MS/s, where the output slews at an eighth
of the current. Clearing the outputs as well removes the buffer's memory.
The carry left in (b) and (c) on the array of the time, 0.045 %, came from
the coupling between the two paths' top plates, which the balanced array
removes. The SFDR at 80 MS/s fell at ss_hot because the floating gates had
carried a cubic of the previous sample that cancelled part of the tracking
HD3 at 19.375 MHz. Variant (c) is kept, with the input TG widened from ten
to twelve 8u NMOS and from three to five 8u PMOS a side (bow 5.9 ohm at
ss_hot, tg_resistance, extracted core) and the last tg and tgb driver stages
scaled with them, which brings sfdr80 at ss_hot to 66.47 dB (sfdr80,
extracted core). The equalise adds 21 MOS and the wider TG 28, so the whole
cell has 442.

5. Hold feedthrough
===================

While one path holds, the other tracks, so inp and inn and the tracking
path's top and Caux plates all swing differentially. The source and drain
strips of each input switch face each other across its gate (about 0.44 fF
for an 8 um NMOS), and the plates of the array couple to their neighbours.
The layout now carries a run of the opposite input beside each top-plate
bus in the NMOS switch row, and the array's signs and Caux positions were
chosen so that each plus and minus top plate sees the aggressors of both
signs alike. ``make matching`` prints each top plate's coupling to inp, inn
and the other path's top and Caux plates, and the differential drive of
each path (``feedthrough_a_ff``, ``feedthrough_b_ff``), which it holds to
1.1 fF, about 0.05 %.

With the drive balanced to 0.005 fF in the extraction, the step testbench
still read -0.031 to -0.036 % at tt, and with 0.67 fF it read -0.005 to
-0.014 % (step, tt, extracted core, twelve input NMOS and three PMOS a side). About 0.9 fF of drive
thus reaches the held plates by a route that the direct couplings do not
show. The runs are set where the step testbench read nearest zero, at
about 0.67 fF in the extraction. With the Caux units at their present
shift, which M5.f limits, the same runs give 0.54 and 0.53 fF (``make
matching``, extracted core).

6. Present design
=================

The clean-clone CI run of the present design (``step`` at every corner,
``step10`` at tt and ss_hot, extracted core) gave the figures below, each
the worst position of its path, signed. The rows ``carry`` and
``feedthrough`` at 80 MS/s and ``carry_10`` and ``feedthrough_10`` at
10 MS/s take the worst path, as an absolute value, against 0.05 %.

.. list-table:: Step figures of the present design, CI run
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - 80 MS/s tt
     - 80 MS/s ss_hot
     - 80 MS/s ss_cold
     - 80 MS/s ff_cold
     - 10 MS/s tt
     - 10 MS/s ss_hot
   * - carry, path A / B (%)
     - +0.0079 / +0.0092
     - +0.0288 / +0.0305
     - +0.0055 / +0.0094
     - -0.0204 / +0.0166
     - +0.0043 / +0.0056
     - +0.0090 / +0.0228
   * - carry2, path A / B (%)
     - +0.0069 / -0.0039
     - +0.0012 / -0.0012
     - +0.0021 / -0.0044
     - +0.0133 / -0.0017
     - +0.0010 / -0.0065
     - +0.0007 / -0.0030
   * - feedthrough, path A / B (%)
     - -0.0179 / -0.0221
     - -0.0154 / -0.0200
     - -0.0183 / -0.0188
     - -0.0165 / -0.0215
     - -0.0156 / -0.0187
     - -0.0145 / -0.0185
   * - aperture, path A / B (%)
     - -0.0745 / -0.0203
     - -0.0692 / -0.0631
     - -0.0677 / -0.0231
     - -0.0165 / -0.0217
     - -0.0741 / -0.0184
     - -0.0704 / -0.0676
   * - settle_ns (ns)
     - 2.86
     - 3.19
     - 2.92
     - 2.51
     - 14.11
     - 16.16
   * - kick_mv (mV)
     - 400
     - 332
     - 394
     - 489
     - 396
     - 332
   * - kick_steady_mv (mV)
     - 179
     - 124
     - 118
     - 266
     - 180
     - 125
   * - residue_uv at the next edges (uV)
     - 91
     - 811
     - 150
     - 7
     - 88
     - 498
   * - residue_steady_uv (uV)
     - 0.23
     - 0.40
     - 0.20
     - 0.20
     - 0.01
     - 0.02
   * - invalid_samples
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Gain, settled output step over 1.8 V, path A / B
     - 0.9667 / 0.9666
     - 0.9660 / 0.9660
     - 0.9671 / 0.9671
     - 0.9678 / 0.9680
     - 0.9682 / 0.9682
     - 0.9682 / 0.9682

Against the starting design (section 3), the carry fell from 4.12 to 4.86 %
to at most 0.031 %, the second sample from 0.17 to 0.24 % to at most
0.013 % (ff_cold, path A), the hold feedthrough from 0.37 to 0.43 % to at
most 0.022 %, and the samples invalid after a change from two to none. The
largest carry is that of a change 2 ns before the edge at ss_hot (0.029 to
0.031 %), where the input pins are still 0.8 mV from their sources at the
edge; changes in mid-hold and just after the TGs open leave at most
0.007 %. The aperture figure, a change 1.6 ns after the edge, is 0.063 to
0.075 % at tt, ss_hot and ss_cold, above half an LSB. It is not a row of
the project: the datasheet states that a channel change must wait until
mid-hold, and the
step testbenches print it so that a later design can be held to it.
