=====================================
holdwell-pair simulation CPU budget
=====================================

1. Budget
=========

One whole CI run must stay within 220 CPU-minutes (user plus system time of
``.ci/run``), because CI allows 120 minutes and may run on a machine with only
two cores. A whole-cell transient is dominated by the PSP device evaluations at
the clock edges, so its cost follows the number of MOS devices and the number
of time points. At 80 MS/s the edges set the time points; at 10 MS/s the step
cap that ngspice takes from ``tstep`` set most of them (section 5). The levers below were each tried on the benches
they touch and kept only where the A/B run moved no row's figure by more than
a tenth of that row's margin (0.3 dB of SFDR, 0.09 mV of offset, and for the
function row a tenth of its margin at the corner compared).

2. Integration method and matrix solver
=======================================

Every transient deck takes its options from the bench fixture. KLU is set
there and never in the ``[spice]`` options of a configuration, because KLU
breaks ``.noise``, and the noise deck does not include the fixture. Trap
integration replaced gear where it ran clean at all four corners and moved
no figure by more than allowed.

The table below compares the three settings on the same netlist (the schematic
core without wire loads, lean clock generator not yet in), each run alone with
``signoff sim`` on a machine shared with about seven other simulations.

.. list-table:: Integration A/B, schematic netlist
   :header-rows: 1
   :widths: 26 10 20 22 22

   * - Bench, corner
     - Figure
     - gear, Sparse
     - gear, KLU
     - trap, KLU
   * - function (64 samples), tt
     - held_error_mv
     - 0.342 (437 s)
     - 0.346 (384 s)
     - 0.329 (285 s)
   * - sfdr80, tt
     - sfdr_db
     -
     - 70.94 (740 s)
     - 70.82 (552 s)
   * - sfdr80, ss_hot
     - sfdr_db
     -
     - 58.93 (707 s)
     - 58.94 (523 s)
   * - sfdr10, tt
     - sfdr_db
     -
     - 79.39 (814 s)
     - 79.76 (720 s)
   * - sfdr10, ss_hot
     - sfdr_db
     -
     - 71.58 (786 s)
     - 72.14 (702 s)

Trap moved the sfdr80 figure by at most 0.12 dB, against 0.3 dB allowed, and
is kept for every deck that includes the fixture. It moved the sfdr10 figure
by 0.37 dB at tt and 0.56 dB at ss_hot for a saving of only 11 %, so the
sfdr10 deck sets gear after the fixture and keeps KLU.

3. Shorter benches
==================

The offset bench now releases reset at 30 ns, just after the bias start-up
current ends, and keeps two held samples of each path after the two dropped
ones (116 ns in place of 332 ns). The A/B used three fixed mismatch seeds of
the offset deck on the extracted core, run by hand from the deck that
``signoff sim`` wrote, with the kit's mismatch model sections and the seed
changed.

.. list-table:: Offset A/B, path_offset_mv, extracted core, tt
   :header-rows: 1
   :widths: 16 28 28 28

   * - Seed
     - 332 ns, 16 samples, gear
     - 116 ns, 4 samples, gear
     - 116 ns, 4 samples, trap and KLU
   * - 1
     - 0.3417
     - 0.3391
     - 0.3345
   * - 2
     - -0.6477
     - -0.6592
     - -0.6515
   * - 3
     - 0.4570
     - 0.4363
     - 0.4352
   * - CPU time a seed
     - 137 s
     - 55 s
     - 39 s

The largest move is 0.022 mV against 0.09 mV allowed.

A function bench of 32 samples of a 7.5 MHz tone (3 cycles, 528 ns in place
of 932 ns) was tried and is not kept. The faster tone doubles the tracking
error and the step between samples, and at ss_cold the figure moved by more
than a tenth of the margin, so the bench keeps 64 samples at 3.75 MHz.

.. list-table:: Function A/B, held_error_mv, schematic netlist
   :header-rows: 1
   :widths: 16 30 30 24

   * - Corner
     - 64 samples at 3.75 MHz, gear, Sparse
     - 32 samples at 7.5 MHz, trap, KLU
     - Move allowed
   * - tt
     - 0.342 (437 s)
     - 0.370 (165 s)
     - 0.166
   * - ss_hot
     - 0.532 (399 s)
     - 0.660 (142 s)
     - 0.147
   * - ss_cold
     - 0.445 (414 s)
     - 0.604 (146 s)
     - 0.155
   * - ff_cold
     - 0.691 (428 s)
     - 0.658 (160 s)
     - 0.131

