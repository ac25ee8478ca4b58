==========================================
holdwell-pair dual-sampled track-and-hold
==========================================

1. Description
==============

holdwell-pair is the sampling front end of a 10-bit SAR converter on IHP
SG13G2. It is an open-loop, differential, dual-sampled (ping-pong)
track-and-hold for a 2 Vpp differential input at 0.8 V common mode, at
80 MS/s, or at 10 MS/s in a low-power mode selected by the speed pin. It
runs from one 3.0 to 3.6 V supply from -40 to 85 C and is built from the
kit's sg13_hv MOS devices and cap_cmim capacitors.

Two identical sampling paths take the rising clock edges in turn. Each has
transmission-gate input switches with half-size dummies, a 1 pF hold
capacitor per side sampled on its bottom plate by one cut-off switch (M0)
that opens both sides together, and a floating auxiliary capacitor (Caux)
whose charge-steering switch (M7) takes up the input switches' charge before
the hold phase. A multiplexer connects the holding path to one pair of PMOS
source followers with their bulk tied to their source, so both paths share
the buffer and its offset. While both muxes are off, between one path's
hold and the next, the clock generator's equalise output (eq) shorts the
follower gates to each other and the follower outputs to each other, so
every held sample starts from zero differential and carries nothing of the
sample before it. A path's output is valid from a few nanoseconds after its
mux closes until the next rising clk edge (section 4.2), and the SAR
converter samples it at the end of that window.

::

    vinp, vinn --+--> path A: TG + dummies, Ch 1 pF a side, M0, M3/M4, Caux + M7 --+
    (50 ohm a    |                                                                  +--> mux --> PMOS followers --> voutp, voutn
     side)       +--> path B: identical                                          --+                ^ ^         (1 pF each)
    clk, rst_n ----> holdwell_clkgen: path select, six phases a path --> paths, mux, path           | |
                                            eq: follower gates and outputs shorted -----------------+ |
    speed, ibias --> holdwell_bias: mirror ratio 30 or 30/8 ------------------------------------------+

The blocks are listed below with their netlists.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 22 38 40

   * - Block
     - Netlist
     - Contents
   * - holdwell_core
     - ``circuits/holdwell_core.spice``, drawn by ``layout/holdwell_core.py``
     - The two sampling paths and their capacitor array
   * - holdwell_clkgen
     - ``circuits/holdwell_clkgen.spice``
     - Reset synchroniser, path select, sampling-edge steering, hold latches
       and gap chains
   * - holdwell_mux
     - ``circuits/holdwell_mux.spice``
     - NMOS path multiplexer onto the follower gates
   * - holdwell_buffer
     - ``circuits/holdwell_buffer.spice``
     - PMOS source followers and their current sources
   * - holdwell_bias
     - ``circuits/holdwell_bias.spice``
     - Reference diode of the current sources, ratio switched by speed
   * - holdwell
     - ``circuits/holdwell.spice``
     - Top cell

2. Pins
=======

The top cell ``holdwell`` has the pins below, in this order.

.. list-table:: Pins
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Type
     - Function
   * - vinp, vinn
     - input
     - Analog input, 0.8 V common mode, 2 Vpp differential
   * - voutp, voutn
     - output
     - Held output, each side for a 1 pF load, 1.15 to 2.27 V at 80 MS/s and 0.96 to 2.07 V at 10 MS/s (section 5.12)
   * - clk
     - input
     - Sample clock, vss to vdd. Every rising edge is a sampling instant
   * - rst_n
     - input
     - Low holds both paths in track with both muxes off. Release is taken
       on a falling clk edge inside the block
   * - speed
     - input
     - Static. High selects 80 MS/s, low the 10 MS/s low-power mode
   * - ibias
     - input
     - Reference current, 20 uA sunk from the pin, which sits about 1 V
       below vdd
   * - path
     - output
     - High while path B drives the output
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V

3. Operating conditions
=======================

The block is specified under the conditions below. Section 6 lists the
items that are still open.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd (V)
     - 3.0
     - 3.3
     - 3.6
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - Input common mode (V)
     -
     - 0.8
     -
   * - Input, differential (Vpp)
     -
     -
     - 2.0
   * - Source resistance, each input (ohm)
     -
     - 50
     -
   * - Sample rate, speed high (MS/s)
     -
     -
     - 80
   * - Sample rate, speed low (MS/s)
     -
     -
     - 10
   * - clk high time (ns)
     - 2.8
     -
     -
   * - Reference current ibias (uA)
     -
     - 20
     -
   * - Load on each output (pF)
     -
     - 1
     -

Every result of section 5 is taken at the four corners below, with the
kit's typical, worst-case slow (wcs) or best-case fast (bcs) passives.

.. list-table:: Corners
   :header-rows: 1
   :widths: 16 16 16 20 16

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 3.3
     - 27
     - typ
   * - ss_hot
     - ss
     - 3.0
     - 85
     - wcs
   * - ss_cold
     - ss
     - 3.0
     - -40
     - wcs
   * - ff_cold
     - ff
     - 3.6
     - -40
     - bcs

4. Timing
=========

4.1 Phases
----------

