=====================================
Buffer equalise costs SFDR at 80 MS/s
=====================================

Seen
   The buffer gates gp and gn float between one mux opening and the next
   closing, and the next path shares its hold charge with what they keep.
   A channel change of 1.8 V therefore leaves 4.49 % of the old level in the
   first sample after it and 0.20 % in the second (``step``, tt, extracted
   core). Three ways of clearing the buffer while both muxes are open were
   built, each driven by a new clock generator output eq. eq is high while
   both muxoff signals are high and both mux gates are low, so it rises once
   the old mux gate is low and falls as soon as either path asks for its mux.

   - (a) gp shorted to gn by one 4u NMOS.
   - (b) As (a), and outp shorted to outn by a transmission gate of 2 x 5u
     NMOS and 2 x 10u PMOS, because the outputs sit at 1.3 to 2.6 V, where an
     NMOS alone barely conducts.
   - (c) As (b), with each mux held off until eq is low, by a NOR of muxoff
     and eq in place of the first inverter of the mux driver.

   The step testbench figures of the design as it was and of each variant
   at tt are given below. Each carry figure is the worst of the three
   change positions of that path, in % of the step.

   .. list-table:: Step testbench, tt, extracted core
      :header-rows: 1
      :widths: 28 18 18 18 18

      * - Figure
        - Floating gates
        - (a)
        - (b)
        - (c)
      * - carry, path A
        - 4.488
        - -0.017
        - 0.046
        - 0.047
      * - carry, path B
        - 4.484
        - -0.015
        - 0.050
        - 0.051
      * - carry2, path A
        - 0.205
        - 0.003
        - 0.002
        - -0.002
      * - carry2, path B
        - 0.205
        - 0.001
        - -0.001
        - 0.004
      * - settle_ns
        - 3.73
        - 2.82
        - 2.77
        - 2.85
      * - kick_mv
        - 415.4
        - 411.7
        - 411.5
        - 412.0
      * - step_a_v
        - 1.770
        - 1.687
        - 1.688
        - 1.688
      * - invalid_samples
        - 2
        - 0
        - 0
        - 1
      * - MOS added
        - 0
        - 13
        - 17
        - 21
      * - CPU time
        - 250 s
        - 299 s
        - 314 s
        - 315 s
      * - time points
        - 20689
        - 21144
        - 21001
        - 21515

   The spectra, noise and power of the same designs are given below. The
   sfdr80 command stopped at its path fit in the runs of (a) and (c), for (c)
   with "path A: sharing coefficient 24.5707 outside 0 to 1", so their
   transistor figures were read from the records with ``holdwell.post
   spectrum`` and their model figures fitted afterwards from the block
   benches of the same runs. The run of (b) already had the path fit named
   under Fix.

   .. list-table:: Spectra, noise and power, extracted core
      :header-rows: 1
      :widths: 28 18 18 18 18

      * - Figure (bench, corner)
        - Floating gates
        - (a)
        - (b)
        - (c)
      * - sfdr_db (sfdr10, tt)
        - 64.85
        - 58.83
        - 66.50
        - 66.46
      * - power_mw (sfdr10, tt)
        - 0.869
        - 0.881
        - 0.884
        - 0.888
      * - sfdr_db (sfdr80, ss_hot)
        - 68.08
        - 65.15
        - 65.54
        - 65.52
      * - model_error_db (sfdr80, ss_hot)
        - 0.51
        - 2.25
        - 1.83
        - 1.74
      * - power_mw (sfdr80, ss_hot)
        - 5.50
        - 5.57
        - 5.59
        - 5.62
      * - held_noise_uv (noise, ss_hot)
        - 177.1
        - 172.4
        - 176.2
        - 176.2
      * - CPU time (sfdr10, tt)
        - 635 s
        - 761 s
        - 667 s
        - 790 s
      * - CPU time (sfdr80, ss_hot)
        - 1089 s
        - 1230 s
        - 1299 s
        - 1307 s

   The whole cell holds 393 MOS, and (c) adds 21 (5 in the buffer, 16 in the
   clock generator), 5.3 % more devices. With 4.0 % more time points in the
   step testbench and 4.5 % more in sfdr10 at tt, each whole-cell run should
   cost about 10 % more CPU time. The CPU times above are single runs beside
   two to five other simulations, so they differ by more than that.

   At tt, (c) gave sfdr_db 67.55 dB, power_mw 6.61 mW, model_error_db 0.91
   dB, model_sndr_worst_db 59.07 dB and model_image_3sigma_dbc -67.94 dBc
   (sfdr80, tt, extracted core, 1611 s), against 68.05 dB, 6.46 mW, 1.07 dB,
   59.41 dB and -70.36 dBc of the design as it was in the last clean-clone
   CI run. The carry of (c) at the other corners and at 10 MS/s is given
   below, with the same figures of the design as it was.

   .. list-table:: Carry at other corners, extracted core
      :header-rows: 1
      :widths: 28 18 18 18 18

      * - Run
        - carry A, (c)
        - carry B, (c)
        - carry A, floating
        - carry B, floating
      * - step, ss_hot
        - 0.072
        - 0.073
        - 4.183
        - 4.190
      * - step, ff_cold
        - 0.048
        - 0.055
        - 4.864
        - 4.857
      * - step10, tt
        - 0.042
        - 0.047
        - 4.445
        - 4.441

   On the schematic core, (b) gave a carry of -0.001 % on path A and 0.003 %
   on path B at tt, and (c) 0.014 % and 0.013 % at ss_hot (``step``,
   schematic). The largest of these is the change placed 2 ns before the
   edge, whose input is still 0.44 mV from its source at the edge. On the
   extracted core at ss_hot that input is still 0.86 mV away, and the carry
   of that change is 0.071 and 0.073 %, against 0.039 to 0.043 % for the
   changes in mid-hold and after the TGs open. The design as it was shows
   the same 0.02 % more for that change at ss_hot.

   The clkgen testbench gives the equalise window of (c) below. eq_after_ps
   runs from the old mux gate falling through 1.0 V to the first equalise
   switch turning on, and eq_before_ps from the last one turning off to the
   new mux gate rising through 1.0 V.

   .. list-table:: Equalise window of (c), clkgen, schematic
      :header-rows: 1
      :widths: 40 30 30

      * - Figure
        - ss_hot
        - ff_cold
      * - eq_after_ps
        - 443
        - 217
      * - eq_before_ps
        - 340
        - 169
      * - eq_window_ps
        - 2303
        - 1149
      * - gap_mux_mux_ps (2837 and 1406 before)
        - 3032
        - 1512
      * - mux_on_ps (3662 and 1868 before)
        - 4153
        - 2129
      * - power_mw (1.89 and 3.30 before)
        - 2.01
        - 3.49

