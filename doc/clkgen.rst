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

The clock input is buffered by two inverters. A flip-flop clocked on falling
clk edges, with its input tied high and cleared while rst_n is low, gives
``run``. The release is therefore taken on a clock edge inside the block,
whatever the phase of rst_n. A toggle flip-flop on the same falling edges
gives the path select, and it is held cleared while run is low. Its clear
follows run through two inverters, so it cannot toggle on the edge at which
run rises and path A takes the first sampling edge.

For each path, a NAND of the buffered clock and the path enable steers the
sampling edge, and a second NAND, which ORs in the hold state, feeds the cut
driver chain. Both paths reach cut_a and cut_b through the same gates in the
same order from the same rising clk edge, so the skew between paths comes
from mismatch alone. A latch of two cross-coupled NOR3 gates keeps a path in
hold after its clock pulse ends. holdA is set by tgoffA and cleared by
tgoffB, and holdB the reverse. Both are forced low while run is low. The
force on holdA is lifted at the first sampling edge by a rising-edge
flip-flop (``armed``), and the force on holdB one gap later, once holdA is
high. Both forces come from clk and run only, so they close no loop in the
DC problem.

Each step of the sequence after cut is delayed by a gap cell
(``holdwell_delay``). It contains two long-channel inverters followed by two
short ones, and it also provides the complement. The four gap lengths are
balanced so that the edge-to-edge gaps come out about equal. The true and
complement gates of each transmission gate (tg and tgb, aux and auxb) are
driven from the same node, through two stages for the true gate and three
for the complement. The stages are sized so that both gates cross
mid-supply within a few tens of picoseconds in both directions, because a
TG whose PMOS opens late samples at an instant that depends on the input
level.

The cells below are placed, one subcircuit a file under ``circuits/cells``.

.. list-table:: Cells
   :header-rows: 1
   :widths: 25 75

   * - Cell
     - Use
   * - ``holdwell_inverter``
     - Buffers and driver chains, with widths, lengths and fingers as
       parameters
   * - ``holdwell_nand2``
     - Clock steering, hold OR, bot
   * - ``holdwell_nand3``
     - Mux enable
   * - ``holdwell_nor2``
     - Path enables
   * - ``holdwell_nor3``
     - Hold latch
   * - ``holdwell_dff``
     - Run synchroniser, path select and hold latch release (six-NAND
       edge-triggered flip-flop with clear)
   * - ``holdwell_delay``
     - Non-overlap gap with complement output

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
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V

3. Operation
============

3.1 Sequence
------------

The table below gives the sequence of one path around its own sampling edge.
Each gap is one ``holdwell_delay`` plus the difference of the driver delays.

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

Note that the bot NAND takes auxoff through one more gap, so the bottom
plates close one gap after M7 opens and not with it.

3.2 Timing requirements
-----------------------

The hold latch must take over from the clock pulse before clk falls, and the
returning path's auxoff must fall before clk falls, or its mux would turn on
again. The clk high time must therefore exceed ``high_min_ps`` of section
4.2, which is 3.3 ns at ss_hot. At 80 MHz with a 50 % duty cycle it is
6.25 ns. The select changes on the falling edge, half a period before the
rising edge it steers, and the steering NAND sees the clock fall before the
enable changes because the flip-flops take their clock one inverter after
the steering NANDs.

3.3 Drivers and loads
---------------------

The driver chains are tapered for about 100 ps edges at tt into the switch
gates listed below. Their sizes are ``.param`` lines at the top of the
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
     - NMOS 2 x 48u/0.45u, PMOS 2 x 12u/0.4u
     - 24u / 72u
     - 10 fF
   * - tgb
     - PMOS 2 x 24u/0.4u, NMOS 2 x 24u/0.45u
     - 24u / 44u
     - 10 fF
   * - aux
     - NMOS 4u/0.45u
     - 1u / 2u
     - 3 fF
   * - auxb
     - PMOS 4u/0.4u
     - 1u / 2u
     - 3 fF
   * - bot
     - NMOS 20u/0.45u
     - 4u / 11u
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
   * - edge_cut_ps
     - 10-90 % fall time of cut, the sampling edge
   * - edge_back_ps, edge_tg_ps and so on
     - Slowest 10-90 % edge of cut rising and of each other output
   * - power_mw
     - Mean vdd power over eight whole periods after the third edge