Paths A and B take the rising clk edges in turn. The path that sampled holds
and drives the followers through its mux until the next rising edge, while
the other path tracks, so each path tracks for one clock period and holds
for one. ``path`` tells which path drives the output; it changes on the
falling clk edge before the edge it steers.

The table below gives the phases of path x around its own sampling edge, in
order, with the equalise that separates two holds.

.. list-table:: Phases of one path
   :header-rows: 1
   :widths: 30 70

   * - Phase
     - Switches
   * - 1. Track
     - M0 (cut), TGs, M7 (aux) and the bottom-plate switches M3/M4 (bot)
       closed, mux open
   * - 2. Pre-sample, from the falling clk edge before the sample
     - bot open
   * - 3. Sample, at the rising clk edge
     - cut open, the sampling instant
   * - 4. One gap later
     - TGs open: the TG PMOS first, as the NMOS dummies turn on, and the
       TG NMOS about 125 ps later (tt), as the PMOS dummies turn on
   * - 5. Two gaps later
     - aux open, the TG charge now held on Caux; a gap later bot closes
   * - 6. After bot closes, once eq is low
     - mux closed, hold, until the next rising clk edge
   * - 7. Next rising clk edge
     - mux open. Once its gate is low, eq shorts the follower gates and
       outputs until just before the other path's mux closes. The path
       returns to track once the other path's TGs are open

The gaps are long-channel inverter delays, and the mux driver's first stage
is a NOR with eq, so no mux closes while the equalise switches are on. The
gaps at 80 MS/s, from the clkgen bench on the schematic clock generator with
its loads (clock generator document, section 4.2), are given below.

.. list-table:: Gaps, clkgen bench, schematic
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Gap (ps)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - clk to cut open (50 %), the aperture delay
     - 413
     - 561
     - 447
     - 310
   * - cut to TG open
     - 448
     - 625
     - 449
     - 314
   * - TG to aux open
     - 554
     - 765
     - 543
     - 407
   * - aux open to bot closed
     - 370
     - 549
     - 324
     - 219
   * - bot closed to mux closed
     - 613
     - 877
     - 613
     - 429
   * - clk to mux closed (90 %)
     - 3029
     - 4216
     - 3024
     - 2151
   * - old mux open to eq on, least
     - 316
     - 442
     - 321
     - 217
   * - eq off to new mux closing, least
     - 238
     - 340
     - 273
     - 169
   * - eq on, least
     - 1685
     - 2367
     - 1582
     - 1171
   * - one path's TGs open to the other's closing
     - 841
     - 1157
     - 867
     - 619
   * - least clk high time
     - 2038
     - 2822
     - 2118
     - 1478

4.2 Output valid window
-----------------------

A held sample is valid from the time its mux has closed and the followers
have settled until the next rising clk edge, when its mux opens and the
equalise clears the buffer for the next sample. Settling is taken from the
step testbenches: from the mux gate at vdd/2 until the output stays within
1 mV (about half an LSB) of its value at the end of the hold, on the first
sample after a full-scale change, the slowest case. The window below adds
that settling to the clk-to-mux-closed delay of the clkgen bench, so it
is the sum of two benches' figures, and it is counted from the clk edge
that took the sample. The clkgen figure takes the mux gate at 90 % of vdd
and the settling starts at 50 %, so the sum opens the window later than
the circuit does by the mux gate's rise between the two.

.. list-table:: Output valid window after the sampling clk edge (ns)
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - clk to mux closed (clkgen, schematic)
     - 3.03
     - 4.22
     - 3.02
     - 2.15
   * - mux closed to within 1 mV, 80 MS/s (step, extracted core)
     - 2.90
     - 3.20
     - 2.92
     - 2.51
   * - Window opens, 80 MS/s
     - 5.93
     - 7.42
     - 5.94
     - 4.66
   * - Window closes, 80 MS/s (next clk edge)
     - 12.50
     - 12.50
     - 12.50
     - 12.50
   * - Window, 80 MS/s
     - 6.57
     - 5.08
     - 6.56
     - 7.84
   * - mux closed to within 1 mV, 10 MS/s (step10, extracted core)
     - 14.11
     - 16.21
     -
     -
   * - Window opens, 10 MS/s
     - 17.14
     - 20.42
     -
     -
   * - Window closes, 10 MS/s (next clk edge)
     - 100.0
     - 100.0
     -
     -

The clock generator's delays do not follow the speed pin (the clkgen run at
10 MS/s, tt, gave the same clk-to-mux delay), so the 10 MS/s rows use the
80 MS/s clkgen figure of the same corner. The step testbenches were run at
tt and ss_hot in speed low, so ss_cold and ff_cold are not given there. The
SAR converter must take its first decision after the window opens and may
use the held value until the window closes. Each output sits between
1.15 and 2.27 V at 80 MS/s and between 0.96 and 2.07 V at 10 MS/s, with the
gain and common mode of section 5.12.

4.3 Clock and channel changes
-----------------------------

The clk high time must exceed the least high time of the table in section
4.1 (2.82 ns at ss_hot) so that the hold latch takes over from the clock
pulse before clk falls. An input multiplexer in front of the block changes
channel while one path holds and the other tracks. The step testbenches
place changes at three times after a sampling edge, and section 5.11 gives
what each leaves on the held samples. The table below gives the rule that
follows from them.