The trap and KLU runs above ran clean at all four corners, which is the
condition for keeping trap.

4. Leaner clock generator
=========================

The clock generator was cut from 320 to 200 MOS (the whole cell from 446 to
326 with the path before its corner work, and 393 with the present path),
with eight-device latches and single-inverter gaps. Its A/B on the
whole cell is in the clock generator's document. sfdr80 moved by +0.23 dB
at tt and -0.25 dB at ss_hot, and each whole-cell run took about a third
less CPU time.

5. Step cap of the 10 MS/s record
=================================

When ``tran`` is given no ``tmax``, ngspice caps every step at ``tstep``
(50 ps in every deck). At 80 MS/s the edges need shorter steps than that
anyway, but the 100 ns period of the sfdr10 record is mostly flat, and its
6910 ns ran mostly at the cap: 164,942 time points at tt, of which the cap
alone forces 138,200. With a cap of 500 ps the same run took 46,941 points,
and with one of 25 ps, 297,364. The sfdr10 deck now sets
``tmax`` to 500 ps and keeps ``tstep`` at 50 ps, so the saved record keeps its
grid. The edges still get their short steps from the truncation error and
from the clock source's breakpoints.

The table gives ``sfdr_db`` of the sfdr10 bench on the extracted core, with
the CPU time of each run, which is only roughly comparable between runs. The
four tt runs of 50 ps to 1 ns ran four at a time on the 8 cores; the others ran
beside up to seven other simulations, which on this machine raises the CPU
time of one simulation by about 40 % (the sfdr10 run of 1 ns at tt took 325 s
beside three others and 457 s beside six). The 50 ps
figures at ss_cold and ff_cold are those of the last CI run of the same
netlist; the 50 ps figures at tt and ss_hot were run again and matched it to
the last digit printed. The finer runs cap the step at 25 ps and serve as the
reference. Every run other than the 50 ps ones was run by hand from the deck
that ``signoff sim`` wrote, with only the ``tran`` line changed.

.. list-table:: Step cap A/B, sfdr10, sfdr_db, extracted core
   :header-rows: 1
   :widths: 12 16 16 14 14 14 14

   * - Corner
     - 50 ps (before)
     - 25 ps, reference
     - 200 ps
     - 500 ps (kept)
     - 1 ns
     - Move allowed
   * - tt
     - 64.52 (741 s)
     - 64.72 (1502 s)
     - 64.83 (406 s)
     - 64.85 (337 s)
     - 64.74 (325 s)
     - 0.25
   * - ss_hot
     - 70.59 (774 s)
     - 70.66 (1559 s)
     -
     - 70.79 (354 s)
     - 70.82 (345 s)
     - 0.86
   * - ss_cold
     - 74.94
     -
     - 75.00 (552 s)
     - 75.13 (475 s)
     - timestep too small at 502 ns
     - 1.29
   * - ff_cold
     - 68.06
     -
     - 68.17 (578 s)
     - 68.04 (503 s)
     - timestep too small at 2302 ns
     - 0.61

A cap of 1 ns stops on "timestep too small" at a clock edge at ss_cold and
ff_cold, so it is not used. A cap of 500 ps runs clean at all four corners
and takes less than half the CPU time of the 50 ps cap. Against the 50 ps
figure it moves sfdr_db by 0.33 dB at tt, more than the 0.25 dB that a tenth
of the tt margin allows, and by at most 0.20 dB at the other corners, within
theirs. The 25 ps reference shows that the 50 ps figure was itself 0.19 dB
below the finer run at tt and 0.07 dB at ss_hot, and that the 500 ps
figure lies 0.13 dB from it at both corners. The move against the finer
reference is within a tenth of the margin at both corners, and the lever is
kept on that ground. power_10 moved from
0.86931 to 0.86930 mW at tt. The skew between the paths, which no row
limits, moved from 0.62 to 1.24 ps at tt (0.69 ps in the 25 ps reference)
and from 0.93 to 0.81 ps at ss_hot (0.92 ps); at 3.9 MHz these give an
image of 20 log10(pi fin dt), -96.3 to -102.3 dBc. The speed fault of the fault document is still caught at
500 ps: power_10 read 4.27 mW in the patched copy at tt.

