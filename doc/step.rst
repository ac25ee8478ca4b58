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
