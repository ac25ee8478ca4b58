=====================================
holdwell_clkgen clock generator
=====================================

1. Design
=========

``holdwell_clkgen`` derives every switch signal of the two sampling paths from
one clock. Every rising clk edge is a sampling instant, and paths A and B take
these edges in turn. The path that sampled holds and drives the shared buffer
through its mux, while the other path tracks. The block is built from
thick-oxide ``sg13_hv_nmos`` and ``sg13_hv_pmos`` devices only, and all its
signals swing from vss to vdd.

The clock input is buffered by two inverters (clk_buf), and two more give
clk_ff and clk_late, the complementary enables of the latches. Two latches in
series, the first open while clk is high and the second while it is low, form
a flip-flop on the falling clk edge, which gives ``run`` and is cleared while
rst_n is low. The release is therefore taken on a clock edge inside the
block, whatever the phase of rst_n.

The path select has no flip-flop of its own. A select latch, open while clk
is low, copies the hold state of path A, so en_b is asserted once path A has
sampled and en_a once path B has. Both enables are low while run is low, and
en_a rises with run, so path A takes the first sampling edge. The latch is
closed while clk is high, so the enables change only on the falling edge,
half a period before the edge they steer.

For each path, a NAND of the buffered clock and the path enable steers the
sampling edge, and a second NAND, which ORs in the hold state, feeds the cut
driver chain. Both paths reach cut_a and cut_b through the same gates in the
same order from the same rising clk edge, so the skew between paths comes
from mismatch alone. A latch of two cross-coupled NAND3 gates keeps a path in
hold after its clock pulse ends. A path enters hold once the other path's
tgon is high and leaves it when the other path's tgon falls, that is when
the other path's TGs open. Both paths are held out of hold while run is low.
The force on path A is lifted at the first sampling edge by the ``armed``
latch, and the force on path B one gap later. Both forces come from clk and
run only, so they close no loop in the DC problem. The arm latch has a
long-channel NOR output, so the first release comes only after the select
latch has closed on the same edge.

Each step of the sequence after cut is delayed by one long-channel inverter
of 0.6u and 1.2u, whose output drives the next gate directly. The four gap
lengths (1.1u, 1.3u, 1.2u and 1.5u) are balanced so that the edge-to-edge gaps
come out about equal at ss_hot and ff_cold. The gates of the charge-steering
switch (aux and auxb) are driven from one node, through two stages for aux
and three for auxb, and cross mid-supply within about 30 ps. The input
transmission gates are opened PMOS first: tgb is driven from tgoff through
two stages and tg from tgoff through tgon and two more, so tgb rises about
125 ps before tg falls at tt. The charge of the TG PMOS and of the NMOS
dummies then settles through the TG NMOS before it opens, and the held gain
of a path moves by about 0.01 % per ps of that lead, where gates crossing
together moved it by 0.05 % per ps and let the mismatch of each path's own
chains set the gain difference between the paths (section 6). Every stage
of both chains after tgoff is four inverters in parallel, whose length and
threshold draws average.

The sequence of each path, from the steering NAND to the mux driver, is one
subcircuit, ``holdwell_phases``, placed once for path A and once for path B,
so the two paths are alike by construction. The hold latch, the select
latch and the equalise gate sit outside it.

