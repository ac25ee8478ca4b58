===============================
holdwell-pair behavioural model
===============================

1. Design
=========

The model in ``holdwell/model.py`` turns an input tone into the held output
samples of the two paths, applying the effects in the order the circuit
does. It runs inside the ``sfdr80`` command bench, which fits its parameters
from block benches of the same corner in the same run and compares it with
the 128-sample whole-cell record on the same stimulus. Paths A and B take the
clock edges in turn, path A first.

The effects are applied as follows, for sample n taken by path p.

.. list-table:: Effects of the model, in circuit order
   :header-rows: 1
   :widths: 18 47 35

   * - Effect
     - Equation
     - Parameters
   * - Sampling instant
     - t[n] = n / fs + delay_p
     - delay of each path, from the clock edge to the cut gate crossing 0.7 V
   * - Tracking
     - dv/dt = (vin - v) / tau(v) on each side, tau(v) = (Rsource + Ron(v)) Cload(v),
       the held value x[n] is the difference of the sides at t[n]
     - Ron and Cload at five levels, joined by a monotone cubic
   * - Hold
     - h[n] = offset_p + gain_p x + second_p x^2 + third_p x^3
     - per path, the pedestal against level included
   * - Mux sharing
     - g[n] = (1 - k_p) h[n] + k_p f[n], f[n] = g[n-1] + kick_p + kick_gain_p g[n-1]
     - k of each path, and the drift of the floating buffer gates between holds
   * - Buffer
     - y[n] = offset + gain g + second g^2 + third g^3
     - one follower pair for both paths
   * - Noise
     - y[n] + noise_rms N(0, 1), from a seeded generator
     - held noise of the noise bench, speed high

The record samples the output at the end of each hold, so a term that
settles within the hold (the mux turn-on charge, the follower slewing) is
folded into the hold and buffer fits, which read the same instant.

2. Parameters
=============

Every parameter comes from a block bench that the command runs at the same
corner through signoff's header and cell netlist, the extracted core among
them. The parameter file ``model_parameters.json`` of each run names its
generator on its first line.

.. list-table:: Block benches of the model
   :header-rows: 1
   :widths: 20 45 35

   * - Bench
     - Stimulus and reading
     - Parameters
   * - model_static
     - Whole cell at 80 MS/s on a staircase of nine DC levels from -1 to 1 V
       differential, three periods a level, in an order that gives each path
       steps of both signs. The top plates, buffer gates and outputs are read
       at the end of each hold and just before each mux closing.
     - Hold polynomial, k, gate drift and delay of each path, from the
       samples whose input was steady for 6 ns before the edge, and the
       buffer polynomial
   * - model_track
     - Path A in track, 10 mV forced across the positive TG at five levels
       from 0.3 to 1.3 V, and an antiphase AC drive of the top plates with
       the TGs open, so that Caux counts twice as it does for a differential
       signal
     - Ron(v) and Cload(v)
   * - noise
     - The noise bench of the noise row
     - noise_rms, speed high
   * - model_spread (tt only)
     - Whole cell at zero input, with each kind of matched device of one
       path's positive side shifted by its kit sigma, one kind of each path
       in a slot
     - Mismatch spreads (section 4)

The hold and sharing terms are fitted together, as the regression
gate_end = a0 + a1 x + a2 x^2 + a3 x^3 + k gate_before, and the held
polynomial is a / (1 - k). The fit residual (``model_hold_residual_mv``) was
0.13 mV at tt and 0.02 to 0.12 mV at the other corners.

Since the buffer gates are equalised before every closing, gate_before is
the same for every sample and that regression is singular. The fit then
takes k from the top plates, which the closing mux pulls towards the gates,
k = (top_before - gate_end) / (top_before - gate_before) in the least-squares
sense, and fits the rest of gate_end - k gate_before on the level and the
previous held value, which becomes kick_gain with kick 0. With equalised
gates kick_gain comes out near -1, so the gates start every sample from a
fixed level, as the circuit does.

3. Agreement with the transistors
=================================

