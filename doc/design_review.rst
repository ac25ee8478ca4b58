===========================
holdwell-pair design review
===========================

holdwell-pair is a dual-sampled (ping-pong) open-loop differential
track-and-hold on IHP SG13G2, and its plan was reviewed before design work by
reviewers who had no part in it and were given only the requirements and the
plan. They worked concrete cases through the plan at the worst corners and
reported only faults that they could show, each with its failing case. The
fixes for DR-1 to DR-10 are written into the architecture. The last column
names the bench or run that covers each finding. Results of the review
benches are in the document of review bench results, and the figures of the
rows are in the README.

1. Findings
===========

The findings of the review are listed below. No requirement was eased by any
fix.

.. list-table:: Design review findings
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With M7 open in track, Caux still holds the sample from two periods
       back (about -vd[n] near fs/4), and closing M7 between M0 opening and
       the TGs opening steps each top plate by 0.3 to 0.7 V. This does not
       settle in a 70 ps gap at ff_cold, leaves about 50 mV of nonlinear
       error, and pulls the floating bottom plates to -0.45 to -0.65 V at
       ss_hot, where the junctions forward-bias.
     - fatal
     - M7, a small transmission gate, stays closed through tracking and opens
       after the TGs (the architecture, section 3.1, step 4).
     - ``path_bottom`` prints the lowest bottom-plate voltage from pre-sample
       to hold at ss_hot and ff_cold. ``sfdr_80`` at every corner, because
       the slow ``function`` tone hardly moves Caux.
   * - DR-2
     - Path B's TGs closing one or two gaps after the rising edge step its top
       plates by up to 0.8 V per side through the 50 ohm source, and the
       input pins dip 0.3 to 0.4 V for 100 to 170 ps while path A still
       conducts. Path A keeps 0.15 to 0.25 of what remains when its TGs open,
       which is 6 to 35 mV and nonlinear through Ron.
     - fatal
     - A path returns to track only after the other path's TGs are open.
       Step 7 of one path is interlocked with step 3 of the other (the
       architecture, sections 3.1 and 3.2).
     - ``clkgen`` prints the gap between one path's TGs opening and the
       other's closing at ss_hot and ff_cold, which must be positive.
       ``sfdr_80``.
   * - DR-3
     - From M3/M4 opening to M0 opening, M0 carries the whole differential
       tracking current, and a 2 um M0 adds 0.25 to 0.9 ns of R_M0 Ch/2 to
       each path's delay at ss. The kit's per-instance draws make this about
       1 % different between paths, which is 3 to 15 ps sigma of skew and an
       image of -51 to -62 dBc at 3 sigma against the -66 dBc stretch row.
     - serious
     - M0 of about 20 um from repeated instances, keeping R_M0 Ch/2 under
       50 ps at ss_hot. The steering gate is placed last before M0's driver,
       and the skew budget is 2 ps plus 3 x 2 ps sigma.
     - The nominal skew from separate sine fits in ``sfdr80`` (systematic
       only). Mismatch skew is covered by the model's spread bench and
       ``model_image`` alone: the ``offset`` seeds run at zero input and
       print only the offset, so no transistor run covers it.
   * - DR-4
     - At 0.8 V common mode and a 3.0 V supply the TG's PMOS barely conducts,
       so the resistance bow roughly triples from tt to ss_hot, and the TG
       also charges Ct (0.15 to 0.25 pF) and 2 Caux. A TG sized for a 10 ohm
       bow at tt with Ch alone gives HD3 near -60 dBc at ss_hot.
     - serious
     - The TG is sized at ss_hot and ss_cold for a bow under about 6 ohm with
       Cload = Ch + 2 Caux + Ct. The model's tracking term uses the measured
       time constant at each input level.
     - ``tg_resistance`` over 0.3 to 1.3 V at ss_hot and ss_cold.
       ``sfdr_80`` at every corner. ``model_sfdr``.
   * - DR-5
     - After the sampling instant the top plate is a 0.2 to 0.3 pF node
       behind 50 ohm, so the TG charge splits unevenly and the half-size
       dummy over-corrects by a level-dependent amount. With Caux just above
       Cg up to a third of the differential charge stays in the sample (odd
       part -54 to -64 dBc), and a transmission-gate mux whose PMOS conducts
       only above 1.1 V adds a one-sided charge with HD3 near -67 dBc.
     - serious
     - Caux is set from a residue target of 2 to 5 Cg with Cg kept small, an
       NMOS-only mux is allowed, and both terms are added to the spur budget.
     - ``pedestal`` prints held minus input against DC level, and its fit
       feeds the model. ``sfdr_80`` and ``sfdr_10``.
   * - DR-6
     - The kit draws each instance's length with 3 nm sigma regardless of
       width (0.94 % of the effective length), which makes the charge
       mismatch of a switch about 1 % of its charge. With the larger TG and mux of DR-4
       and DR-7 the inter-path offset reaches about 2.3 mV at 3 sigma against
       the 2 mV limit.
     - serious
     - Caux of at least 2 Cg, switches above about 5 um built from repeated
       instances with separate draws, and an offset budget of 1.0 mV at
       3 sigma.
     - ``offset``, 30 seeds at tt, on the extracted core once it is drawn.
   * - DR-7
     - In hold the mux and M3/M4 are in series with the follower gate, and
       their noise within the follower bandwidth adds kT gm R / CL per side.
       A 5 um mux and a 10 um M3 give gm R of about 2.4 at ss_hot and a total
       of about 216 uV against 200 uV. In a hold-state operating point the
       floating top plates settle near mid-supply and the current source
       leaves saturation.
     - serious
     - Each side is budgeted as kT/CL x [gamma (1 + gm_cs/gm) + gm R_series]
       with gm R_series under 0.5 at ss_hot. The hold deck ties each top
       plate to its held level through a 1 Gohm bench resistor and integrates
       from 10 kHz.
     - ``noise`` at ss_hot, in both modes.
   * - DR-8
     - With the follower bulk planted at vdd the gain falls to about 0.8 and
       HD3 stays near -73 dBc. The sine fit absorbs the gain, the shared
       buffer cancels the offset difference and headroom holds, so no row
       fails and the faults check itself fails.
     - serious
     - Planted faults are slips that a short row sees. One of path B's Ch
       units is left out (``function`` and the model's per-path gain), and
       the speed pin's ratio switch is inverted (``power_10`` and
       ``function``).
     - The faults check, with each patch in tests/faults/ naming the row that
       must fail. A layout fault is added once the core is drawn.
   * - DR-9
     - The select flip-flop toggles on falling clock edges, so a reset
       released while clk is high meets a falling edge first and path B takes
       the first sampling edge with a stale sample.
     - minor
     - The reset release is taken on a clk edge inside the clock generator.
       Benches label samples by the ``path`` output and drop the first two
       held samples, which still carry k^n of the reset-time value.
     - ``function`` fails if the first labelled sample after reset is not
       from path A.
   * - DR-10
     - Each planted fault reruns its row at every corner, which adds 30 to
       40 CPU-minutes to the 100 of the plan.
     - minor
     - Faults are aimed at short benches, and the budget is 140 CPU-minutes,
       about 20 minutes on 8 cores.
     - The README records the run time of each bench.