.. list-table:: Channel change against the sampling clk edge
   :header-rows: 1
   :widths: 36 64

   * - Change
     - Effect (step and step10, extracted core)
   * - Before the TGs of the sampling path are off (within about 1.6 ns
       of the edge at ss_hot)
     - Not allowed: the change reaches the sample being taken
   * - 1.6 ns after the edge, just after the TGs are off
     - The sample just taken moves by up to 0.075 % (``aperture_pct``,
       step at tt; 0.074 % at 10 MS/s, and at ss_hot the TGs are off
       just as the change starts), more than half an LSB
   * - From mid-hold (0.4 period after the edge) to 2 ns before the next
       edge
     - The sample held during the change moves by at most 0.022 %
       (``feedthrough_pct``), and the first sample of the new channel is
       short of its level by at most 0.031 % (``carry_pct``)
   * - Between 1.6 ns after the edge and mid-hold, and later than 2 ns
       before the next edge
     - Not benched

For a held error below half an LSB, the channel should change from
mid-hold to 2 ns before the next sampling edge.

4.4 Reset and power-up
----------------------

While rst_n is low both paths track, both muxes are open and eq holds the
buffer equalised. The release is taken on the next falling clk edge, and
path A takes the rising edge after it (sample 0). The sequence below was
benched on the whole cell (``reset``, extracted core, review bench
document, section 9.4) at every corner and in both modes: vdd ramps from
0 V in 1 us with the 20 uA reference sink present from the start, clk and
rst_n swing with vdd, rst_n is released 100 ns after vdd reaches its
value, and the input holds 0.9 V differential.

.. list-table:: First samples after reset release (reset, extracted core)
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Sample 0 error, speed high / low (mV)
     - -5.72 / -5.43
     - -4.71 / -3.57
     - -5.54 / -4.78
     - -8.85 / -8.69
   * - Largest error of samples 1 to 13, high / low (mV)
     - 0.22 / 0.17
     - 0.30 / 0.03
     - 0.13 / 0.06
     - 0.45 / 0.39
   * - Invalid samples (error above 0.98 mV), high / low
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - ibias pin in reset and running, high (V)
     - 2.145
     - 1.793
     - 1.774
     - 2.502
   * - ibias pin in reset and running, low (V)
     - 2.496
     - 2.195
     - 2.088
     - 2.801
   * - Supply current in reset / running, high (uA)
     - 1042 / 2084
     - 691 / 1938
     - 507 / 1906
     - 1204 / 2256
   * - Supply current in reset / running, low (uA)
     - 168 / 280
     - 168 / 262
     - 167 / 258
     - 167 / 301

Each error is the sample's departure from the last sample of its own path,
read 0.5 ns before the next rising clk edge. Sample 0 after a release is
invalid and must be discarded. Sample 1 and every later one are within half
an LSB. In reset the followers' gates float, equalised to each other, and
the followers carry only part of their current, as the supply current in
reset shows. Sample 0 therefore starts from followers that are not fully
biased.

The sequence rules are:

- rst_n must be low while vdd ramps and for at least 100 ns after vdd
  reaches its value, the case benched. A shorter reset was not benched.
- The speed pin may change only while rst_n is low, followed by the reset
  time above. A change of speed while the block samples was not benched.
- The first sample after every release is invalid.

The ibias pin sits 1.10 to 1.23 V below vdd in speed high and 0.80 to
0.91 V below vdd in speed low, 1.77 to 2.80 V above vss, which is the
compliance the 20 uA reference sink must allow. The
follower bias alone, on the schematic bias and buffer with the buffer gates
held, starts within 102.5 ns of vdd reaching 90 % on a 1 us ramp in speed
low, and before it in speed high, and within 115.3 ns of a 10 ns supply step
(``startup``, review bench document, section 9.1).

4.5 Clock requirements
----------------------

The clock requirements below are those under which the block was benched.
Conditions outside them were not simulated.

.. list-table:: Clock requirements
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Value
   * - Clock periods benched
     - 12.5 ns (speed high) and 100 ns (speed low), nothing between
   * - Edge rate
     - 100 ps 0 to vdd, through 50 ohm, in every whole-cell bench
   * - Duty cycle
     - 50 % in every bench; the high time must exceed 2.9 ns (section 4.1)
   * - Low time
     - Not benched below half a period
   * - Clock jitter
     - 1 ps rms limits the SNR to 72 dB at 38 MHz input, from
       -20 log10(2 pi fin sigma); this is an estimate, the clock path's own
       jitter was not simulated

The skew between the paths in sections 5.2 and 5.3 is systematic, from the
nominal devices. Section 5.5 gives the skew and gain difference from
mismatch over 30 mismatch seeds of the whole cell, and the 80 MS/s SFDR
with mismatch on four of them.

5. Results
==========

Every figure below is from one clean-clone ``.ci/run`` (CI's command,
``make check``) of the design as committed with this datasheet, unless the
text names another run. The whole-cell benches simulate the extracted
``holdwell_core`` inside the schematic clock generator, mux, buffer and bias
(netlist "extracted core"). Model figures come from the model inside the
sfdr80 bench of the same run, fitted at the same corner.

5.1 Specification rows
----------------------

The table below gives each row of the specification with its limit and its
figure at each corner where it is run.