The same cap was tried on the 80 MS/s record and the function bench at tt,
and neither is kept. The sfdr80 record took 529 s at 50 ps, 567 s at 200 ps
and 539 s at 500 ps (sfdr_db 68.05, 67.96 and 67.98, each run beside
other simulations), because its edges already set its steps. The function
bench took 269 s at 50 ps and 246 s at 500 ps (held_error_mv 0.639 and
0.686), a saving of 9 %.

6. Whole run
============

The clean-clone ``.ci/run`` of the present design, alone on an 8-core
machine, used the CPU time below. Each bench's CPU time a run is given in
the README.

.. list-table:: CPU time of one CI run
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Runs
     - CPU-minutes
   * - sfdr80
     - 4 corners
     - about 34
   * - sfdr10
     - 4 corners
     - about 51
   * - function
     - 4 corners
     - about 17
   * - offset, DRC, LVS, extraction and the layout fault
     - 30 seeds at tt
     - about 15
   * - noise, layout build, tests
     - once
     - about 1
   * - Whole run, user plus system
     -
     - 107 to 119

That run used 107 CPU-minutes, and two earlier runs of the same
circuits and benches used 110 and 119, without the model and the two
circuit faults.

The clean-clone ``.ci/run`` with the model inside sfdr80 and both circuit
faults ran on a slower machine, alone on 8 cores. It used 357.5
CPU-minutes (21,392 s user and 60 s system for ``make check``) and took 88
minutes. Its parts are given below. The sfdr80 figures are the command's
own printout, and the remaining parts are the earlier run's figures scaled
by the machine's factor of 2.6 (below), so they are estimates.

.. list-table:: CPU time of the CI run with the model and faults
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Runs
     - CPU-minutes
   * - sfdr80 with the model
     - 4 corners
     - 102.3
   * - sfdr10, function, offset, layout checks, noise, tests
     - as above
     - about 210, estimate
   * - faults check: function_tt and sfdr10 at tt in patched copies
     - 2
     - about 45, estimate
   * - Whole run, user plus system
     -
     - 357.5

The same sfdr80 record took 7.4 CPU-minutes on the earlier machine and
19.1 on this one, so the machine accounts for a factor of about 2.6. At
this speed the run misses the budget of 220 CPU-minutes, and on two cores
it would take about 180 minutes against CI's 120. The figure stood in the
pending list until the run below. The function bench of 32 samples, the one lever of the plan
left, was tried and not kept (section 3).

The clean-clone ``.ci/run`` with the step cap of section 5 ran on a faster
machine, alone on 8 cores. It used 126.7 CPU-minutes (7,580 s user and 24 s
system for ``make check``) and took 22 minutes, within the budget of 220
CPU-minutes; on two cores it would take about 63 minutes plus the waits on
the longest simulations. Its sfdr80 figures below are the command's own
printout, and the rest is the difference from the whole.

.. list-table:: CPU time of the CI run with the step cap
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Runs
     - CPU-minutes
   * - sfdr80 record
     - 4 corners
     - 39.7
   * - sfdr80 block benches and model
     - 4 corners
     - 11.1
   * - sfdr10, function, offset, layout checks, noise, tests and both
       fault reruns
     - as above
     - 75.9
   * - Whole run, user plus system
     -
     - 126.7

The sfdr80 record took 9.3 to 10.4 CPU-minutes a corner in that run, against
19.1 in the run before it and 7.4 on the machine of the earliest runs, so
the machines differ by up to 2.6 times and the budget holds on the faster
ones. Beside six other simulations, one simulation on this machine took
about 40 % more CPU time than beside three (section 5), so the 8-core run
counts more CPU time than a 2-core run of the same work would.

The next clean-clone ``.ci/run``, on the same machine with the spread bench
of the model cut from ten slots to seven (model document, section 4), used
144.5 CPU-minutes (8,643 s user and 29 s system for ``make check``) and took
27 minutes, also within the budget. Its sfdr80 record, whose deck did not
change, took 10.1 to 12.1 CPU-minutes a corner against 9.3 to 10.4 in the
run above, so the machine was 10 to 20 % slower during it; the spread bench
itself fell from 2.06 to 1.35 CPU-minutes.