2. Second review
================

A second review of the fixed plan and its benches worked the two cases below,
in which a faulty design would pass the rows as planned.

.. list-table:: Second review
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - If the mux were switched straight by the path select, which changes
       half a period early, the buffer would follow the live input before
       each sampling edge, yet a single read at the end of each period still
       gives clean, evenly spaced points of a sine. ``function``, SFDR,
       ``offset``, power and the DC pedestal print all pass while the output
       moves by up to 24 mV/ns at 3.75 MHz during conversion.
     - serious
     - The plan keeps the mux on the path's own phases (the architecture,
       section 3.1, steps 5 and 6). The function bench is changed so that a
       mux driven by the path select would fail: the output then moves during
       the last quarter of each period, and the reading at three quarters
       differs from the end reading by far more than 2 mV. No planted fault
       of this kind has been run.
     - ``function`` reads the output at three quarters of each hold period as
       well as at its end, and ``held_error_mv`` includes the difference, at
       every corner. This is fixed in the function bench.
   * - SR-2
     - The specification sets both SFDR limits and the offset limit on the
       extracted core, but the plan judges them on the schematic of the
       ``holdwell`` cell, and its 20 CPU-minutes for the drawn core cannot
       hold about 40 CPU-minutes of SFDR at four corners and about 30 of
       offset seeds. A TG NMOS gate wire in path B with 2 fF more coupling to
       one bottom plate than the other falls about 1.7 V while the TG still
       conducts after M0 opens, which leaves about 3.4 mV of inter-path
       offset against 2 mV while the schematic row passes.
     - serious
     - ``sfdr_80``, ``sfdr_10`` and ``offset`` are judged with the extracted
       ``holdwell_core`` in place of its schematic inside ``holdwell``, as
       the specification requires. The CPU budget of the architecture,
       section 4, is recounted with those runs.
     - ``holdwell_core`` is drawn and extracted, and every bench of the
       sign-off configuration simulates the extraction, so ``sfdr_80`` and
       ``sfdr_10`` are judged at every corner and ``offset`` over 30 seeds
       on the extracted core. The clock-to-bottom-plate coupling of each
       clock net is printed from the extracted netlist by ``make matching``
       against 0.2 fF. The CPU budget is recounted in the document on the
       simulation CPU budget.