.. list-table:: Specification rows, CI run
   :header-rows: 1
   :widths: 30 12 11 11 11 11 14

   * - Row (bench, netlist)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
   * - Held-sample error, function_tt and function (function, extracted core)
     - at most 2
     - 0.43
     - 0.33
     - 0.40
     - 0.64
     - mV
   * - sfdr_80 (sfdr80, extracted core, steps of at most 10 ps)
     - at least 60
     - 72.82
     - 64.37
     - 67.91
     - 69.18
     - dB
   * - sfdr_10 (sfdr10, extracted core)
     - at least 62
     - 69.27
     - 73.80
     - 68.84
     - 67.05
     - dB
   * - Inter-path offset, abs(mean) + 3 sigma of 30 seeds (offset, extracted core)
     - at most 2
     - 0.83
     -
     -
     -
     - mV
   * - Held-output noise, estimate (noise, extracted core)
     - at most 200
     -
     - 176.1
     -
     -
     - uV rms
   * - power_80 (sfdr80, extracted core)
     - at most 7.5
     - 6.88
     -
     -
     -
     - mW
   * - power_10 (sfdr10, extracted core)
     - at most 1.0
     - 0.92
     -
     -
     -
     - mW
   * - model_sfdr, model against transistors (sfdr80, model)
     - at most 3
     - 1.99
     - 2.89
     - 1.57
     - 0.94
     - dB
   * - model_sfdr_spread_db, leave-one-out spread of the model SFDR (sfdr80, model), not a row
     -
     - 1.59
     - 0.12
     - 0.43
     - 0.85
     - dB
   * - model_sndr, worst of 200 seeds (sfdr80, model), stretch
     - at least 58
     - 62.47
     -
     -
     -
     - dB
   * - model_image, 3 sigma of 200 seeds (sfdr80, model), stretch
     - at most -66
     - -67.92
     -
     -
     -
     - dBc
   * - gain_match (project), gain difference between the paths, abs(mean) + 3 sigma of 30 seeds (mismatch, extracted core)
     - at most 0.1
     - -0.1055, not met
     -
     -
     -
     - %
   * - skew_match (project), cut-edge delay difference between the paths, sigma of 30 seeds (mismatch, extracted core), stretch
     - at most 2
     - 1.65
     -
     -
     -
     - ps
   * - sfdr_80_mismatch (project), SFDR at 80 MS/s with mismatch, worst of seeds 1 to 4 (sfdr80_mismatch, extracted core)
     - at least 60
     - 72.62
     -
     -
     -
     - dB

5.2 Spectra at 80 MS/s
----------------------

The sfdr80 bench samples a full-scale 19.375 MHz tone (31 cycles in 128
samples) at 80 MS/s, speed high, and reads each held sample at the end of
its hold. It is simulated with steps of at most 10 ps, where halving the
cap moved the SFDR by 0.32 dB at tt and 0.02 dB at ss_hot (CPU budget
document, section 10, on the core with the Caux units 2.5 um from their
sites). Its figures at each corner are given below.

.. list-table:: 80 MS/s, 19.375 MHz, sfdr80, extracted core, steps of at most 10 ps
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SFDR (dB)
     - 72.82
     - 64.37
     - 67.91
     - 69.18
   * - SNDR (dB)
     - 71.70
     - 64.03
     - 67.61
     - 68.42
   * - HD2 (dBc)
     - -101.8
     - -90.4
     - -87.1
     - -85.7
   * - HD3 (dBc)
     - -72.82
     - -64.37
     - -67.91
     - -69.18
   * - Image at fs/2 - fin (dBc)
     - -88.34
     - -87.90
     - -87.51
     - -82.89
   * - Spur at fs/2 (dBc)
     - -97.68
     - -104.63
     - -100.61
     - -90.63
   * - Offset, path A / B (mV)
     - 1.67 / 1.66
     - 1.40 / 1.39
     - 1.35 / 1.33
     - 1.91 / 1.87
   * - Skew, A - B, systematic (ps)
     - 0.63
     - 0.61
     - 0.61
     - 0.50
   * - Power (mW)
     - 6.88
     - 5.82
     - 5.72
     - 8.12
   * - Model SFDR (dB)
     - 74.81
     - 67.26
     - 69.48
     - 70.12
   * - Model SNDR, with noise (dB)
     - 69.09
     - 64.57
     - 67.60
     - 67.79

The SNDR of the transistor record holds no noise, because ngspice devices
are silent in transient, while the model's adds the held noise of the noise
bench. power_80 gates tt alone. At ff_cold (3.6 V) the block takes 8.12 mW.

The spectrum at tt is shown below.

.. image:: sfdr80_tt.png
   :alt: Spectrum of the sfdr80 record at tt, extracted core

5.3 Spectra at 10 MS/s
----------------------

The sfdr10 bench samples a full-scale 3.906 MHz tone (25 cycles in 64
samples) at 10 MS/s with speed low, simulated with steps of at most 500 ps
(CPU budget document, section 5). Its figures are given below. Their skew is
good to about 0.6 ps: on the design before the equalise a finer run at tt
gave 0.69 ps against 1.24 ps at the 500 ps step cap.