The output eq is high while both paths ask for their mux to be off (both
muxoff NAND outputs high) and both mux gates are low. It shorts the buffer
gates and outputs (the buffer's document), so every path meets a buffer at
zero differential. eq rises once the old mux gate is low and falls as soon
as either path asks for its mux. The first stage of each mux driver is a
NOR of muxoff and eq, so no mux closes before the equalise switches are off.

Every latch is the eight-device cell of the table below. A transmission gate
writes the storage node over a weak long-channel keeper inverter, and a
NAND or NOR with the clear input forms the output. Every input of a latch
comes from a full-strength gate output, which overrides the keeper.

The cells below are placed, one subcircuit a file under ``circuits/cells``.

.. list-table:: Cells
   :header-rows: 1
   :widths: 25 75

   * - Cell
     - Use
   * - ``holdwell_inverter``
     - Buffers, gap stages and driver chains, with widths, lengths and
       fingers as parameters
   * - ``holdwell_nand2``
     - Clock steering, hold OR, bot
   * - ``holdwell_nand3``
     - Mux enable, hold latch
   * - ``holdwell_nor2``
     - Enable of path A, first stage of each mux driver, equalise gate
   * - ``holdwell_latch_nand``
     - Second half of the run flip-flop (latch with clear, NAND output)
   * - ``holdwell_latch_nor``
     - First half of the run flip-flop, select latch and arm latch (latch
       with clear, NOR output)

The generator contains 272 MOS after flattening, against 320 in the earlier
generator with its six-NAND flip-flops (32 devices each) and four-inverter
gap cells (8 devices each). The equalise gate and the NOR stage of the mux
drivers added 16 to the 200 of the lean generator. Opening the TG PMOS
first took out one stage of each tgb chain, and the four-way split of the
tg and tgb stages added 30 MOS a path. The count of each group is given
below.

.. list-table:: MOS count after flattening
   :header-rows: 1
   :widths: 40 20 20

   * - Group
     - Earlier
     - Now
   * - Clock, reset, run and select
     - 88
     - 38
   * - Hold latch, forces and path output
     - 60
     - 26
   * - Steering, both paths
     - 36
     - 36
   * - Gap stages and their output inverters, both paths
     - 64
     - 28
   * - Driver chains, both paths
     - 72
     - 132
   * - Equalise gate
     -
     - 12
   * - Total
     - 320
     - 272

2. Ports
========

The subcircuit is ``holdwell_clkgen`` in ``circuits/holdwell_clkgen.spice``,
and its ports are listed below in order. The suffix x stands for a or b.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Sampling clock, each rising edge a sampling instant
   * - rst_n
     - input
     - Asynchronous reset, active low, released on the next falling clk edge
   * - path
     - output
     - High while path B holds and drives the output (holdB)
   * - cut_x
     - output
     - Cut-off NMOS M0, high is on
   * - tg_x
     - output
     - Input TG NMOS and dummy PMOS, high is track
   * - tgb_x
     - output
     - Complement of tg_x, for the TG PMOS and dummy NMOS
   * - aux_x
     - output
     - Charge-steering TG M7 NMOS, high is on
   * - auxb_x
     - output
     - Complement of aux_x, for the M7 PMOS
   * - bot_x
     - output
     - Bottom-plate NMOS M3 and M4, high is on
   * - mux_x
     - output
     - Output mux NMOS, high is on
   * - eq, eqb
     - output
     - Buffer equalise, high (eq) while both muxes are off
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V

3. Operation
============

3.1 Sequence
------------

The table below gives the sequence of one path around its own sampling edge.
Each gap is one gap stage plus the difference of the driver delays.

.. list-table:: Sequence of path x
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Switches
   * - Track
     - cut, tg, aux and bot on, mux off
   * - Falling clk edge before the sample
     - bot off (pre-sample)
   * - Rising clk edge
     - cut off, the sampling instant
   * - One gap later
     - tg off
   * - Two gaps later
     - aux off
   * - Three gaps later
     - bot on
   * - Four gaps later
     - mux on, hold
   * - Next rising clk edge
     - mux off at once, as the other path samples
   * - Once the other path's tgoff rises
     - hold latch flips, cut on, then tg on and aux on a gap apart

A path returns to track only after the other path's tgoff has risen. Its own
cut-to-tg gap then keeps its TGs closed until the other path's TGs are open,
which ``gap_ps`` of section 4.2 confirms at every corner. During reset both
paths track and both muxes are off.

Note that the bot NAND takes the output of the aux gap stage through one
more gap stage, so the bottom plates close one gap after M7 opens and not
with it.

3.2 Timing requirements
-----------------------

The hold latch must take over from the clock pulse before clk falls, and the
returning path's tgoff must fall before clk falls, because it keeps that
path's mux off. The clk high time must therefore exceed ``high_min_ps`` of
section 4.2, which is 2.82 ns at ss_hot. At 80 MHz with a 50 % duty cycle it
is 6.25 ns. The select changes on the falling edge, half a period before the
rising edge it steers, and the steering NAND sees the clock fall before the
enable changes because the latches take their enables one and two inverters
after the steering NANDs.

3.3 Drivers and loads
---------------------

The driver chains are tapered for about 100 ps edges at tt into the switch
gates listed below, which are those of the sampling path after its corner
work (twelve input NMOS, five input PMOS and six M3 and M4 a side, M7
doubled). Their sizes are ``.param`` lines at the top of the
subcircuit. A wire estimate is placed as a plain capacitor on each output.

.. list-table:: Drivers and assumed loads, per path
   :header-rows: 1
   :widths: 10 40 30 20

   * - Output
     - Assumed load (sg13_hv gates)
     - Last stage NMOS / PMOS
     - Wire estimate
   * - cut
     - NMOS 20u/0.45u
     - 8u / 10u
     - 5 fF
   * - tg
     - NMOS 2 x 96u/0.45u, PMOS 2 x 20u/0.4u
     - 4 x 12u / 33.5u
     - 10 fF
   * - tgb
     - PMOS 2 x 40u/0.4u, NMOS 2 x 48u/0.45u
     - 4 x 9u / 16.75u
     - 10 fF
   * - aux
     - NMOS 16u/0.45u
     - 2u / 4u
     - 3 fF
   * - auxb
     - PMOS 16u/0.4u
     - 2u / 4u
     - 3 fF
   * - bot
     - NMOS 60u/0.45u
     - 12u / 33u
     - 5 fF
   * - mux
     - NMOS 20u/0.45u
     - 6u / 10u
     - 5 fF
   * - path
     - NMOS 2u/0.45u, PMOS 4u/0.4u (testbench only)
     - 2u / 4u
     - 5 fF

4. Verification
===============

4.1 Testbench
-------------

The testbench ``benches/clkgen.sp`` is run with
``signoff sim signoff/holdwell.toml clkgen --corner NAME`` on the schematic
netlist ``circuits/holdwell_clkgen.spice``. The clock is a pulse source with
100 ps edges behind 50 ohm, and rst_n is released through 1 kohm while clk is
high. Every output is loaded with the gates of section 3.3, whose channels
sit at the 0.8 V input common mode. Ten sampling edges after the release are
measured, five for each path. Each measurement is checked for its event, and
a missing one prints an error, which voids the run.

The figures are defined as follows.

.. list-table:: Figures of the clkgen testbench
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - gap_ps
     - Worst interlock gap. The returning path's first TG device to turn on
       (tg rising through 1.0 V or tgb falling through 0.6 V) minus the
       sampling path's last TG device to turn off (tg falling through 1.0 V
       or tgb rising through 0.6 V). Must be positive.
   * - gap_tg_ps, gap_tgb_ps
     - The same gap for tg alone at 1.0 V and for tgb alone at 0.6 V
   * - nonoverlap_ps
     - Smallest of the five gaps below
   * - gap_cut_tg_ps and the next three
     - Edge-to-edge gaps of the sequence cut off, tg off, aux off, bot on,
       mux on. The earlier edge ends at 10 % or 90 % of vdd, the later one
       starts there, and a TG step counts both of its gates.
   * - gap_mux_mux_ps
     - Break-before-make of the muxes, edge to edge
   * - tg_skew_ps, aux_skew_ps
     - Largest difference between the mid-supply crossings of tg and tgb,
       and of aux and auxb, in either direction
   * - delay_cut_ps
     - Mean clk rising (50 %) to cut falling (50 %)
   * - skew_ps
     - That delay of path A minus that of path B, over four steady edges
       each
   * - first_path_a
     - 1 if path A took the first sampling edge after release
   * - reset_ok
     - 1 if both paths track and both muxes are off during reset
   * - glitches
     - Number of outputs that switched more often than the sequence asks
   * - high_min_ps
     - Latest hold latch takeover or returning auxoff fall after the clk
       edge, the least clk high time
   * - mux_on_ps
     - Latest mux reaching 90 % after its sampling edge
   * - eq_after_ps
     - Least time from the old mux gate falling through 1.0 V to eq
       rising through 1.0 V or eqb falling through 0.6 V, whichever is first
   * - eq_before_ps
     - Least time from eq falling through 1.0 V and eqb rising through
       0.6 V, whichever is last, to the new mux gate rising through 1.0 V
   * - eq_window_ps
     - Least time that the equalise switches are on between two holds
   * - edge_cut_ps
     - 10-90 % fall time of cut, the sampling edge
   * - edge_back_ps, edge_tg_ps and so on
     - Slowest 10-90 % edge of cut rising and of each other output
   * - power_mw
     - Mean vdd power over eight whole periods after the third edge