.. list-table:: CPU time of the CI run with the spread bench of seven slots
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Runs
     - CPU-minutes
   * - sfdr80 record
     - 4 corners
     - 45.2
   * - sfdr80 block benches and model
     - 4 corners
     - 12.1
   * - sfdr10, function, offset, layout checks, noise, tests and both
       fault reruns
     - as above
     - 87.3
   * - Whole run, user plus system
     -
     - 144.5

The clean-clone ``.ci/run`` after it, of the same benches with only comments,
documents and a reader refactored without change of figure, used 196.8
CPU-minutes (11,764 s user and 44 s system for ``make check``) and took 37
minutes, within the budget, with every figure equal to the run above. Its
sfdr80 record took 13.7 to 16.2 CPU-minutes a corner and its block benches
and model 6.00 at tt and 3.35 to 3.93 elsewhere, so the machine was about
half again slower than in the run above. At that speed two cores would need
about 98 minutes plus the waits on the longest simulations, close to CI's
120.

7. Channel-change work
======================

The work on channel changes (the document on channel changes) added two
testbenches and 49 MOS to the whole cell, which now has 442. Before it
landed it was counted as the plan's section on channel changes does: about
12.5 % more on every whole-cell run for the devices (18 % for each 70), the
step testbench at four corners, 528 ns each, and the step10 testbench at tt
and ss_hot, 4003 ns each with the 500 ps step cap of section 5. On the
144.5-minute run of section 6 that gives about 163 for the old benches,
about 11 for step and about 8 for step10, some 182 CPU-minutes.

The clean-clone ``.ci/run`` of the present design used 323.0 CPU-minutes
(19,329 s user and 49 s system) and took 85 minutes, at four sign-off
simulations at a time on 8 cores (the Makefile runs signoff on half the
cores, two at least). The parts below were sampled from the CPU time of
each simulation's process; the offset figure is 30 times the mean of the
six seeds that were sampled.

.. list-table:: CPU time of the CI run of the present design
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Runs
     - CPU-minutes
   * - sfdr80 record
     - 4 corners
     - 83.6
   * - sfdr80 block benches and model
     - 4 corners
     - 27.4
   * - sfdr10
     - 4 corners
     - 52.8
   * - function
     - 4 corners
     - 54.0
   * - offset
     - 30 seeds at tt
     - about 41.7
   * - step
     - 4 corners
     - 22.6
   * - step10
     - tt and ss_hot
     - 14.5
   * - faults check: function and sfdr10 at tt in patched copies
     - 2
     - 20.1
   * - noise, tests, layout, DRC, LVS, extraction, matching, installs
     - once
     - about 6.7
   * - Whole run, user plus system
     -
     - 323.0

Two causes besides the new work raised the figure. The machine was slower
again: the sfdr80 record, whose deck did not change, took 19.8 to 21.9
CPU-minutes a corner, against 13.7 to 16.2 in the 196.8-minute run of
section 6 and 9.3 to 10.4 in the 126.7-minute run; the added devices
account for 12.5 % of that. And during the first hour of the run, while the
function, sfdr80 and sfdr10 benches ran, one or two simulations of other
work shared the machine. The function bench at tt took 13.8 CPU-minutes in
the spec check beside five or six other simulations and 8.6 in the faults
check beside one, the sfdr10 bench at tt 13.1 and 11.5.