The table below compares the model with the transistor record of the same
run at each corner. Every figure is from the sfdr80 bench of the clean-clone CI run
(``signoff run signoff/holdwell.toml``) on the extracted core inside the
schematic clock generator, mux, buffer and bias, run on the design as
committed with this document. ``model_sfdr`` limits ``model_error_db`` to 3 dB at every corner.

.. list-table:: Model against transistors at 80 MS/s, 19.375 MHz
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - sfdr_db, transistors
     - 69.85
     - 66.47
     - 67.97
     - 73.58
   * - model_sfdr_db
     - 68.47
     - 65.27
     - 67.79
     - 76.02
   * - model_error_db
     - 1.38
     - 1.21
     - 0.18
     - 2.44
   * - hd3_dbc, transistors
     - -69.85
     - -66.47
     - -67.97
     - -73.58
   * - model_hd3_dbc
     - -68.47
     - -65.27
     - -67.79
     - -76.02
   * - image_dbc, transistors
     - -88.37
     - -87.22
     - -89.55
     - -87.90
   * - model_image_dbc
     - -75.34
     - -68.60
     - -75.05
     - -79.82
   * - half_rate_dbc, transistors
     - -105.43
     - -102.19
     - -99.42
     - -98.58
   * - model_half_rate_dbc
     - -95.30
     - -104.76
     - -91.38
     - -89.18
   * - offset_a_mv, transistors
     - 2.40
     - 1.98
     - 1.93
     - 2.86
   * - model_offset_a_mv
     - 2.38
     - 1.97
     - 1.91
     - 2.84
   * - offset_b_mv, transistors
     - 2.39
     - 1.97
     - 1.92
     - 2.85
   * - model_offset_b_mv
     - 2.38
     - 1.94
     - 1.88
     - 2.82
   * - model_k_a, model_k_b
     - 0.0528, 0.0531
     - 0.0487, 0.0487
     - 0.0485, 0.0488
     - 0.0581, 0.0583

HD3 sets the SFDR at every corner, in the transistors and in the model.
The image is the weakest term, because the record's image is the small
difference of two nearly equal paths: at ss_hot the model puts it 18.6 dB
higher than the transistors, still 3.3 dB below the model's HD3. At ff_cold
the model's HD3 is 2.4 dB lower than the transistors', the largest error of
the four corners. k is about 0.05 at every corner and matches between the
paths within 0.0003; with the buffer equalised it is a gain of 1 - k, the
same for both paths.