4.2 Results
-----------

The table below gives the main figures at each corner at 80 MS/s, from bench
clkgen on the schematic netlist with the drivers and loads of section 3.3.
first_path_a and reset_ok are 1 and glitches is 0 in every run. These runs
were made on the present generator, with the TG PMOS opened first and the
tg and tgb stages split in four. tg_skew_ps, the larger mid-supply
difference of the two edges, now comes from tgb switching before tg: 163 ps
at tt, 215 ps at ss_hot and 127 ps at ff_cold. TG open is now set by tg, which falls after tgb, so
the gap from cut to TG open is 448 ps at tt against 513 ps with the earlier
chains, and the first gap is 1.0u long in place of 1.1u. The
equalise switches turn on at least 316 ps after the old mux gate is below
1.0 V and are off at least 238 ps before the new mux gate reaches it (tt).
The 10 MS/s run (``--at period=100n``) at tt gave the same checks and the
same sequence: delay_cut_ps 413, mux_on_ps 3029, eq_after_ps 316,
eq_before_ps 237 and high_min_ps 2038, because no gap follows the speed
pin.

.. list-table:: Main figures, bench clkgen, schematic
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gap_ps
     - 841
     - 1157
     - 867
     - 619
   * - nonoverlap_ps
     - 370
     - 549
     - 324
     - 219
   * - skew_ps
     - -0.00
     - 0.02
     - -0.05
     - -0.02
   * - tg_skew_ps
     - 163
     - 215
     - 172
     - 127
   * - aux_skew_ps
     - 28
     - 28
     - 24
     - 25
   * - edge_cut_ps
     - 54
     - 69
     - 54
     - 44
   * - power_mw
     - 2.86
     - 2.15
     - 2.07
     - 3.77