Cause
   In (a) the outputs are not cleared. Once the bias had settled, they were
   still 2.6 to 3.0 mV apart at the end of each window, about 0.33 % of the
   847 to 858 mV held before it and of the same sign, while the gates were
   within 0.6 mV (``step``, tt, extracted core, gates and outputs saved). The
   follower's
   gate-source capacitance carries that output level into the next sample,
   and at 10 MS/s, where the rising output slews at an eighth of the 80 MS/s
   current, the output is further still from its cleared level, so HD3 at
   10 MS/s rose to -58.8 dBc.

   With any equalise the held step is 4.7 % smaller (step_a_v), because the
   sharing becomes a gain of 1 - k at every frequency, where the floating
   gates gave it back at low frequencies.

   In (b) and (c) both nodes are equal within a few microvolts at the end of
   every window, so the buffer itself carries nothing. In (b) the gate short
   was still turning off while the new mux turned on: eq was at 2.24 V when
   the new mux gate reached 0.73 V (``step``, tt, extracted core, 50 ps
   record). The NOR of (c) removes that overlap at every corner, and it
   changed neither the carry nor the SFDR.

   What carry is left on the extracted core comes from the drawn array. When
   the old path returns to track, its top plates step from the old sample to
   the new input while the new path's top plates float. In the extracted core
   topap couples 3.54 fF to topbp and 3.35 fF to topbn, and topan 3.35 fF to
   topbp and 2.20 fF to topbn, a differential coupling of -0.48 fF between the
   paths. Over the about 1.08 pF of a top plate that is 0.045 % of the step,
   towards the old level, as seen at tt and in mid-hold at ss_hot.

   The SFDR at 80 MS/s falls because the floating gates carried not only k
   times the previous sample but also a cubic of it. A fit of the held
   samples of (c) against those of the design as it was, on the same tone,
   gives y_c = 0.998 y - 0.041 y[n-1] - 0.0006 y[n-1]^3 on both paths with
   a residual of 0.08 mV (``sfdr80``, ss_hot, extracted core). At 19.375 MHz
   and 80 MS/s the samples are 87.2 degrees apart, so the third harmonic of
   that cubic lands 262 degrees from that of the sample itself, near the
   quadrature of the tracking distortion, and cancels part of it. With the
   gates cleared, the HD3 of the tracking stands alone: in the model of (c) at
   ss_hot, HD3 is -66.85 dBc with the fitted tracking and -79.30 dBc with a
   flat time constant. That tracking distortion comes from the bow of the
   input TG resistance, 7.3 ohm at ss_hot.

   The sfdr80 command's path fit takes the sharing coefficient from the
   spread of the gate level before each closing. With equalised gates that
   level is the same for every sample and the fit is singular.