3. Review of the plan for corners, layout and CI
================================================

After the whole circuit ran at typical, the plan's budgets, verification,
layout and order of work were revised, and a reviewer with no part in the
revision read them against the specification, the circuit as built and the
measured figures. Its five findings are listed below.

.. list-table:: Review of the revised plan
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11
     - Counted run by run with the drawn core, a separate model bench and
       the fault reruns, one CI run needs about 380 CPU-minutes, which is
       190 minutes on a two-core machine against CI's 120. sfdr80 alone ran
       within one minute of signoff's 30-minute limit, and KLU in the
       ``[spice]`` options would break ``.noise``.
     - serious
     - The clock generator is cut from 320 to 200 MOS, KLU is set in the
       transient fixture only, trap replaces gear where its A/B holds, and
       the offset bench is shortened to 116 ns. Each lever was kept only
       where its A/B moved no figure by more than a tenth of the margin.
       The function bench of 32 samples and trap in sfdr10 failed that test
       and were not kept. The sfdr10 record's steps are capped at 500 ps in
       place of the 50 ps taken from tstep, kept on its A/B against a finer
       run. The last three clean-clone CI runs used 126.7, 144.5 and 196.8 CPU-minutes, the spread between them mostly the machine's speed.
     - The CPU time printed at the end of every ``.ci/run``, each bench's
       CPU time in the README, and the A/B tables in the document on the
       simulation CPU budget.
   * - DR-12
     - Once ``holdwell_core`` has its layout key, its extraction is
       simulated whatever ``holdwell_path.spice`` says, so a Ch unit
       deleted there changes no figure, and would hit both paths because
       they share the subcircuit.
     - serious
     - The layout fault wires one Ch unit of path B to path A's bottom
       plate in the layout script and is seen by LVS. The circuit fault
       that moves a model figure goes to the mux, which stays schematic.
     - The faults check of ``signoff/core.toml`` (``layout_ch_unit``,
       failing ``lvs``). The mux fault comes with the model and is listed in
       signoff/pending until then.
   * - DR-13
     - A deck that includes only the top cell finds no clock generator,
       mux, buffer or bias under a configuration that lists the core alone,
       so every offset seed stops.
     - serious
     - Every whole-cell deck includes all block files through the bench
       include file, and signoff replaces the listed ones.
     - The offset row of ``signoff/core.toml`` in every CI run, 30 seeds on
       the extracted core.
   * - DR-14
     - With the core drawn, the noise bench simulates the extraction, while
       the specification asks for the estimate on the schematic, and the
       core's schematic loses its estimated wire loads for LVS.
     - minor
     - The noise row is judged on the extracted core, the stricter case,
       and labelled as extracted. The last schematic figure with estimated
       loads, 196.1 uV at ss_hot, is kept beside it.
     - The noise row and the README's results table.
   * - DR-15
     - No array of four rows by five units puts every group's centroid at
       the centre with A and B alternating along each row, so A's units
       would see 10 array edges and B's 8.
     - minor
     - Two rows of ten (CA B- A+ B+ A- B- A+ B+ A- CB over CB A- B+ A+ B-
       A- B+ A+ B- CA) in a ring of dummy units, path B the mirror image of
       path A about the long axis, plate wires on straight tracks. Caux is
       drawn as two half-area units, one in each of its two places, so its
       centroid stays at the centre.
     - LVS of ``signoff/core.toml``, and ``make matching``, which prints
       the plate capacitance of A and B and each clock net's coupling to
       the bottom plates from the extracted netlist.