The sequence and timing figures of the same runs are given below.

.. list-table:: Sequence figures in ps, bench clkgen, schematic
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gap_tg_ps
     - 956
     - 1318
     - 997
     - 704
   * - gap_tgb_ps
     - 1016
     - 1403
     - 1056
     - 743
   * - gap_cut_tg_ps
     - 448
     - 625
     - 449
     - 314
   * - gap_tg_aux_ps
     - 554
     - 765
     - 543
     - 407
   * - gap_aux_bot_ps
     - 370
     - 549
     - 324
     - 219
   * - gap_bot_mux_ps
     - 613
     - 877
     - 613
     - 429
   * - gap_mux_mux_ps
     - 2204
     - 3096
     - 2136
     - 1534
   * - delay_cut_ps
     - 413
     - 561
     - 447
     - 310
   * - high_min_ps
     - 2038
     - 2822
     - 2118
     - 1478
   * - mux_on_ps
     - 3029
     - 4216
     - 3024
     - 2151
   * - eq_after_ps
     - 316
     - 442
     - 321
     - 217
   * - eq_before_ps
     - 238
     - 340
     - 273
     - 169
   * - eq_window_ps
     - 1685
     - 2367
     - 1582
     - 1171

The slowest 10-90 % edges at the switch gates in the same runs are given
below.