4.2 Results
-----------

The table below gives the main figures at each corner, from bench clkgen on
the schematic netlist, at 80 MS/s and, in the last column, at 10 MS/s
(``--at period=100n``). first_path_a and reset_ok are 1 and glitches is 0 in
every run.

.. list-table:: Main figures, bench clkgen, schematic
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - tt, 10 MS/s
   * - gap_ps
     - 859
     - 1182
     - 909
     - 633
     - 858
   * - nonoverlap_ps
     - 370
     - 526
     - 354
     - 255
     - 369
   * - skew_ps
     - -0.01
     - -0.13
     - -0.01
     - 0.00
     - 0.23
   * - tg_skew_ps
     - 16
     - 25
     - 18
     - 11
     - 16
   * - aux_skew_ps
     - 3
     - 1
     - 1
     - 5
     - 3
   * - edge_cut_ps
     - 54
     - 69
     - 54
     - 44
     - 55
   * - power_mw
     - 1.94
     - 1.49
     - 1.45
     - 2.51
     - 0.243

The sequence and timing figures of the same runs are given below.

.. list-table:: Sequence figures in ps, bench clkgen, schematic
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - tt, 10 MS/s
   * - gap_tg_ps
     - 859
     - 1182
     - 909
     - 633
     - 858
   * - gap_tgb_ps
     - 955
     - 1306
     - 999
     - 704
     - 955
   * - gap_cut_tg_ps
     - 483
     - 673
     - 509
     - 347
     - 483
   * - gap_tg_aux_ps
     - 375
     - 535
     - 354
     - 255
     - 375
   * - gap_aux_bot_ps
     - 437
     - 601
     - 459
     - 314
     - 437
   * - gap_bot_mux_ps
     - 370
     - 526
     - 388
     - 260
     - 369
   * - gap_mux_mux_ps
     - 1912
     - 2662
     - 1976
     - 1372
     - 1912
   * - delay_cut_ps
     - 420
     - 567
     - 453
     - 316
     - 419
   * - high_min_ps
     - 2409
     - 3310
     - 2498
     - 1760
     - 2409
   * - mux_on_ps
     - 2537
     - 3503
     - 2642
     - 1843
     - 2538

The slowest 10-90 % edges at the switch gates in the same runs are given
below.

.. list-table:: Edges in ps, bench clkgen, schematic
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - tt, 10 MS/s
   * - edge_back_ps
     - 112
     - 151
     - 119
     - 83
     - 112
   * - edge_tg_ps
     - 114
     - 148
     - 116
     - 88
     - 114
   * - edge_tgb_ps
     - 95
     - 127
     - 100
     - 72
     - 95
   * - edge_aux_ps
     - 111
     - 155
     - 123
     - 80
     - 112
   * - edge_auxb_ps
     - 67
     - 99
     - 79
     - 46
     - 67
   * - edge_bot_ps
     - 110
     - 145
     - 114
     - 83
     - 110
   * - edge_mux_ps
     - 108
     - 145
     - 115
     - 81
     - 109

4.3 Run time
------------

Each run uses one ngspice thread. The wall times of the runs above are
listed below.

.. list-table:: Run time of bench clkgen
   :header-rows: 1
   :widths: 40 30

   * - Run
     - Time
   * - tt at 80 MS/s
     - 70 s
   * - ss_hot at 80 MS/s
     - 62 s
   * - ss_cold at 80 MS/s
     - 101 s
   * - ff_cold at 80 MS/s
     - 84 s
   * - tt at 10 MS/s
     - 267 s

At tt and ss_hot the operating point is found by source stepping, after
gmin stepping fails. At ss_cold and ff_cold gmin stepping succeeds.

5. Design failures met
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
       first sampling edge by the ``armed`` flip-flop, and holdB one gap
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

6. Open items
=============

- Skew from mismatch is not simulated here, because this bench runs without
  mismatch samples and only shows that the systematic skew is near 0.
- The wire capacitors are estimates until the layout exists.
- The power at tt is 1.94 mW, near the top of the 1.5 to 2 mW share.
- The gaps are not scaled in the 10 MS/s mode, so the hold phase starts
  about 2.5 ns after the edge at tt in both modes.