.. list-table:: 10 MS/s, 3.906 MHz, sfdr10, extracted core
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SFDR (dB)
     - 69.27
     - 73.80
     - 68.84
     - 67.05
   * - SNDR (dB)
     - 67.81
     - 72.02
     - 68.08
     - 66.21
   * - HD2 (dBc)
     - -97.3
     - -99.4
     - -88.2
     - -85.7
   * - HD3 (dBc)
     - -69.27
     - -77.75
     - -68.84
     - -67.05
   * - Image at fs/2 - fin (dBc)
     - -85.98
     - -93.06
     - -107.01
     - -88.93
   * - Spur at fs/2 (dBc)
     - -100.12
     - -99.52
     - -102.32
     - -105.02
   * - Offset, path A / B (mV)
     - 1.67 / 1.66
     - 1.40 / 1.39
     - 1.35 / 1.34
     - 1.90 / 1.89
   * - Skew, A - B, systematic (ps)
     - 4.09
     - 1.62
     - 0.30
     - 2.41
   * - Power (mW)
     - 0.92
     - 0.78
     - 0.77
     - 1.08

HD3 sets the SFDR at every corner but ss_hot, where the largest spur is the
fifth harmonic, folded to bin 3 at -73.80 dBc, with HD3 at -77.75 dBc.
power_10 gates tt alone, and at ff_cold (3.6 V) the mode takes 1.08 mW.

5.4 SFDR against input frequency
--------------------------------

The model of each corner's sfdr80 run gives the SFDR at every odd coherent
bin up to fs/2, without its noise, with the transistor figure of the same
run at 19.375 MHz. Without noise the curves at 19.375 MHz lie up to
0.38 dB from the model figures of section 5.2, which hold the noise of the
noise bench (74.89, 66.89, 69.21 and 70.43 dB against 74.81, 67.26, 69.48
and 70.12 dB).
The lowest model SFDR was 72.5 dB at tt, 60.9 dB at ss_hot and 63.9 dB at
ss_cold, each at 39.4 MHz, the highest bin below fs/2. At ff_cold the
curve stays between 70.4 and 70.5 dB over the whole band. The curves are drawn by ``python3 -m holdwell.plot sweep`` from the
four sfdr80 run folders of the CI run above. The curves are the model, and
only the circles are transistor records. Transistor records at 38.125 MHz
were run only on the design before the TG PMOS was opened first, and are
not drawn.

.. image:: sfdr80_sweep.png
   :alt: Model SFDR against input frequency at four corners, with transistor points

5.5 Matching between the paths
------------------------------

Three benches of the CI run give the match of the paths at tt with the
kit's mismatch draws on every device, each seed a draw of the whole cell
(extracted core inside the schematic clock generator, mux, buffer and
bias).

- ``offset`` (core configuration): the mean held output of path A minus
  path B at zero input, over 30 seeds.
- ``mismatch``: the input held at +0.8 V differential for one sample of
  each path and then at -0.8 V for one more of each, from 50 ohm a side,
  over 30 seeds. The gain difference is path A's held swing between the two
  levels less path B's, over their mean, and the skew is path A's delay
  from its rising clk edges to its cut falling through the logic threshold,
  less path B's.
- ``sfdr80_mismatch``: the 80 MS/s record of section 5.2 on seeds 1 to 4.

The model of the sfdr80 bench at tt (model document, section 4) shifts each
kind of matched device, and each stage of the cut, tg and tgb drivers of
one path, by its kit sigma, and gives the sigma of the same figures
between the paths. The table below sets the two side by side.

.. list-table:: Matching between the paths, tt, CI run
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Transistors, 30 seeds (extracted core)
     - Model (sfdr80, model)
     - Unit
   * - Offset, mean
     - 0.056
     - 0.029
     - mV
   * - Offset, sigma
     - 0.257
     - 0.321
     - mV
   * - Gain difference, mean
     - -0.0055
     - -0.0313 (nominal fit)
     - %
   * - Gain difference, sigma
     - 0.0333
     - 0.0221
     - %
   * - Cut-edge skew, mean
     - -0.59
     - -0.02 (nominal fit)
     - ps
   * - Cut-edge skew, sigma
     - 1.65
     - 1.14
     - ps