.. list-table:: Edges in ps, bench clkgen, schematic
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - edge_cut_ps
     - 54
     - 69
     - 54
     - 44
   * - edge_back_ps
     - 112
     - 151
     - 119
     - 84
   * - edge_tg_ps
     - 122
     - 152
     - 116
     - 92
   * - edge_tgb_ps
     - 134
     - 176
     - 136
     - 102
   * - edge_aux_ps
     - 166
     - 225
     - 181
     - 121
   * - edge_auxb_ps
     - 83
     - 121
     - 97
     - 57
   * - edge_bot_ps
     - 126
     - 164
     - 127
     - 102
   * - edge_mux_ps
     - 124
     - 167
     - 132
     - 91

4.3 Run time
------------

Each run uses one ngspice thread. The CPU times (user plus system) of the
80 MS/s runs above are listed below, each from the same deck run again by
itself with ``/usr/bin/time``, four at a time on the 8-core machine with
two simulations of another bench beside them. The 10 MS/s run was not
timed again; with the generator before the tg and tgb split it took
456.4 s. The generator before the split took 121.3 to 141.9 s a corner at
80 MS/s beside the four simulations of a CI run, which raises the CPU time
of one simulation on this machine (CPU budget document, section 5), and
the earlier generator of 320 MOS 66.8 s at tt.

.. list-table:: Run time of bench clkgen, 80 MS/s
   :header-rows: 1
   :widths: 40 30

   * - Run
     - CPU time
   * - tt
     - 66.0 s
   * - ss_hot
     - 59.9 s
   * - ss_cold
     - 68.1 s
   * - ff_cold
     - 72.3 s

The runs start from power-up (``uic``), because with the tg and tgb stages
split the operating point failed at ff_cold in every stepping method. At
tt, ss_hot and ss_cold, where the operating point still converges, the
figures of the two starts differ by under 1 ps, except mux_on_ps at
ss_cold, 3029.1 ps from the operating point and 3024.1 ps from power-up.

4.4 Buffer gate testbench
-------------------------

The testbench ``benches/mux_gate.sp`` runs the whole cell and is run with
``signoff sim signoff/holdwell.toml mux_gate --corner NAME``. Its input steps
between the ends of the range 3 ns after every sampling edge, so path A
always holds +1 V and path B -1 V differential, and each mux closes onto a
full-scale step. The sharing coefficient is found at every mux closing from
the differential top-plate and gate voltages just before the mux gate
reaches 10 % of vdd and the gate voltage at the next clk edge, as
k = (top before - gate after) / (top before - gate before), averaged over
the steady samples of each path. The figures are listed below.

.. list-table:: Figures of the mux_gate testbench
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - gate_min_v
     - Lowest gp or gn voltage from the third sample on
   * - k_a, k_b
     - Mux sharing coefficient of path A and of path B
   * - carry_a, carry_b
     - Fraction of the value held at the previous edge that reaches the
       next sample, k times the gate voltage before closing over that value

The results on the schematic are given below, for this generator and for
the earlier one (the netlist before the leaner generator).

.. list-table:: Results of bench mux_gate, schematic
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - ss_hot
     - ff_cold
     - ss_hot, earlier
     - ff_cold, earlier
   * - gate_min_v
     - -0.045
     - -0.066
     - -0.030
     - -0.048
   * - k_a
     - 0.0367
     - 0.0442
     - 0.0367
     - 0.0442
   * - k_b
     - 0.0367
     - 0.0442
     - 0.0367
     - 0.0442
   * - carry_a
     - 0.0407
     - 0.0478
     - 0.0406
     - 0.0478
   * - carry_b
     - 0.0407
     - 0.0478
     - 0.0406
     - 0.0478

With the present path, buffer and drivers (extracted core), the bench gives
gate_min_v of +0.076 V at ss_hot and +0.082 V at ff_cold, and k_a and k_b of
0.0452 and 0.0452 at ss_hot and 0.0567 and 0.0567 at ff_cold.