Fix
   (c) is kept, with a wider input TG to give the tracking distortion room.
   Each side now has twelve 8u input NMOS in place of ten and five 8u PMOS
   in place of three, with six half-size NMOS dummies and five PMOS dummies,
   and the last tg and tgb driver stages were scaled 1.2 times with their
   loads (tg 48u and 134u, tgb 36u and 67u). The table below gives the bow of
   the positive input TG for the widths tried (``tg_resistance``, schematic
   core).

   .. list-table:: TG resistance bow in ohm, tg_resistance, schematic core
      :header-rows: 1
      :widths: 28 18 18 18 18

      * - Input NMOS and PMOS a side
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - 10 and 3 (as it was)
        - 2.33
        - 7.33
        - 5.47
        - 0.78
      * - 10 and 5
        - 2.27
        - 7.05
        - 5.44
        - 0.75
      * - 10 and 7
        - 2.18
        - 6.72
        - 5.42
        - 0.73
      * - 12 and 3
        - 1.95
        - 6.16
        - 4.57
        - 0.65
      * - 12 and 5 (kept)
        - 1.89
        - 5.97
        - 4.55
        - 0.63

   With twelve NMOS and five PMOS the bow of the extracted core is 5.88 ohm
   at ss_hot and 4.37 ohm at ss_cold (``tg_resistance``, extracted core). The
   SFDR of (c) at ss_hot and ff_cold with each TG is given below. The layout
   was changed with each TG, and the opposite-input runs of the switch rows
   were lengthened to keep the feedthrough balanced (layout document).

   .. list-table:: sfdr_db of (c), sfdr80
      :header-rows: 1
      :widths: 46 18 18 18

      * - TG and last driver stages
        - ss_hot, schematic
        - ss_hot, extracted
        - ff_cold, extracted
      * - 10 NMOS and 3 PMOS, as they were
        - 65.46
        - 65.52
        -
      * - 12 and 3, as they were
        - 67.50
        -
        -
      * - 12 and 3, 1.2 times
        - 68.43
        - 65.93
        - 72.12
      * - 12 and 5, 1.2 times (kept)
        -
        - 66.47
        - 73.58
      * - 14 and 3, 1.2 times
        -
        - 65.75
        - 61.06
      * - 14 and 3, 1.4 times
        -
        - 66.89
        - 59.74

   Fourteen NMOS lost SFDR at ff_cold whatever the drivers, and with a static
   third harmonic: the function tone of 3.75 MHz gave HD3 of -59.9 dBc and
   held_error_mv of 1.28 at ff_cold (function, extracted core), where twelve
   NMOS gave 0.48 mV. The cause was not traced further. The schematic runs of
   the twelve-NMOS TG were made on the array of the time and the extracted
   ones on the balanced array, which by itself left sfdr_db of the
   floating-gate design at 68.43 dB at ss_hot (sfdr80, extracted core). The
   balanced array also removes the carry that the paths' top plates passed
   to each other, and the step figures of the kept design are in the
   document on channel changes.