4. Review of the plan for channel changes
=========================================

Once every row was met on the extracted core, the plan gained a section on
the block as a multiplexed SAR converter uses it, and one reviewer read it
with a step probe's figures (carry 4.4 %, hold feedthrough 0.4 %, kickback
415 mV, tt, extracted core). Its five findings are listed below.

.. list-table:: Review of the channel-change plan
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-16
     - The proposed buffer resets rested on a cause that the record
       refuted: an equalise of the gates alone had given the worst HD3, a
       fixed bias gate had not recovered it, and the mux_gate carry figure
       reads near zero for any reset by construction.
     - serious
     - Every variant was judged by the step testbench in the output domain,
       with sfdr10 at tt, sfdr80 at ss_hot and noise in its A/B. The gates
       and outputs are both equalised in the gap, and the input TG was
       widened to give back the SFDR that the floating gates' memory had
       hidden.
     - The step and step10 testbenches and the ``carry`` and ``carry_10``
       rows; the A/B tables of the failure note on the buffer equalise and
       of the document on channel changes.
   * - DR-17
     - A smaller gate capacitance or a stiffer bias line alone cannot bring
       k down by the factor of about 90 that 0.05 % needs.
     - serious
     - Neither was used. The equalise makes the carry independent of k, and
       the bias line was not changed.
     - The step testbenches. The start-up testbench is unchanged because
       the bias line is.
   * - DR-18
     - The hold feedthrough travels through the drawn wiring, not the open
       switches.
     - serious
     - The step testbench ran once on the schematic core (0.0016 %) against
       the extracted core (0.40 %, tt). ``make matching`` prints each top
       plate's coupling to inp, inn and the other path's plates. The array
       signs, the Caux positions and runs of the opposite input in the
       switch rows balance the drive, calibrated in the output domain.
     - The ``feedthrough`` and ``feedthrough_10`` rows on the extracted
       core, and the matching check in ``make check``.
   * - DR-19
     - A step testbench with an even level length measures one path per
       figure, a settled reference of both paths carries the inter-path
       offset, and a mid-hold change never sees the window between M0
       opening and the TGs opening.
     - serious
     - Levels of five and six samples, both directions on each path, each
       path against its own settled samples, changes just after the TGs
       open, in mid-hold and 2 ns before the next edge, at both speeds.
     - The figures of each path and position that the step testbenches
       print, and the reader's tests.
   * - DR-20
     - The CPU budget did not count the step testbenches and the added MOS.
     - minor
     - The step testbench runs 528 ns at 80 MS/s and 4 us at 10 MS/s, and
       the CPU budget document counts them with the 49 added MOS.
     - The CPU time printed at the end of ``.ci/run``, and the document on
       the simulation CPU budget.