In the schematic runs of the table the gates float for gap_mux_mux_ps between the two switches, which is 142 ps
longer at ss_hot than with the earlier generator, and the lowest gate
level is 15 mV lower there. carry is slightly above k because the floating
gate drifts during the gap.

5. Whole cell
=============

The leaner generator was judged on the whole cell against the netlist before
it, with both runs of each pair made on the same machine in the same hour.
Every figure below is from the schematic netlist. The sfdr80 figures of the
leaner generator come from a copy of the netlist that differs from the
committed one in comments only.

.. list-table:: Whole cell with the earlier and the leaner generator, tt, schematic
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Earlier
     - Leaner
   * - MOS in the clock generator
     - 320
     - 200
   * - MOS in the whole cell
     - 446
     - 326
   * - function at tt, held_error_mv
     - 0.222
     - 0.213
   * - function at tt, CPU time
     - 7.06 min
     - 4.66 min
   * - sfdr80 at tt, sfdr_db
     - 71.75
     - 71.98
   * - sfdr80 at tt, power_mw
     - 5.94
     - 5.79
   * - sfdr80 at tt, CPU time
     - 14.06 min
     - 9.04 min
   * - sfdr80 at ss_hot, sfdr_db
     - 58.78
     - 58.53
   * - sfdr80 at ss_hot, CPU time
     - 12.75 min
     - 8.43 min

The whole cell costs about a third less CPU time for the same record. SFDR
moved by +0.23 dB at tt and -0.25 dB at ss_hot. With a first gap of 0.9u,
which opened the TGs 66 ps earlier after cut at ss_hot, SFDR at ss_hot was
58.43 dB.

6. Design failures met
======================

The failures below were met while the block was brought up, each with its
cause and fix.

