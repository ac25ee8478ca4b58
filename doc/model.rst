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
     - t[n] = n / fs + delay_p + aperture0_p + aperture1_p x + aperture2_p x^2,
       x the input at n / fs + delay_p
     - delay of each path, from the clock edge to the cut gate crossing 0.7 V;
       the aperture terms, how much later the held value stops following
       the input, against level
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
   * - model_ramp
     - Whole cell at 80 MS/s on a differential triangle from -1 to 1 V,
       94 V/us, 34 samples at 17 phases of the triangle. Each held sample
       is read at the end of its hold, and those with the slope steady from
       2 ns before their edge to 1.5 ns after it are kept.
     - The aperture terms of each path (below)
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
0.12 mV at tt and 0.01 to 0.11 mV at the other corners in the CI run, with
the staircase at steps of at most 5 ps.

Since the buffer gates are equalised before every closing, gate_before is
the same for every sample and that regression is singular. The fit then
takes k from the top plates, which the closing mux pulls towards the gates,
k = (top_before - gate_end) / (top_before - gate_before) in the least-squares
sense, and fits the rest of gate_end - k gate_before on the level and the
previous held value, which becomes kick_gain with kick 0. With equalised
gates kick_gain comes out near -1, so the gates start every sample from a
fixed level, as the circuit does.

After the cut the top plates still follow the input until the TGs are
off, while the bottom plates float, so a held sample takes in some of the
input's movement after the cut, and how much depends on the level. On a
ramp of slope s a sample reads the level at its instant, so each path's
samples of the triangle are fitted as c0 + c1 x + c2 x^2 + c3 x^3 +
s (e0 + e1 x + e2 x^2) over both slopes. The same fit on the model's own
samples of the triangle, without the aperture terms, gives what its delay
and tracking already account for. The difference of the slope terms over
the local gain, c1 + 2 c2 x + 3 c3 x^2, refitted as a quadratic over the
levels sampled, gives the aperture terms. The two paths share them: each
path has its own c terms, and the e terms are fitted on both paths'
samples together. Fitted a path at a time, aperture0 came out up to 2.2 ps
apart between the paths at ss_cold and ff_cold, more than the records'
skew of 0.4 to 0.7 ps, and set the model's image; the paths are drawn alike
and meet the triangle's phases in a different order, and their skew is the
cut edges' (the delay). ``model_ramp_residual_mv`` prints the largest
residual of the fit on the transistor samples, 0.1 to 0.2 mV. Its source
is not traced: in a trial fit at ss_hot, terms in the input's movement
during each hold took it only from 0.12 to 0.10 mV on path A.

3. Agreement with the transistors
=================================

The table below compares the model with the transistor record of the same
run at each corner. Every figure is from the sfdr80 bench of the clean-clone CI run
(``signoff run signoff/holdwell.toml``) on the extracted core inside the
schematic clock generator, mux, buffer and bias, run on the design as
committed with this document, the record with steps of at most 10 ps.
``model_sfdr`` limits ``model_error_db`` to 3 dB at every corner.

.. list-table:: Model against transistors at 80 MS/s, 19.375 MHz
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - sfdr_db, transistors
     - 72.82
     - 64.37
     - 67.91
     - 69.18
   * - model_sfdr_db
     - 74.81
     - 67.26
     - 69.48
     - 70.12
   * - model_error_db
     - 1.99
     - 2.89
     - 1.57
     - 0.94
   * - hd3_dbc, transistors
     - -72.82
     - -64.37
     - -67.91
     - -69.18
   * - model_hd3_dbc
     - -74.81
     - -67.26
     - -69.48
     - -70.12
   * - image_dbc, transistors
     - -88.34
     - -87.90
     - -87.51
     - -82.89
   * - model_image_dbc
     - -76.18
     - -72.47
     - -80.24
     - -79.10
   * - half_rate_dbc, transistors
     - -97.68
     - -104.63
     - -100.61
     - -90.63
   * - model_half_rate_dbc
     - -93.76
     - -105.75
     - -95.65
     - -88.21
   * - offset_a_mv, transistors
     - 1.67
     - 1.40
     - 1.35
     - 1.91
   * - model_offset_a_mv
     - 1.65
     - 1.38
     - 1.30
     - 1.85
   * - offset_b_mv, transistors
     - 1.66
     - 1.39
     - 1.33
     - 1.87
   * - model_offset_b_mv
     - 1.64
     - 1.36
     - 1.29
     - 1.81
   * - model_k_a, model_k_b
     - 0.0531, 0.0532
     - 0.0488, 0.0489
     - 0.0487, 0.0489
     - 0.0583, 0.0584
   * - model_aperture_ps, model_aperture_curve_ps_per_v2
     - 181.3, 0.95
     - 219.0, -1.91
     - 166.5, -1.70
     - 159.9, 0.60