The offset row reads abs(mean) + 3 sigma, 0.826 mV against 2 mV.
gain_match reads -0.1055 % against 0.1 % and is not met; it is listed in
``signoff/pending`` (failure note "Gain match over its limit on a new
device order"). A gain difference of 0.1 % alone puts the fs/2-fin image
at -66 dBc. skew_match, a stretch row, reads 1.65 ps against the plan's
2 ps. The model's gain sigma is 0.66 of the transistors' and its skew
sigma 0.69; its 200 seeds give an image at 3 sigma of -67.92 dBc and a
worst SNDR of 62.47 dB. Without mismatch the model's image is already
-76.18 dBc against -88.34 dBc of the transistor record, because its two
fitted path gains differ by 0.031 %
(model document, section 4), so its image row says more about the fit
than about the paths' match.

The 80 MS/s record with mismatch gave the figures below on seeds 1 to 4,
against 72.82 dB without mismatch (section 5.2), both with steps of at most
10 ps.

.. list-table:: 80 MS/s, 19.375 MHz with mismatch, sfdr80_mismatch, tt, extracted core
   :header-rows: 1
   :widths: 12 20 17 17 17 17

   * - Seed
     - Gain difference (%, mismatch)
     - SFDR (dB)
     - HD3 (dBc)
     - Image fs/2-fin (dBc)
     - Spur at fs/2 (dBc)
   * - 1
     - +0.0257
     - 72.77
     - -72.77
     - -76.25
     - -80.84
   * - 2
     - -0.0297
     - 72.62
     - -72.62
     - -77.54
     - -78.10
   * - 3
     - +0.0128
     - 72.75
     - -72.75
     - -74.87
     - -77.07
   * - 4
     - +0.0096
     - 72.62
     - -72.62
     - -81.35
     - -73.96

HD3 sets the SFDR of every seed. The four seeds are the row's; the
largest gain differences of the 30 mismatch seeds are those of seed 7
(-0.0664 %) and seed 15 (+0.0574 %), which the row does not run. On the
core with the Caux units 2.5 um from their sites, whose draws differ seed
by seed, the record was run once outside CI with its two largest draws,
seed 27 (+0.060 %) and seed 9 (-0.058 %), from an earlier CI run's deck
of seed 4 with only the seed changed (ngspice, extracted core, tt), when
the record's steps were still capped at 50 ps. It gave 69.44 dB for seed
27, set by the image at -69.44 dBc, and 70.08 dB for seed 9, set by HD3,
with the image at -72.60 dBc. Their records' path gains differed by
+0.067 % and -0.047 %, beside the mismatch bench's +0.060 % and -0.058 %,
so the two benches draw the same devices for a seed.

.. image:: offset_histogram.png
   :alt: Histogram of the inter-path offset over 30 seeds, tt, extracted core

5.6 Noise
---------

ngspice has no periodic noise analysis, so the held noise is an estimate:
2kT/Ch for the sampled charge plus the ``.noise`` output of the hold state.
The table below gives it at ss_hot, the noisiest corner.

.. list-table:: Held output noise at ss_hot, differential rms
   :header-rows: 1
   :widths: 40 20 40

   * - Mode
     - Noise (uV)
     - Netlist
   * - Speed high, estimate
     - 176.1
     - extracted core (noise bench, CI run)
   * - Speed low, estimate
     - 156.9
     - extracted core (noise bench, CI run)
   * - Speed high, estimate
     - 196.1
     - schematic with estimated wire loads, before the corner work of the
       sampling path and buffer

5.7 Power
---------

Power is the mean supply power over whole clock periods, the ibias current
included, taken from the transient of the spectrum benches.

.. list-table:: Power (mW), extracted core
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Mode
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 80 MS/s, speed high (sfdr80)
     - 6.88
     - 5.82
     - 5.72
     - 8.12
   * - 10 MS/s, speed low (sfdr10)
     - 0.92
     - 0.78
     - 0.77
     - 1.08

5.8 Bias start-up
-----------------

The follower current settles within 1 % of its final value at the times
below after vdd reaches 90 % of its value. The figures are from the startup
bench on the schematic bias and buffer, run with ``signoff sim`` at each
corner on the same circuits (review bench document, section 9.1), not from
the CI run. A figure of 0 means the current was already settled.

.. list-table:: Bias start-up time (ns)
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Case
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 1 us ramp, speed high
     - 0
     - 0
     - 0
     - 0
   * - 1 us ramp, speed low
     - 101.5
     - 101.5
     - 100.7
     - 102.5
   * - 10 ns ramp, speed high
     - 105.0
     - 115.3
     - 98.0
     - 93.7
   * - 10 ns ramp, speed low
     - 54.4
     - 60.0
     - 61.4
     - 48.4

5.9 Input capacitance
---------------------

The capacitance seen by the source in track was taken at 1 MHz through the
50 ohm sources, with one path tracking and the other holding. The figures
are from the input_cap bench on the extracted core, run with ``signoff sim``
at each corner on the present circuits (review bench document, section 9.2),
not from the CI run. The largest figures over the levels 0.3, 0.8 and
1.3 V and both paths are given below.

.. list-table:: Input capacitance in track (pF)
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Single-ended, each input
     - 2.01
     - 2.15
     - 2.14
     - 1.88
   * - Differential, between the inputs
     - 1.19
     - 1.27
     - 1.26
     - 1.11

In the last half period before its sampling edge (bottom plates open) a
path shows 1.44 to 1.61 pF single-ended and the same differential figure.

5.10 Area
---------

The drawn core measures 24,528 um2 (``holdwell_core.area_um2`` of the core
configuration in the CI run), of which the capacitor array takes 13,773 um2
(``make area`` on the GDS of the same layout script). The
clock generator, mux, buffer and bias are not drawn. Their area is an
estimate (``make area``): the boxes of each MOS as the kit's PCell, scaled
by 4.79, the ratio of the drawn core's switch area to the boxes of its own
MOS.

.. list-table:: Area (um2)
   :header-rows: 1
   :widths: 40 15 15 30

   * - Block
     - MOS
     - Area
     - Source
   * - holdwell_core
     - 160
     - 24,528
     - drawn
   * - holdwell_clkgen
     - 272
     - 15,890
     - estimate
   * - holdwell_mux
     - 8
     - 386
     - estimate
   * - holdwell_buffer
     - 49
     - 8,784
     - estimate
   * - holdwell_bias
     - 9
     - 823
     - estimate
   * - Whole block
     -
     - 50,411
     - drawn core plus estimates

The drawn core is shown below.

.. image:: holdwell_core.png
   :alt: Drawn holdwell_core

5.11 Channel changes
--------------------

The step testbenches (``step`` at 80 MS/s at every corner, ``step10`` at
10 MS/s at tt and ss_hot) change the differential input by 1.8 V six times,
in both directions, at the three times of section 4.3, and compare each
path's samples with its own settled samples. Every percentage is of that
path's output step, and half an LSB of the converter is 0.05 %. ``carry``
is the first sample after a change, ``carry2`` the second, ``feedthrough``
a sample whose hold contains a change from mid-hold on, and ``aperture`` a
sample whose hold contains a change 1.6 ns after its edge; the sign says
whether the sample moved towards the other level (+) or away from it. The
kick is the largest departure of an input pin from its 50 ohm source, and
the residue that departure at the sampling edges after a change. The
figures of the CI run, extracted core, are given below; the rows
``carry``, ``feedthrough``, ``carry_10`` and ``feedthrough_10`` hold the
worst path to 0.05 %.

.. list-table:: Channel changes, step and step10, extracted core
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

The first sample after a change is within 0.031 % of its level, so no
sample after a channel change is invalid (``invalid_samples``). The largest
carry comes from changes 2 ns before the edge at ss_hot, where the input
pins are still 0.8 mV from their sources at the edge (``residue_uv``); a
change in mid-hold or 1.6 ns after the edge leaves at most 0.0071 %
(ss_hot). The gain from the input step to
the settled output step is 0.966 to 0.968 on both paths: the buffer gates
share each sample with the hold capacitors, (1 - k) with k about 0.05
(``model_k_a`` and ``model_k_b`` of the sfdr80 run), times the follower
gain. The kickback at the input pins after a full-scale change is up to
489 mV (ff_cold) and up to 266 mV each period with a steady input; it has
settled to under 1 uV at the sampling edge whenever the input has been
steady for a period.

5.12 Transfer and output range
------------------------------

Each held sample is shared with the buffer gates, which the equalise has
left at zero differential, so the path keeps (1 - k) of it, and the
followers then scale it by their own gain. The gain at DC is the model's
product of the path gain, (1 - k) and the follower gain, fitted by the
sfdr80 bench from its static staircase at each corner. The gain at the tone
frequency is the output amplitude over the 1 V input peak. The common mode
and each output's lowest and highest held level are read from the held
samples of the full-scale records, 0.99 of the hold after each sampling
edge, leaving out the first sample of each path after reset. All figures below are from the CI run, extracted core.

.. list-table:: Transfer, sfdr80 and sfdr10, extracted core
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - k, path A / B
     - 0.0531 / 0.0532
     - 0.0488 / 0.0489
     - 0.0487 / 0.0489
     - 0.0583 / 0.0584
   * - Gain at DC, path A / B (model fit)
     - 0.9660 / 0.9662
     - 0.9658 / 0.9663
     - 0.9665 / 0.9665
     - 0.9668 / 0.9670
   * - Gain at 19.375 MHz, 80 MS/s
     - 0.9657
     - 0.9642
     - 0.9660
     - 0.9673
   * - Gain at 3.906 MHz, 10 MS/s
     - 0.9682
     - 0.9682
     - 0.9690
     - 0.9694
   * - Output common mode, 80 MS/s (V)
     - 1.679
     - 1.715
     - 1.789
     - 1.635
   * - voutp lowest / highest, 80 MS/s (V)
     - 1.197 / 2.163
     - 1.234 / 2.198
     - 1.307 / 2.273
     - 1.153 / 2.121
   * - voutn lowest / highest, 80 MS/s (V)
     - 1.196 / 2.161
     - 1.233 / 2.196
     - 1.306 / 2.272
     - 1.152 / 2.119
   * - Output common mode, 10 MS/s (V)
     - 1.459
     - 1.469
     - 1.585
     - 1.441
   * - voutp lowest / highest, 10 MS/s (V)
     - 0.976 / 1.944
     - 0.987 / 1.955
     - 1.102 / 2.072
     - 0.957 / 1.927
   * - voutn lowest / highest, 10 MS/s (V)
     - 0.975 / 1.942
     - 0.986 / 1.953
     - 1.102 / 2.069
     - 0.957 / 1.924

The output common mode follows the followers' gate-source voltage, so it
is about 0.2 V lower in speed low, where their current is an eighth. The
differential gain changes by under 0.6 % over corners and modes, and the
two paths agree to 0.0005 in gain. The first sample after a full-scale
channel change is within 0.031 % of its level (section 5.11), so no sample
after a change needs to be discarded.

5.13 Source resistance
----------------------

The rows are benched with 50 ohm a side. A larger source resistance slows
the tracking, whose differential time constant is the source and switch
resistance times the load of the sfdr80 bench's tracking fit (model_load_pf,
about 2 pF a side). A path tracks from the other path's TGs opening until
its own sampling edge, one period less the clk-to-cut and cut-to-TG gaps of
section 4.1, and must settle a 2 V step to half an LSB (0.98 mV), which
takes 7.6 time constants. The largest source resistance below is estimated
from that single pole with the worst switch resistance of the tracking fit
over the input range. It has not been benched, and the SFDR rows hold only
at 50 ohm.