5. Review of the drawn core
===========================

A reviewer read the GDS, the layout script and the extraction logs. Its
findings on the drawn core are listed below.

.. list-table:: Review of the drawn core
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-26
     - The pending row on extraction junctions stated a wrong mechanism and
       hid its effect: a false 36.7 um2 and 467 um junction on the first
       shorted dummy printed on each top plate, an NMOS on three plates and
       a PMOS on topap, so A and B differed by several fF.
     - serious
     - The row states the mechanism and its effect. The core is drawn where
       the first device printed on every top plate is an NMOS dummy, so A
       and B carry the same false junction. The offset row was run once on
       a copy of the extraction with the dummies' drawn areas put back.
     - The junction sums of ``make matching``, which fail when A and B
       differ, and the two offset figures in the layout document.
   * - DR-27
     - ``make matching`` could not fail, and it summed each clock's
       coupling to both bottom plates, so a 2 fF difference on one plate
       read about zero.
     - serious
     - It exits 1 above its targets, compares each clock's coupling to
       botp and to botn separately between the paths, and sums as, ad, ps
       and pd per MOS kind on each top plate.
     - ``make matching`` in ``make check``, and its tests, among them a
       1.3 fF plate difference that fails.
   * - DR-28
     - Every via of the plate and M0 paths was a single cut, and their
       resistance was never simulated.
     - serious
     - Two cuts along the wire at the riser, track and unit vias, where the
       layout rules allow. The offset row ran once with ``parasitics =
       "rc"``.
     - DRC and LVS of ``signoff/core.toml``, and the rc offset figure in the
       layout document.
   * - DR-29
     - The kit's filler would place metal tiles under the plates and over
       the tracks on a grid that is not mirrored about the core's axis.
     - serious
     - A NoMetFiller box over each half's risers, track band and array,
       drawn mirror-symmetric.
     - DRC, and the layout picture.

6. Review of the model and the datasheet
========================================

Reviewers read the model with its command bench and the documents as the SAR
team would. One applied eight changes to the model's fitting code on a copy
and ran the tests against each. Their findings are listed below with the run
or test that covers each. The longer staircase of DR-21 is still open. The
last five rows, B-1 to B-5, are faults of the built design met after the
reviews, numbered apart from the reviews' own findings.