The model then gives SFDR against input frequency up to fs/2, which no
transistor record in CI covers. From the same four runs
(``python3 -m holdwell.plot sweep`` on the CI run's sfdr80 folders), the
lowest model SFDR was 67.6 dB at tt, 61.6 dB at ss_hot, 64.6 dB at ss_cold
and 74.0 dB at ff_cold, each at 39.4 MHz, where the tracking time constant
at ss_hot leaves the least margin.

Two sfdr80 runs at a tone near fs/2 (61 cycles in 128 samples, 38.125 MHz),
made once with ``signoff sim`` outside CI on a copy whose record deck and
command bench had that tone, check the curves there. The transistors gave
70.41 dB at tt and 63.32 dB at ss_hot, and the model of the same runs
67.91 and 62.09 dB, an error of 2.50 and 1.23 dB. Both are drawn as points
on the plot of SFDR against input frequency in the datasheet.

The agreement rests on a staircase of nine levels, and a seven-level trial
once moved the model's HD3 by 3.07 dB. The command therefore refits the
model leaving out one level at a time, from the same staircase and without
more simulation, and prints the spread of ``model_sfdr_db`` over the full
fit and the nine refits as ``model_sfdr_spread_db``. In the CI run it was
1.21 dB at tt, 0.68 dB at ss_hot, 0.59 dB at
ss_cold and 3.91 dB at ff_cold. At ff_cold the spread is wider
than the row's 3 dB, so the agreement there depends on which levels the
staircase holds. A longer staircase with steps of both signs for each path
has not been built, and the item ``model-spread`` stays on the pending list.

4. Mismatch spreads
===================

At tt the command also runs ``model_spread``. Each kind of matched device is
moved, in a slot of two periods around one of its path's samples, by its kit
sigma: a threshold shift A / sqrt(WL) combined with the channel
charge moved by a 3 nm length error, through a series source on the gates of
that kind only. A shift at the hold node reaches the held output through the
mux sharing and the buffer, so the change of the held output against the
nominal slots is divided by the buffer gain and by 1 - k of its path, then
scaled by sqrt(sides / instances), to give that kind's share of the per-path
offset sigma at the hold node, where the model adds it. The hold capacitor's share is the common-mode pedestal times
the cap_cmim ratio sigma of four units. The sampling delay's sigma is each
sampling-edge stage's input-referred shift over the slope of its input at
the edge. The shares are summed in quadrature, and the gain sigma follows k
through the top-plate load ratio.

Five kinds are moved on path A (TG NMOS and PMOS, dummy NMOS and PMOS, mux
switch) and three on path B (M7 NMOS and PMOS, M0), each B kind in the slot
of an A kind and around path B's sample one period after path A's. The two
paths are drawn alike, so a kind's effect on B stands for its effect on A.
The mux switch has a slot of its own, the last before the closing nominal
slot: its gate steps reach the buffer gates, which path B drives while they
happen, so path B's readings of that slot and of the one before it are not
used. The bench has seven slots of 25 ns, 252 ns in all. Section 7 gives its
A/B against the earlier bench of ten slots with every kind on path A.

The table below gives the shares of the last clean-clone CI run at tt
(sfdr80, model), on the present design with twelve input NMOS and five PMOS
a side and the buffer equalised.

.. list-table:: Per-path sigma of each kind, tt
   :header-rows: 1
   :widths: 40 30 30

   * - Kind
     - Offset share (uV)
     - Delay share (ps)
   * - Dummy NMOS
     - 179.6
     -
   * - Mux switch
     - 154.8
     -
   * - M7 NMOS (on path B)
     - 143.3
     -
   * - TG NMOS
     - 82.1
     -
   * - Ch units
     - 65.5
     -
   * - TG PMOS, dummy PMOS, M7 PMOS, M0
     - 0.6 to 5.5
     - 0.22 (M0)
   * - Sampling-edge gates, four stages
     -
     - 0.26, 0.36, 0.27, 0.30
   * - Total per path
     - 296.4
     - 0.64

The 200 seeds of the model draw offset, delay and gain of each path from
these sigmas, with noise, at the record's tone. The model's inter-path
offset came out at a mean of 0.018 mV and a sigma of 0.385 mV, against
0.058 and 0.342 mV of the 30 transistor seeds of the offset row (offset
bench, extracted core, tt, same CI run). The worst SNDR of the 200 seeds
was 60.6 dB (``model_sndr``, at least 58 dB) and the image at 3 sigma
-69.6 dBc (``model_image``, at most -66 dBc). Both rows are stretch rows
and gate nothing. The resolution of the spread bench, the larger change of
the two paths between its two nominal slots, was 2.0 uV.

Before each share was divided by the buffer gain and 1 - k, the same bench
gave 0.362 mV. The division raises every share but the hold capacitor's by
about 1.06, so the model now lies 12 % above the transistor seeds instead
of 6 %. The sigma of 30 seeds is itself known only to about 13 % (one
sigma), so the two agree within the seeds' own spread.

5. Under the mux fault
======================

With the planted fault that leaves out one of path B's B+ mux switches,
the same command at tt (``signoff sim`` in a patched copy of the present
design) gave a model per-path offset of 2.72 mV for path A and -14.25 mV for
path B, against 2.38 and 2.38 mV without it (CI run), and the transistor
record gave 2.67 and -14.39 mV. The model's SFDR was 37.94 dB against
37.87 dB, both set by the half-rate spur.

6. Attempts
===========

Two fits were tried before the one of section 2, both on the four corners of
the same design.

.. list-table:: Fits tried
   :header-rows: 1
   :widths: 40 30 30

   * - Fit
     - Worst model_error_db
     - Cause
   * - Held value from the top plates before the mux closes, sharing as a
       separate linear term
     - 4.58 (ff_cold)
     - Not traced, the fit was taken out
   * - Section 2 fit, on the earlier staircase order, in which the first
       sample after a step fell to the two paths unevenly
     - 2.24 (ff_cold)
     - The x^2 terms of the two paths differed, and the model's half-rate
       spur came out 11.9 dB below the transistors'
   * - Section 2 fit, levels ordered so that each path meets steps of both
       signs
     - 1.07 (tt)
     - Kept

7. Cost
=======

The command prints the CPU time of each of its simulations. The table below
gives them in CPU-minutes from the last clean-clone CI run, with the spread
bench of seven slots (section 4), and in brackets from the CI run before it,
with ten slots, on the same machine (both in the CPU budget document,
section 6). The Python fit, model and 200 seeds took about 0.3 minutes more
at tt. The same simulations took 10 to 20 % more CPU time in the last run,
the record as well, whose deck did not change, so the machine was slower
during it.

.. list-table:: CPU time of the sfdr80 command, last CI run (run before it)
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Simulation
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - record (1732 ns)
     - 11.35 (10.09)
     - 10.11 (9.31)
     - 12.11 (9.93)
     - 11.60 (10.41)
   * - model_static (390 ns)
     - 2.42 (2.09)
     - 2.27 (1.90)
     - 2.51 (2.04)
     - 2.63 (2.15)
   * - model_spread (252 ns; 327 ns before)
     - 1.35 (2.06)
     -
     -
     -
   * - model_track and noise
     - 0.18 (0.22)
     - 0.15 (0.13)
     - 0.19 (0.17)
     - 0.19 (0.16)
   * - model_cpu_min, block benches and model
     - 4.10 (4.51)
     - 2.42 (2.03)
     - 2.71 (2.21)
     - 2.82 (2.31)

In the clean-clone CI run after it, with every figure the same, the machine
was slower: the record took 13.73 to 16.22 CPU-minutes and
``model_cpu_min`` was 6.00 at tt and 3.35 to 3.93 elsewhere.

The clean-clone CI run of the present design, whose whole cell has 442 MOS
against 393 (the buffer equalise and the wider input switch), on a slower
machine again, gave the figures below. The record deck did not change, and
it took 19.82 to 21.89 CPU-minutes, about 1.3 times the run above after the
12.5 % more devices are counted.

.. list-table:: CPU time of the sfdr80 command, CI run of the present design
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Simulation
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - record (1732 ns)
     - 21.89
     - 19.82
     - 20.03
     - 21.86
   * - model_static (390 ns)
     - 5.83
     - 5.08
     - 5.26
     - 6.01
   * - model_spread (252 ns)
     - 3.63
     -
     -
     -
   * - model_track and noise
     - 0.39
     - 0.37
     - 0.33
     - 0.41
   * - model_cpu_min, block benches and model
     - 10.13
     - 5.46
     - 5.44
     - 6.43

The static staircase took 0.27 of the record's CPU time here, against 0.21
in the first table; the cause of the change was not traced. The next
clean-clone CI run of the same design, alone on the machine, gave
``model_cpu_min`` 9.08 at tt and 5.45 to 5.96 elsewhere, with the record at
20.14 to 21.84.
The CI run with the leave-one-out refits, which shared the machine with
other simulations for its first 40 minutes, gave 10.50 at tt and 5.86 to
6.67 elsewhere, with the record at 22.9 to 26.3.

The plan allows the block benches and the model 4 CPU-minutes a corner.
The corners other than tt met it in the two runs of the first table and
missed it in the two later runs, on slower machines. At tt, the one corner
that runs the spread bench, every run since the spread bench took more
than 4, so the figure stands in the pending list. On the machine of the earliest CI runs the same command took
about 3.3 at tt with the spread bench of ten slots, and in the CI run before
those two, on a machine about 2.6 times slower, 9.17. Both model benches
cost what the whole-cell record costs per simulated nanosecond, and the step
cap that shortened the 10 MS/s record saved nothing when tried on the 80 MS/s
record (CPU budget document, section 5).

Two levers were tried after the CI run of ten slots, each with ``signoff sim`` at the
corners named below, on the extracted core.

The spread bench was cut from ten slots to seven by shifting three kinds on
path B (section 4). At tt it moved the per-path offset sigma from 286.6 to
285.4 uV, the model's inter-path offset sigma from 0.360 to 0.359 mV,
``model_sndr_worst_db`` from 59.39 to 59.41 dB and
``model_image_3sigma_dbc`` by under 0.001 dB; the largest share that moved
was M7 NMOS, 158.8 to 149.3 uV, now read on path B. The bench's time points
fell from 12,457 to 9,498, and it is kept.

A staircase of seven levels (0, 2/3, -1, -1/3, 1, 1/3, -2/3 V, 315 ns in
place of 390 ns) was tried at the four corners and is not kept. At tt it
moved ``model_error_db`` from 1.07 to 1.99 dB (the model's HD3 from -66.98
to -70.05 dBc), against a tenth of the margin, 0.19 dB, and at ss_hot path A
kept only five undisturbed samples, so the fit stopped with its error. The
staircase keeps nine levels.

8. Tests of the fitting code
============================

The fits, the spreads and the sfdr80 command have known-answer tests that
run without a simulator. The path and buffer fits are given a staircase
built with the model's own hold and sharing, with floating and with
equalised gates, and must return every parameter within 1e-9. The staircase
reader is given a synthetic record of known edges, levels and delays. The
spread tests check each kind's kit sigma by hand, build the spread record
from a known hold-node shift of every kind and check that the model gives
back that shift, and check the seeds against draws of the same generator.
The command's exit status is checked with a stand-in simulator that fails
a deck, prints an error line, leaves out an output file or leaves an empty
record, and with a non-finite figure.

Eight deliberate bugs were each applied to a copy of the tree, and the test
suite was run there. The table below lists the tests that failed on the tree
as committed with this document (308 tests). The
patches are kept in ``tests/mutations``.

.. list-table:: Planted bugs and the tests that catch them
   :header-rows: 1
   :widths: 8 40 52

   * - No.
     - Change
     - Failing tests
   * - 1
     - Held polynomial not divided by 1 - k
     - fit_paths_recovers_the_model (floating, equalised),
       fitted_paths_give_the_model_output, floating_gates_give_sharing_and_kick,
       equalised_gates_take_sharing_from_top_plates,
       equalised_gates_keep_the_memory_left, and the three leave-one-out tests
       (exact_staircase_refits_to_the_same_model,
       bent_level_left_out_gives_the_true_model, spread_of_a_bent_level)
   * - 2
     - Sign of the gate change in the kick fit
     - fit_paths_recovers_the_model (floating),
       fitted_paths_give_the_model_output, floating_gates_give_sharing_and_kick,
       bent_level_left_out_gives_the_true_model
   * - 3
     - Share scaled by sqrt(instances / sides)
     - each_kind_gives_its_hold_node_shift,
       model_offset_matches_the_measured_one
   * - 4
     - Image at 3 sigma read at 1 sigma
     - gain_spread_sets_the_image_at_three_sigma
   * - 5
     - model_error_db forced to 0
     - model_error_is_the_sfdr_difference (40 and 90 dB)
   * - 6
     - Exit status 0 on a failed simulation
     - failed_simulation_fails_the_command (a failed deck, an error line,
       a failed record, a missing output file), empty_record_fails_the_command,
       missing_power_figure_fails_the_command
   * - 7
     - Gain spread ten times too large
     - gain_spread_follows_sharing
   * - 8
     - Length term of a kind's sigma doubled
     - sigma_of_an_input_nmos, sigma_of_a_pmos_uses_the_channel_level,
       sigma_of_m0_at_ground, sigma_overdrive_has_a_floor

Every change is caught. Change 2 is caught only with floating gates, because
with equalised gates the kick is taken from the top plates and the gate
change is not used.