HD3 sets the SFDR at every corner, in the transistors and in the model.
The model's HD3 is lower than the transistors' at every corner, by
1.99 dB at tt, 2.89 at ss_hot, 1.57 at ss_cold and 0.94 at ff_cold; the
ss_hot error is the largest, 0.11 dB inside the row's 3 dB. Without the
sampling instant against level, fits of the staircase at 10 ps steps were
up to 4.08 dB off, at ss_hot (section 6). The instant after the cut,
beyond the model's delay and tracking, is 160 to 220 ps, longest at ss_hot
where the TGs open slowest, and its curvature with level is a few ps/V^2
of either sign. The image is the weakest term, because the record's image
is the small difference of two nearly equal paths: the model puts it 3.8
to 15.4 dB higher than the transistors. k is about 0.05 at every corner and matches
between the paths within 0.0002; with the buffer equalised it is a gain of
1 - k, the same for both paths.

The model then gives SFDR against input frequency up to fs/2, which no
transistor record in CI covers. From the same four runs
(``python3 -m holdwell.plot sweep`` on the CI run's sfdr80 folders), the
lowest model SFDR was 72.5 dB at tt, 60.9 dB at ss_hot and 63.9 dB at
ss_cold, each at 39.4 MHz, where the tracking time constant and the
sampling instant against level at ss_hot leave the least margin. At ff_cold
the curve stays between 70.4 and 70.5 dB over the whole band.

Two sfdr80 runs at a tone near fs/2 (61 cycles in 128 samples, 38.125 MHz)
were made once with ``signoff sim`` outside CI, on the design before the TG
PMOS was opened first. The transistors gave 70.41 dB at tt and 63.32 dB at
ss_hot, and the model of the same runs 67.91 and 62.09 dB, an error of 2.50
and 1.23 dB. They were not run again on the present design and are no
longer drawn.

The agreement rests on a staircase of nine levels, and a seven-level trial
once moved the model's HD3 by 3.07 dB. The command therefore refits the
model leaving out one level at a time, from the same staircase and without
more simulation, and prints the spread of ``model_sfdr_db`` over the full
fit and the nine refits as ``model_sfdr_spread_db``. In the CI run it was
1.59 dB at tt, 0.12 dB at ss_hot, 0.43 dB at ss_cold and 0.85 dB at
ff_cold; with the staircase at 50 ps steps it had been 1.71, 1.59, 0.70
and 1.24 dB. At tt, where ``model_error_db`` is 1.99 dB, a spread of
1.59 dB leaves room for a refit beyond the row's 3 dB, and at ss_hot, where
it is 2.89 dB, a spread of 0.12 dB does, so the agreement there depends on
which levels the staircase holds. A longer staircase with
steps of both signs for each path has not been built, and the item
``model-spread`` stays on the pending list.

4. Mismatch spreads
===================

At tt the command also runs three spread benches. Each shifts devices by
their kit sigma, one slot of two periods at a time around one of its path's
samples, through a series source on the gates of the shifted devices only.
A device's kit sigma is a threshold shift A / sqrt(WL) combined with the
shift that moves it as far as a 3 nm length error does: its channel charge
for a switch, its square-law current at full overdrive for a logic gate.

The offset bench (``model_spread``, zero input) moves each kind of matched
device of the core and the mux. The change of the held output against the
nominal slots is divided by the buffer gain and by 1 - k of its path, then
scaled by sqrt(sides / instances), to give that kind's share of the per-path
offset sigma at the hold node, where the model adds it. The hold
capacitor's offset share is the common-mode pedestal times the cap_cmim
ratio sigma of four units. Five kinds are moved on path A (TG NMOS and PMOS,
dummy NMOS and PMOS, mux switch) and three on path B (M7 NMOS and PMOS, M0),
each B kind in the slot of an A kind and around path B's sample one period
after path A's. The two paths are drawn alike, so a kind's effect on B
stands for its effect on A. The mux switch has a slot of its own, the last
before the closing nominal slot: its gate steps reach the buffer gates,
which path B drives while they happen, so path B's readings of that slot
and of the one before it are not used. The bench has seven slots of 25 ns,
252 ns in all.

The level benches (``model_spread_level``) run the same way twice, with the
input held at +0.8 V and at -0.8 V differential. Each path's held swing
between the two runs, referred to the hold node, gives the gain share of
each shifted device, and the delay from the clock edge to its cut falling
gives the delay share. They shift the active device of each stage of one
path's cut, tg and tgb drivers in that path's own copy of
``holdwell_phases`` (the steering NAND, the cut-off NAND, the three cut
stages, the first gap stage, tgoff, and the tgon, tg and tgb stages), and
the TG NMOS, dummy NMOS and M0 kinds of the core. Where a stage is four
inverters in parallel, one instance is shifted and its share is scaled by
the root of four, because the instances draw apart. The hold capacitor's
gain share follows k through the top-plate load ratio. The remaining kinds
(M7 NMOS and PMOS, TG PMOS, dummy PMOS) moved the gain by 6.4 ppm and less
in a trial run on an earlier order of the tg and tgb chains, and all
together the per-path gain sigma by 0.4 %; in the same kind of run the last
aux and auxb stages moved it by 5.1 and 1.5 ppm and the cut edge by 0.006
and 0.012 ps, within the change between the two nominal slots. Three
slots at the start let the held swing settle after the reset samples and
are not read. Each level deck takes reltol 1e-5, because at 1e-4 the held
output of path B moved by about 120 ppm of its swing from one slot to the
next with nothing shifted.

The table below gives the shares of the CI run at tt (sfdr80, model).

.. list-table:: Per-path sigma of each device or kind, tt, CI run
   :header-rows: 1
   :widths: 40 20 20 20

   * - Device or kind
     - Offset share (uV)
     - Gain share (ppm)
     - Delay share (ps)
   * - TG NMOS
     - 86.6
     - 45.5
     -
   * - TG PMOS
     - 1.6
     -
     -
   * - Dummy NMOS
     - 42.3
     - 24.4
     -
   * - Dummy PMOS
     - 2.7
     -
     -
   * - M7 NMOS (offset on path B)
     - 160.5
     -
     -
   * - M7 PMOS (offset on path B)
     - 0.7
     -
     -
   * - M0 (offset on path B, level runs on path B)
     - 0.5
     - 17.2
     - 0.223 (formula)
   * - Mux switch
     - 161.3
     -
     -
   * - Ch units
     - 2.5
     - 29.2 (k ratio)
     -
   * - Steering NAND, NMOS
     -
     - 0.2
     - 0.299
   * - Cut-off NAND, PMOS (level runs on path B)
     -
     - 6.3
     - 0.402
   * - cut1 stage, NMOS
     -
     - 6.2
     - 0.414
   * - cut2 stage, PMOS (level runs on path B)
     -
     - 4.5
     - 0.324
   * - cut3 stage, NMOS
     -
     - 1.7
     - 0.260
   * - First gap stage, NMOS (level runs on path B)
     -
     - 4.8
     - 0.020
   * - tgoff stage, PMOS
     -
     - 0.8
     - 0.002
   * - tgon stage, NMOS, four (level runs on path B)
     -
     - 86.1
     - 0.012
   * - tg1 stage, PMOS, four
     -
     - 52.8
     - 0.007
   * - tg stage, NMOS, four (level runs on path B)
     -
     - 39.8
     - 0.008
   * - tgb1 stage, NMOS, four
     -
     - 85.5
     - 0.010
   * - tgb stage, PMOS, four (level runs on path B)
     -
     - 37.1
     - 0.015
   * - Total per path
     - 247.2
     - 156
     - 0.803

The 200 seeds of the model draw offset, delay and gain of each path from
these sigmas, with noise, at the record's tone. Between the paths the model
gives the sigma of the gain difference and of the cut-edge skew, which the
mismatch bench measures on 30 transistor seeds of the same CI run
(datasheet, section 5.5):

.. list-table:: Model against the transistor seeds, tt, CI run
   :header-rows: 1
   :widths: 40 20 20 20

   * - Between the paths
     - Model (sfdr80, model)
     - Transistors, 30 seeds (extracted core)
     - Unit
   * - Offset, sigma
     - 0.321
     - 0.257
     - mV
   * - Gain difference, sigma
     - 0.0221
     - 0.0333
     - %
   * - Cut-edge skew, sigma
     - 1.14
     - 1.65
     - ps

The model gives 0.66 of the transistors' gain-difference sigma and 0.69 of their skew sigma. The cause of the rest was not traced: the model shifts one switching device a stage by the kit's threshold and length sigma, while the kit draws every device of the whole cell, and the sum leaves out any correlation between the shares. The sigma of 30 seeds is itself known only to about 13 %
(one sigma). The hand formula that the delay sigma came from before, each
edge stage's input-referred shift over the slope of its input, gives
0.632 ps a path (``model_path_delay_hand_sigma_ps``) against the
measured 0.803 ps. The worst SNDR of the 200 seeds was
62.47 dB (``model_sndr``, at least 58 dB) and the image at 3 sigma
-67.92 dBc (``model_image``, at most -66 dBc); both rows are stretch
rows and gate nothing. The resolution of the offset bench, the larger change
of the two paths between its two nominal slots, was 4.2 uV, and that
of the level benches 2.7 ppm of gain and 0.006 ps of delay.

Without mismatch the model's image at tt is -76.18 dBc (``model_image_dbc``)
against -88.34 dBc of the transistor record of the same run. Its fitted
path gains differ by 0.031 % (``model_gain_a`` and ``model_gain_b``, and
0.029 to 0.048 % at the other corners), where the record's differ by
0.0002 %, so at tt the fit's own gain difference is about as large as the
mismatch sigma of the transistor seeds, and ``model_image`` rests on it as
much as on the spreads.

5. Under the mux fault
======================

With the planted fault that leaves out one of path B's B+ mux switches,
the same command at tt (``signoff sim`` in a patched copy of the design
with the Caux units 2.5 um from their sites) gave a model per-path offset
of 1.77 mV for path A and -15.83 mV for path B, against 1.43 and 1.42 mV
without it (CI run on that design), and the transistor record gave 1.74
and -15.96 mV. The model's SFDR was 37.85 dB against
37.77 dB, both set by the half-rate spur.

6. Attempts
===========

Two fits were tried before the one of section 2, both on the four corners of
the same design. The last two rows are the work on the converged records
(failure note on the 80 MS/s step), compared with records at steps of at
most 10 ps.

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
     - 1.07 (tt), against records at 50 ps steps
     - Kept until the records converged
   * - The same fit, its staircase at 10 ps steps
     - 4.08 (ss_hot)
     - The model sampled every level at the cut and missed the record's
       HD3 in quadrature with the tone
   * - Sampling instant against level from the triangle bench, staircase
       at 10 ps
     - 2.26 (ss_hot)
     - Kept, with the staircase at 5 ps (CPU budget document, section 10)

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

The clean-clone CI run of the design whose whole cell first had 442 MOS
against 393 (the buffer equalise and the wider input switch), with the
record at steps of 50 ps, on a slower machine again, gave the figures
below. The record deck did not change, and it took 19.82 to 21.89
CPU-minutes, about 1.3 times the run above after the 12.5 % more devices
are counted.

.. list-table:: CPU time of the sfdr80 command, CI run of the 442-MOS design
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

The clean-clone CI run of the matching work, on a faster machine (the
record took 11.8 to 13.4 CPU-minutes a corner), gave ``model_cpu_min``
18.11 at tt and 2.89 to 3.20 elsewhere. At tt the two level runs of the
spread bench took 6.30 and 6.73 of it, the offset spread bench 1.74 and the
static staircase 2.89. The other corners met the plan's 4 CPU-minutes
there and tt missed it by the level runs. The second clean-clone run of
the same design, on a machine about 1.3 times slower, gave 22.31 at tt and
4.14 to 4.51 elsewhere, so the item stays in the pending list
(model-cpu).

With the benches at converged steps (CPU budget document, section 10) and
the triangle bench added, the clean-clone CI run of the design before the
Caux move gave ``model_cpu_min`` 41.43 at tt and 20.78 to 21.50 elsewhere,
with the record at 28.25 to 29.29 CPU-minutes a corner. The clean-clone CI
run of the present design, on a slower machine, gave 48.66 at tt and 21.75
to 22.48 elsewhere, with the record at 30.51 to 31.58. The staircase at
5 ps took 12.50 to 13.47 of it, the triangle at 10 ps 8.76 to 9.39, and at
tt the offset spread bench and the two level runs at 12.5 ps 3.89, 11.54
and 10.48. The block benches run one after another beside the record, so the
command's wall time is about the record's at the corners other than tt,
and about 1.5 times it at tt.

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
record, and with a non-finite figure. The triangle fit is given a record
built with the model's own samples of the triangle, with and without known
aperture terms, and must return them within 0.5 ps; the model's aperture
terms have known-answer tests of the HD2, HD3 and skew they give.

Ten deliberate bugs were each applied to a copy of the tree, and the test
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
   * - 9
     - Aperture terms from the model's slope terms less the transistors'
     - fit_aperture_recovers_the_planted_instant,
       fit_aperture_shares_the_terms_between_the_paths
   * - 10
     - Sampling instant without the aperture terms
     - fit_aperture_recovers_the_planted_instant,
       fit_aperture_shares_the_terms_between_the_paths,
       common_aperture_is_a_delay, aperture_curve_makes_hd3 (both),
       aperture_curve_is_in_quadrature_with_the_tone,
       aperture_slope_makes_hd2 (both), aperture_difference_is_a_skew

Changes 9 and 10 were run on the tree with the triangle bench (405 tests).
Every change is caught. Change 2 is caught only with floating gates, because
with equalised gates the kick is taken from the top plates and the gate
change is not used.