.. list-table:: Review of the model and the datasheet
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - Nine undisturbed samples a path fit five unknowns, and a seven-level
       staircase moved the model's HD3 by 3.07 dB and model_error_db from
       1.07 to 1.99 dB.
     - serious
     - Refits leaving out one staircase level at a time give
       ``model_sfdr_spread_db`` at every corner. More levels with steps of
       both signs have not been added yet.
     - ``model_sfdr_spread_db`` in each sfdr80 run, and its known-answer
       test.
   * - DR-22
     - No test called the fitting functions, the spreads, the seeds or the
       command bench, and eight changes of the fitting code left every test
       passing.
     - serious
     - Known-answer tests of each, and of the command's exit status with a
       stub simulator.
     - pytest. Each of the eight changes fails at least one test (model
       document, section 8).
   * - DR-23
     - Offset spreads measured at the output were added at the hold node,
       so the inter-path offset came out 0.89 times the measured one.
     - serious
     - Each kind's effect is divided by the buffer gain and (1 - k) before
       the quadrature sum.
     - A known-answer test, and ``model_offset_sigma_mv`` against the 30
       transistor seeds in the CI run.
   * - DR-24
     - The skew spread is a hand formula that leaves out the mobility and
       drive terms and overstates M0's length term.
     - serious
     - The level benches shift each sampling-edge, tg and tgb stage of one
       path and read its cut crossing. M0's delay share is still the
       formula, because M0 does not move the cut crossing.
     - ``model_cut_skew_sigma_ps`` beside ``skew_match`` in the CI run, and
       the level-share tests in pytest.
   * - DR-25
     - Slot timing and the common mode were Python defaults, so a changed
       release gave wrong spreads without an error.
     - minor
     - Both are read from the spread deck, and each slot's window is
       checked against the edge it reads.
     - A test that changes the deck's release.
   * - DR-30
     - The datasheet gave no carry, gain, output common mode or range.
     - serious
     - A transfer table per corner and mode, and the step testbenches'
       figures.
     - Datasheet, sections 5.11 and 5.12.
   * - DR-31
     - No valid-output window, aperture delay, clock requirements or
       measured kickback.
     - serious
     - Timing per corner and mode, clock requirements, the kickback of the
       step testbenches and the largest source resistance.
     - Datasheet, sections 4.1, 4.2, 4.5, 5.11 and 5.13.
   * - DR-32
     - The start-up figures came from a bench that holds the buffer gates,
       the invalid samples after reset from scratch runs, and the speed pin
       and ibias were not described.
     - serious
     - A whole-cell reset testbench from power-up, a reset and power-up
       section with the speed-pin rule and the ibias voltage.
     - ``reset`` at four corners, datasheet section 4.4.
   * - DR-33
     - The datasheet named none of the pending rows, and the bottom_leak
       figure was unexplained.
     - serious
     - An open-items section. bottom_leak rerun on the present extracted
       core.
     - Datasheet, section 6, against the pending list.
   * - DR-34
     - Mismatch skew and gain were called covered, but no transistor run
       simulates them.
     - serious
     - DR-3's coverage names the model's spread bench alone, the skew rows
       say systematic, and the model's delay and gain sigma are given.
       The mismatch bench now simulates both on transistors (B-2).
     - This table (DR-3), datasheet sections 4.5 and 5.5, and
       ``gain_match`` and ``skew_match``.
   * - B-1
     - The model's delay and gain sigma were read as the paths' matching,
       though they left out each path's own phase drivers.
     - serious
     - The documents said the figures were not the circuit's, until the
       fix of B-2.
     - Datasheet sections 4.5, 5.1 and 5.5, and the README.
   * - B-2
     - Each path's own tg and tgb chains set its gain, 0.22 % sigma apart
       under mismatch.
     - serious
     - TG PMOS opened first, driver stages split in four; mismatch rows
       and driver spreads added.
     - ``gain_match``, ``skew_match`` and ``sfdr_80_mismatch`` in the CI
       run.
   * - B-3
     - The 80 MS/s record and model benches ran at 50 ps steps, 2.3 dB off;
       converged, the model missed the slope-dependent HD3 at ss_hot.
     - minor
     - Steps of at most 10 ps; the model takes each path's sampling instant
       against level from a triangle bench.
     - ``model_sfdr`` in the CI run; CPU budget document, section 10.
   * - B-4
     - Each Caux unit's Metal5 plate lay 0.325 um from its Ch neighbour's,
       both over 10 um wide, below M5.f. The kit's deck, with shielding on,
       reports no space beside wide lines.
     - serious
     - Caux units moved 2.2 um, plates 0.625 um apart; the four rules
       checked with shielding off.
     - ``make wide-space`` in ``make check``, and the faults check of
       ``signoff/core.toml`` (``layout_aux_shift``).
   * - B-5
     - After the Caux move of B-4 the extraction's device order changed,
       the 30 mismatch seeds drew partly anew, and gain_match read
       -0.1055 % against 0.1 %; the paths' gain-difference sigma sits at
       the limit.
     - serious
     - Not fixed; listed in ``signoff/pending``.
     - ``gain_match`` in the CI run; failure note "Gain match over its
       limit on a new device order".