The step testbenches took 37.1 of the 323.0 CPU-minutes, 11.5 %, against
the 19 of the count above; scaled by the record's CPU time, 83.6 here
against 45.2 in the 144.5-minute run, the count would have been about 35. The run misses the plan's 220 CPU-minutes on
this machine, so the figure stands in the pending list (cpu-budget). On two
cores, with no more than two simulations at a time, the same work would
take about 100 minutes if each simulation cost what it cost beside one other
here (the function figure of the faults check, 0.62 of the spec check's),
and about 160 minutes if it cost what the spec check measured, against
CI's 120.

No new lever was found for this work. Each of the remaining ones needs an
A/B at every corner of every row it touches: the function bench's reset
release at 30 ns in place of 90 ns (6 % of its 932 ns, on five runs), and a
staircase of the model nearer to the record in cost per nanosecond (the
staircase took 0.27 of the record's CPU time, model document, section 7).
The function bench of 32 samples was tried before and is not kept
(section 3).

The clean-clone ``.ci/run`` after it, of the same circuits and benches with
only documents and a reader refactored, ran alone on the machine and gave
every figure of the run above to the last digit printed. It used 310.2
CPU-minutes (18,568 s user and 47 s system) and took 83 minutes. Its parts,
sampled in the same way, are given below.

.. list-table:: CPU time of the CI run of the present design, run alone
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Runs
     - CPU-minutes
   * - sfdr80 record
     - 4 corners
     - 83.4
   * - sfdr80 block benches and model
     - 4 corners
     - 26.1
   * - sfdr10
     - 4 corners
     - 54.9
   * - function
     - 4 corners
     - 38.9
   * - offset
     - 30 seeds at tt
     - 36.9
   * - step
     - 4 corners
     - 26.3
   * - step10
     - tt and ss_hot
     - 17.3
   * - faults check: function and sfdr10 at tt in patched copies
     - 2
     - 23.5
   * - noise, tests, layout, DRC, LVS, extraction, matching, installs
     - once
     - about 3
   * - Whole run, user plus system
     -
     - 310.2

Alone, the function bench cost 9.0 to 10.7 CPU-minutes against 12.3 to 14.3
beside the other work, while the sfdr10 and step benches cost more than in
the shared run (12.5 to 14.5 against 12.7 to 13.9, and 6.2 to 6.9 against
5.3 to 5.9), so the machine's speed also drifted between the two runs. The
step testbenches took 43.6 of the 310.2 CPU-minutes, 14 %. The run misses
the plan's 220 CPU-minutes on this machine, and the figure stays in the
pending list (cpu-budget). On two cores at the speed of this run the same
work would take about 155 minutes, against CI's 120; at the speed of the
126.7-minute run of section 6, where the record took 9.3 to 10.4
CPU-minutes a corner, about 75.


8. Model and datasheet work
===========================

The model work added pytest cases (308 in all, about 16 s), the
leave-one-out refits of the sfdr80 command (2 to 3 CPU-seconds a corner)
and a Python set-up step, and no simulation to CI. The whole-cell reset
bench is a review bench, run once outside CI.

The clean-clone ``.ci/run`` of this work used 369.3 CPU-minutes (22,096 s
user and 64 s system) and took 101 minutes. For its first 40 minutes four
runs of the reset bench, one ``make sfdr80`` in another clone and pytest
runs of the planted bugs shared the 8 cores with its four sign-off
simulations, up to ten processes at once. The table below gives the parts
sampled from each simulation's process, beside those of the run alone on
the machine of section 7.

.. list-table:: CPU time of the last CI run against the run alone (CPU-minutes)
   :header-rows: 1
   :widths: 44 28 28

   * - Part
     - Last run, shared
     - Run alone
   * - sfdr80 record, 4 corners
     - 96.9 (22.9 to 26.3)
     - 83.4 (20.1 to 21.8)
   * - sfdr80 block benches and model, 4 corners
     - 28.2
     - 26.1
   * - sfdr10, 4 corners
     - 72.9 (17.6 to 18.7)
     - 54.9 (12.5 to 14.5)
   * - function, 4 corners
     - 53.9 (12.4 to 14.2)
     - 38.9 (9.0 to 10.7)
   * - offset, 30 seeds
     - 44.4
     - 36.9
   * - step, 4 corners
     - 28.4 (6.8 to 7.6)
     - 26.3 (6.2 to 6.9)
   * - step10, tt and ss_hot
     - 15.8
     - 17.3
   * - faults check
     - 23.9
     - 23.5
   * - noise, tests, layout, DRC, LVS, extraction, matching, set-up
     - about 3
     - about 3
   * - Whole run, user plus system
     - 369.3
     - 310.2

The benches that ran after the other work had ended (step, step10 and the
faults check) cost what they cost alone, so the difference is the sharing,
not the new work. The run misses the plan's 220 CPU-minutes, and the item
stays in the pending list (cpu-budget).

9. Matching work
================

The matching work added the mismatch bench (30 seeds at tt, reltol 1e-5),
the 80 MS/s record on four mismatch seeds, and two level runs of the
model's spread bench at tt (402 ns each, reltol 1e-5), and the clock
generator grew from 216 to 272 MOS, so the whole cell has 498. Makefile
now runs as many sign-off simulations at a time as there are cores, eight
here.

The clean-clone ``.ci/run`` of this work used 327.1 CPU-minutes (19,572 s
user and 52 s system) and took 58 minutes. One review simulation of the
clock generator ran beside it for its first minutes. The machine was faster
than in the runs of section 8: the sfdr80 record, whose deck did not
change, took 11.8 to 13.4 CPU-minutes a corner against 20.1 to 21.8 in the
run alone of section 7. The parts below were read every 3 s from each
simulation's process; the offset seeds were read for 14 of the 30.

.. list-table:: CPU time of the CI run of the matching work (CPU-minutes)
   :header-rows: 1
   :widths: 60 40

   * - Part
     - CPU-minutes
   * - sfdr80 record, 4 corners
     - 50.0 (11.8 to 13.4)
   * - sfdr80 block benches and model, 4 corners
     - 27.1 (18.1 at tt, of it 13.0 the level runs)
   * - sfdr10, 4 corners
     - 36.4 (8.8 to 9.4)
   * - function, 4 corners
     - 25.9 (6.1 to 6.9)
   * - mismatch, 30 seeds
     - 62.6 (1.9 to 2.3)
   * - sfdr80_mismatch, 4 seeds
     - 49.7 (12.2 to 12.9)
   * - offset, 30 seeds
     - about 23 (0.7 to 0.9 for the 14 read)
   * - step, 4 corners
     - 16.2 (3.6 to 4.8)
   * - step10, tt and ss_hot
     - 11.1
   * - faults check
     - 20.1
   * - noise, tests, layout, DRC, LVS, extraction, matching, set-up
     - about 3
   * - Whole run, user plus system
     - 327.1

Without the new benches the run would have taken about 202 CPU-minutes on
this machine, under the plan's 220, and with them it is above it, so the
item stays in the pending list (cpu-budget). A second clean-clone run of
the same circuits and benches, with the documents of this work, alone on
the machine, used 405.9 CPU-minutes (24,283 s user and 71 s system) and
took 69 minutes, with every figure the same; the record took 15.8 to 17.3
CPU-minutes a corner there, so the machine was about 1.3 times slower. The mismatch bench takes
reltol 1e-5 because the paths' gains differ by a few hundredths of a
percent, about as much as the held values move between 1e-4 and 1e-5; the
record with mismatch takes as long as the record without it.

10. Step caps of the 80 MS/s record and the model's benches
============================================================

The sfdr80 record ran with ``tran 50p 1732n uic`` and no ``tmax``, so every
step was capped at 50 ps. Its held samples take in the input for a few
hundred picoseconds after the cut, while the TGs close, and those edges
need finer steps than the truncation error asked for. A cap is kept only
where halving it moves the figure by less than a tenth of the row's
margin at the corner; for the model's benches the figure is the model's
SFDR, and the margin the same one of ``sfdr_80``. Every run below was made
with ``signoff sim`` outside CI on the extracted core, with the Caux units
2.5 um from their sites (section 11), or by hand from the deck that
``signoff sim`` wrote with only the ``tran`` line changed. The record at
5 ps ran as the record deck alone (``sfdr80_mismatch`` with
``--samples 0``), which is the same deck.

.. list-table:: Step cap of the record, sfdr80, sfdr_db
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Corner
     - 50 ps (before)
     - 10 ps (kept)
     - 5 ps
     - Halving 10 ps moves
     - Move allowed
   * - tt
     - 70.53
     - 72.78
     - 73.10
     - 0.32
     - 1.28
   * - ss_hot
     - 65.10
     - 64.36
     - 64.38
     - 0.02
     - 0.44
   * - ss_cold
     - 67.33
     - 67.92
     -
     -
     - 0.79
   * - ff_cold
     - 67.42
     - 69.25
     -
     -
     - 0.93

The 50 ps figures are those of the last CI run before this work. HD3 sets
every figure. The 10 ps record took 22.5 to 23.3 CPU-minutes a corner beside
about twelve other simulations, against 14.1 for the 50 ps record at
ss_hot beside the same load; the 5 ps record took more than 35.

The model's figure depends on its staircase bench (``model_static``) and on
the triangle bench (``model_ramp``) that now gives the paths' sampling
instant against level (model document, section 2). The table gives the
model's SFDR of fits of the same block benches with only the cap of one of
them changed, with the triangle at 10 ps.

.. list-table:: Step cap of the staircase, model_sfdr_db
   :header-rows: 1
   :widths: 14 14 14 14 14 15 15

   * - Corner
     - 50 ps
     - 10 ps
     - 5 ps (kept)
     - 2.5 ps
     - Halving 5 ps moves
     - Move allowed
   * - tt
     - 71.39
     - 73.50
     - 74.51
     - 74.60
     - 0.09
     - 1.28
   * - ss_hot
     - 67.02
     - 66.62
     - 66.98
     - 66.98
     - 0.00
     - 0.44
   * - ss_cold
     - 68.27
     - 69.12
     - 69.19
     -
     -
     - 0.79
   * - ff_cold
     - 67.16
     - 67.81
     - 70.06
     - 69.47
     - 0.59
     - 0.93

The 50 ps column fits the staircase of the sfdr80 runs of the step study,
which kept the 50 ps cap. Halving 10 ps moved the model by 1.01 dB at tt and
2.25 dB at ff_cold, more than a tenth of the margin, so the staircase runs
at 5 ps, where halving moved it by less than a tenth at the three corners
tried. At 2.5 ps with the deck's ``tstep`` of 50 ps, ngspice stops on
"timestep too small" at 31 fs at tt and ff_cold, in the first steps from
power-up; the 2.5 ps runs at those corners therefore take a ``tstep`` of
10 ps, which sets only the first step and the output grid. The staircase
took 4.8 to 5.0 CPU-minutes a corner at 10 ps, 9.2 to 9.5 at 5 ps and 17.6
to 19.7 at 2.5 ps, against 3.5 to 3.9 at 50 ps.

With the staircase at 5 ps, halving the triangle's 10 ps cap moved the
model by 0.28 dB at tt (74.51 to 74.23 dB) and 0.14 dB at ss_hot (66.98 to
66.84 dB), so the triangle keeps 10 ps.

The rule takes the same allowance for the model's SFDR as for the
record's, a tenth of the ``sfdr_80`` margin. The model's own row,
``model_sfdr``, has a smaller margin, 3 dB less ``model_error_db``: 1.27 dB
at tt, 0.38 dB at ss_hot and 2.19 dB at ff_cold in the CI run. Against a
tenth of that, the moves of halving the triangle's cap at tt and ss_hot and
the staircase's at ff_cold are too large, and the item stands in the
pending list (model-step). The triangle's fit leaves a residual of 0.1 to
0.2 mV (``model_ramp_residual_mv``), which bounds how closely it pins the
sampling instant, whatever the step.

The spread benches run at tt only, and feed ``model_sndr`` and
``model_image``. Their figures below come from the same nominal fit, with
only the spread benches' cap changed.

.. list-table:: Step cap of the spread benches, tt
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - 50 ps
     - 25 ps
     - 12.5 ps (kept)
     - 6.25 ps
     - Move allowed
   * - model_image_3sigma_dbc
     - -70.92
     - -71.62
     - -70.93
     - -70.77
     - 0.49
   * - model_sndr_worst_db
     - 62.50
     - 62.53
     - 62.48
     - 62.46
     - 0.45
   * - model_gain_difference_sigma_pct
     - 0.0197
     - 0.0172
     - 0.0196
     - 0.0202
     -

The nominal fit of this table is that of the staircase at 10 ps, so its
``model_image`` is not the CI run's. The 25 ps run moved ``model_image`` by
0.70 dB from both its neighbours, while 50 and 12.5 ps agree within
0.02 dB; the level runs resolve a few parts per million of gain, and that
is what moves, not a trend with the step. Halving 12.5 ps moved
``model_image`` by 0.17 dB and ``model_sndr`` by 0.02 dB, so the spread
benches keep 12.5 ps. They cost about the same at every cap, because their
edges set the steps: the offset bench and the two level runs took 2.4, 7.1
and 5.8 CPU-minutes at 50 ps, 2.6, 7.8 and 7.7 at 12.5 ps and 4.7, 9.7 and
9.3 at 6.25 ps, each beside other simulations.

The clean-clone ``.ci/run`` of this work used 541.5 CPU-minutes (32,399 s
user and 93 s system) and took 96 minutes, with one sfdr80 run of the
mux fault at tt beside it for its first 50 minutes. The parts below were
read every 3 s from each simulation's process. In a first clean-clone run
of the same benches, with the model's sampling instant fitted a path at a
time and stopped after its sfdr80 runs, the record took 22.0 to 22.6
CPU-minutes a corner against 28.3 to 29.3 here, so the machine was about
1.3 times slower in this run.

.. list-table:: CPU time of the CI run with converged steps (CPU-minutes)
   :header-rows: 1
   :widths: 60 40

   * - Part
     - CPU-minutes
   * - sfdr80 record, 4 corners
     - 115.0 (28.2 to 29.3)
   * - sfdr80 block benches, 4 corners
     - 104.0 (staircase 48.1, triangle 33.0, spread benches at tt 22.3,
       tracking and noise 0.6)
   * - sfdr10, 4 corners
     - 51.0 (12.6 to 13.1)
   * - function, 4 corners
     - 35.7 (8.4 to 9.5)
   * - mismatch, 30 seeds
     - 66.6 (2.1 to 2.4)
   * - sfdr80_mismatch, 4 seeds
     - 93.3 (23.0 to 23.7)
   * - offset, 30 seeds
     - 23.2 (0.7 to 0.9)
   * - step, 4 corners
     - 19.4 (4.7 to 5.1)
   * - step10, tt and ss_hot
     - 11.0
   * - faults check
     - 16.1 (6.8 the mux fault's function run, 9.3 the speed fault's
       sfdr10 run)
   * - noise, tests, layout, DRC, LVS, extraction, matching, set-up and
       the sfdr80 command's Python
     - about 6
   * - Whole run, user plus system
     - 541.5

The eight records took 208.3 CPU-minutes of the run and the model's block
benches 104.0, against 99.7 and 27.1 in the first run of section 9, on a
faster machine; the rest of the run took 229.2 against 200.3. The item
stays in the pending list (cpu-budget).

11. Caux move for M5.f
======================

The Caux units were moved 2.2 um in place of 2.5 um from their sites, which
changed no bench. The clean-clone ``.ci/run`` after the move used 661.7
CPU-minutes (39,585 s user and 118 s system) and took 113.5 minutes. In its
last 15 minutes, when only the two fault runs were left, six simulations of
another mismatch run shared the machine. The parts below were read every
3 s from each simulation's process.

.. list-table:: CPU time of the CI run after the Caux move (CPU-minutes)
   :header-rows: 1
   :widths: 60 40

   * - Part
     - CPU-minutes
   * - sfdr80 record, 4 corners
     - 124.1 (30.5 to 31.6)
   * - sfdr80 block benches, 4 corners
     - 114.7 (staircase 51.5, triangle 35.9, spread benches at tt 25.9,
       tracking and noise 1.0)
   * - sfdr10, 4 corners
     - 52.6 (12.4 to 13.6)
   * - function, 4 corners
     - 37.0 (8.5 to 10.0)
   * - mismatch, 30 seeds
     - 92.5 (2.8 to 3.4)
   * - sfdr80_mismatch, 4 seeds
     - 138.6 (33.3 to 36.0)
   * - offset, 30 seeds
     - 30.8 (0.9 to 1.3)
   * - step, 4 corners
     - 23.3 (5.3 to 6.4)
   * - step10, tt and ss_hot
     - 15.4
   * - faults check
     - 26.2 (10.8 the mux fault's function run, 15.4 the speed fault's
       sfdr10 run)
   * - noise, tests, layout, DRC, LVS, extraction, matching, set-up and
       the sfdr80 command's Python
     - about 7
   * - Whole run, user plus system
     - 661.7

The record took 1.08 times its CPU time of section 10 and the block
benches 1.10 times, but the mismatch seeds 1.4 and the sfdr80_mismatch
seeds 1.5 times; the cause of the larger factors was not traced. The eight
records took 262.7 CPU-minutes and the model's block benches 114.7; the
rest of the run took 284.3 against 229.2. The spec phase of signoff took
92 minutes of the wall time and the faults check 15.5 more, in which two
simulations ran on the 8 cores. The item stays in the pending list
(cpu-budget).