.. list-table:: Design failures
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - In the first tt run, path A went to hold at the falling edge where run
       rose, without a sampling edge.
     - The hold latch was forced only while run was low. It was released
       with set and clear both low, and resolved on its own.
     - The latch was then forced until path A's first tgoff rose, through a
       NAND of run and both tgoff signals (superseded by the next fix).
   * - With that force, the ss_cold operating point failed in every method
       and the run stopped. The clock generator converged again at ss_cold
       with the force taken from run alone.
     - The force depended on the latch outputs through the cut and gap
       chains, which closed a loop of about a dozen gates in the DC problem.
     - The forces now come from clk and run only. holdA is released at the
       first sampling edge by ``armed`` (now a latch), and holdB one gap
       later, once holdA is high.
   * - With the first driver sizes, tg rose in 164 ps at tt.
     - The last stage was too small, and the gap cell's small output
       inverter gave the predriver slow edges.
     - Larger tg and tgb last stages and 3u/6u outputs on the first gap
       cell.
   * - With one gap length of 0.8u, the tg to aux gap was 149 ps at ff_cold
       while the others were 320 to 350 ps.
     - The TG edges are slow and the M7 drivers fast, so that step lost
       about 200 ps of its gap.
     - Each gap has its own channel length (0.6u, 1u, 0.6u, 0.6u).
   * - tgb crossed mid-supply 135 ps after tg at tt (tg_skew_ps), and auxb
       84 ps after aux.
     - tg was driven from the gap cell's complement output and tgb from its
       true output, one loaded inverter later.
     - Both gates of each pair are driven from the complement output, through
       two stages for the true gate and three matched stages for the other.
   * - In the leaner generator with single-inverter gaps of 0.9u, 1.3u, 1u
       and 0.9u, the bot to mux gap was 280 ps at ss_hot, against 526 ps
       before.
     - Each gap inverter now drives the next logic gate directly, and the
       output of the aux gap stage also feeds the bot gap stage, so the last
       two gaps came out shorter than their lengths suggested.
     - Lengths of 1.2u and 1.5u for the bot and mux gaps.
   * - With a 2u/4u TG predriver, tg_skew_ps fell to 7 ps at tt, but SFDR at
       19.375 MHz fell from 71.75 to 69.10 dB (sfdr80, tt, schematic).
     - The residue of the TG opening depends on the edge shapes, and the
       earlier shapes happen to give less HD3 than better-matched ones.
     - The predriver is back to 3u/6u, which gives 71.70 dB.
   * - With a first gap of 0.9u, SFDR at ss_hot was 58.43 dB against
       58.78 dB with the earlier generator (sfdr80, ss_hot, schematic).
     - The TGs opened 591 ps after cut at ss_hot, against 673 ps before.
     - A first gap of 1.1u (657 ps), which gives 58.53 dB.
   * - Precharging the buffer gates to vss during the break-before-make gap
       removed the carried fraction (-0.0007 at ss_hot, bench mux_gate) but
       SFDR at 19.375 MHz fell from 71.70 to 67.12 dB (sfdr80, tt,
       schematic).
     - Not established. The follower outputs fell by the whole held level
       every period, and at the end of the precharge they still depended on
       the previous sample by 72 to 85 mV (scratch run at 17.5 MHz, tt).
       Holding the follower bias at a fixed voltage did not recover HD3.
     - The precharge was taken out again.
   * - With the corner-worked sampling path (ten input NMOS and six M3 and
       M4 a side, M7 doubled) and the drivers of the earlier loads, SFDR at
       19.375 MHz was 61.6 dB at tt and 56.0 dB at ff_cold (sfdr80,
       extracted core), while the core alone with ideal phases sampled
       cleanly.
     - The drivers were sized for the earlier gate loads. The aux edge took
       388 ps and the bot edge 297 ps at ss_hot, so the charge-steering and
       bottom-plate switches closed while the next step had begun.
     - tg, aux, auxb and bot drivers scaled with their loads, tgb slightly
       less (table of section 3.3). SFDR then read 68.1 dB at tt, 68.1 at
       ss_hot, 70.0 at ss_cold and 69.7 at ff_cold (sfdr80, extracted core).
       With tgb scaled like tg it read 67.8, 66.9, 68.3 and 68.1 dB.
   * - With the kit's mismatch draws, the gain of path A over path B
       differed with a sigma of 0.219 % over 30 seeds (mismatch, tt,
       extracted core), and the 80 MS/s record missed 60 dB on three of
       four seeds.
     - With tg and tgb crossing together, the held gain moved by 0.05 % per
       ps of the interval from tg falling to tgb rising, and the mismatch of
       each path's own chains moved that interval by 3 ps sigma.
     - tgb rises about 125 ps before tg falls, and each stage after tgoff is
       four inverters in parallel (section 1, and the failure note on the
       tg to tgb interval).

7. Open items
=============

- The buffer gates still float between the two mux switches for
  gap_mux_mux_ps (3.1 ns at ss_hot), equalised to each other. With the
  present design the lowest gate level in bench mux_gate is +0.133 V at
  ss_hot and +0.099 V at ff_cold (extracted core, run before the Caux units
  were moved for M5.f). The -0.32 V seen with the sfdr80 tone at ss_hot
  in the first whole-cell run was not measured again with that tone.
- Skew from mismatch is not simulated here, because this bench runs without
  mismatch samples and only shows that the systematic skew is near 0. The
  mismatch bench of the whole cell gives the skew and gain difference
  between the paths over 30 mismatch seeds (datasheet, section 5.5).
- The wire capacitors on the clock generator's outputs are estimates, because only the core is drawn.
- The power at tt is 2.86 mW with the present loads (bench clkgen, section 4.2).
- The gaps are not scaled in the 10 MS/s mode, so the hold phase starts
  about 3.0 ns after the edge at tt in both modes (mux_on_ps).
- The keepers of the latches hold their node for the whole 100 ns period of
  the 10 MS/s mode in bench clkgen at tt only. The other corners were not
  run at 10 MS/s.