.. list-table:: Largest source resistance, estimate (ohm, each input)
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Track time, 80 MS/s (ns)
     - 11.57
     - 11.22
     - 11.54
     - 11.83
   * - Load of the tracking fit (pF)
     - 2.00
     - 2.15
     - 2.15
     - 1.84
   * - Worst switch resistance (ohm)
     - 26
     - 48
     - 31
     - 16
   * - Largest source resistance, 80 MS/s
     - 734
     - 637
     - 675
     - 827
   * - Largest source resistance, 10 MS/s
     - 6,490
     - 5,980
     - 6,020
     - 7,060

The source must also take the kickback of section 5.11 at each change of
path, up to 489 mV at the pins after a full-scale change with 50 ohm.

6. Open items
=============

Every row of the specification is met at every corner it gates, in the CI
run of section 5. The project's own gain_match row is not met, and it and
the items below are still open. Each is printed by CI from the
project's list of pending items, with the figure that keeps it open.

.. list-table:: Open items
   :header-rows: 1
   :widths: 22 30 16 32

   * - Item
     - Figure (run)
     - Target
     - Reason it is open
   * - headroom
     - 0.245 V at ss_cold, 0.243 V at ss_hot (headroom, extracted core)
     - 0.3 V (plan)
     - The follower current sources stay in saturation, but with less
       margin than the plan asks
   * - bottom-plate-excursion
     - -0.411 V at ss_hot and -0.529 V at ff_cold (path_bottom, extracted
       core); -0.523 V in the crossing of fast devices with slow passives
     - -0.3 V (plan)
     - The floating bottom plates dip below vss around the cut; in a run
       at steps of at most 10 ps (path_bottom, ss_hot, outside CI) one
       plate stayed below -0.3 V for up to 1.55 ns. The leakage this causes
       is in every whole-cell figure
   * - extraction-junctions
     - 36.7 um2 and 467 um of source junction not drawn, on one shorted
       dummy NMOS of each top plate (core extraction)
     - none
     - A fault of the extraction tool, the same on both paths. Offset moved
       from 1.107 to 1.098 mV with it
   * - drc-wide-space
     - none on the core (``make wide-space``, every metal)
     - M1.e, M1.f, Mn.e and Mn.f of the kit's rules
     - A fault of the kit's DRC deck, which the drc check runs: with
       shielding on it reports no space beside wide lines, so the
       project's own check stands in
   * - model-cpu
     - 48.66 CPU-minutes at tt, 21.75 to 22.48 elsewhere (sfdr80, CI run)
     - 4 (plan)
     - The block benches and model cost more than the plan allows
   * - cpu-budget
     - 661.7 CPU-minutes (whole CI run)
     - 220 (plan)
     - The simulations of the CI run cost more than the plan allows
   * - model-spread
     - ``model_sfdr_spread_db`` 1.59 dB at tt and 0.12 dB at ss_hot,
       where ``model_error_db`` is 1.99 and 2.89 dB (sfdr80, CI run)
     - every refit within the row's 3 dB
     - The model's SFDR at tt and ss_hot depends on which staircase levels
       it is fitted from. A longer staircase is not built yet
   * - model-step
     - Halving the triangle's 10 ps moved the model by 0.28 dB at tt and
       0.14 dB at ss_hot, the staircase's 5 ps by 0.59 dB at ff_cold
       (sfdr80 block benches, outside CI, on the core with the Caux units
       2.5 um from their sites)
     - a tenth of the model_sfdr margin (0.10, 0.01 and 0.21 dB)
     - The step caps meet a tenth of the sfdr_80 margin, as the record's
       do, but not of the model row's own, smaller margin. At ss_hot the
       triangle's move is larger than the whole margin
   * - model-match
     - ``model_gain_difference_sigma_pct`` 0.0221 % against 0.0333 % of
       the transistor seeds, ``model_cut_skew_sigma_ps`` 1.14 ps against
       1.65 ps (sfdr80 and mismatch, CI run)
     - the transistor seeds' sigma
     - The model's spreads give about two thirds of the paths' gain and skew
       sigma, and the cause of the rest is not traced
   * - model-carry
     - none
     - the step testbenches' figures
     - Carry and feedthrough are not yet terms of the model
   * - gain_match
     - -0.1055 %, abs(mean) + 3 sigma of 30 seeds (mismatch, tt, CI run)
     - 0.1 % (project row)
     - The paths' gain-difference sigma, 0.0333 %, sits at the limit. A
       new device order of the extraction gave the seeds partly new draws,
       on which the row is missed

The ``bottom_leak`` bench, which forces path A's bottom plates to -0.23 V,
printed 9.3 uA on the layout before the tape-out repairs. On the present
extracted core at ss_hot it prints 7.7 nA (``signoff sim``, outside CI),
the figure of the schematic. The 9.3 uA was not traced on the earlier layout.
Held for a whole 7.5 ns window, 7.7 nA would move a sample by 0.058 mV, a
loose bound, because the plates sit that low for well under a nanosecond.
