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
the buffer and its offset. A path's output is valid at the end of its hold
period, which is where the SAR converter samples it.

::

    vinp, vinn --+--> path A: TG + dummies, Ch 1 pF a side, M0, M3/M4, Caux + M7 --+
    (50 ohm a    |                                                                  +--> mux --> PMOS followers --> voutp, voutn
     side)       +--> path B: identical                                          --+                  ^             (1 pF each)
    clk, rst_n ----> holdwell_clkgen: path select, six phases a path --> paths, mux, path       |
    speed, ibias --> holdwell_bias: mirror ratio 30 or 30/8 ------------------------------------+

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
     - Held output, each side for a 1 pF load, about 1.3 to 2.6 V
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

The block is specified and verified under the conditions below.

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
     - 2.7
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

Paths A and B take the rising clk edges in turn. The path that sampled holds
and drives the followers through its mux until the next rising edge, while
the other path tracks, so each path tracks for one clock period and holds
for one. The held value of a path is read at the end of its hold, just
before the next rising clk edge, and ``path`` tells which path drives the
output. ``path`` changes on the falling clk edge before the edge it
steers.

The table below gives the six phases of path x around its own sampling
edge, in order.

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
     - TGs open
   * - 5. Two gaps later
     - aux open, the TG charge now held on Caux; a gap later bot closes
   * - 6. Four gaps later, until the next rising clk edge
     - mux closed, hold. The mux opens at that edge, and the path returns to
       track once the other path's TGs are open

The gaps are long-channel inverter delays. Their values at 80 MS/s, from
the clkgen bench on the schematic clock generator with its loads (the runs
recorded in the clock generator document, section 4.2), are given below.

.. list-table:: Gaps, clkgen bench, schematic
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Gap (ps)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - cut to TG open
     - 497
     - 693
     - 495
     - 351
   * - TG to aux open
     - 534
     - 746
     - 515
     - 380
   * - aux open to bot closed
     - 369
     - 549
     - 323
     - 218
   * - bot closed to mux closed
     - 284
     - 424
     - 260
     - 186
   * - one path's TGs open to the other's closing
     - 965
     - 1343
     - 1016
     - 702

While rst_n is low both paths track and both muxes are open. The release is
taken on the next falling clk edge, and path A takes the rising edge after
it. The followers are not biased while both muxes are open, so the first
two held samples after the release are invalid. In a scratch whole-cell
run at tt (review bench document, section 9.1) the
first was 48 mV off, the second 2.2 mV, and every later one within 0.2 mV. The clk high time must exceed 2.7 ns (ss_hot) so that the hold
latch takes over from the clock pulse before clk falls.

After power-up the follower bias must settle before the held samples are
valid. On a 1 us supply ramp the followers are biased before vdd reaches
90 % in speed high, and 101 to 103 ns after it in speed low. After a hard
supply step (10 ns) they need up to 115 ns (ss_hot, speed high). These
figures come from the startup bench on the schematic bias and buffer, run
with ``signoff sim`` at each corner (review bench document, section 9.1).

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
     - 0.64
     - 0.35
     - 0.41
     - 0.59
     - mV
   * - sfdr_80 (sfdr80, extracted core)
     - at least 60
     - 68.05
     - 68.08
     - 70.01
     - 69.74
     - dB
   * - sfdr_10 (sfdr10, extracted core)
     - at least 62
     - 64.85
     - 70.79
     - 75.13
     - 68.04
     - dB
   * - Inter-path offset, abs(mean) + 3 sigma of 30 seeds (offset, extracted core)
     - at most 2
     - 1.31
     -
     -
     -
     - mV
   * - Held-output noise, estimate (noise, extracted core)
     - at most 200
     -
     - 177.1
     -
     -
     - uV rms
   * - power_80 (sfdr80, extracted core)
     - at most 7.5
     - 6.46
     -
     -
     -
     - mW
   * - power_10 (sfdr10, extracted core)
     - at most 1.0
     - 0.87
     -
     -
     -
     - mW
   * - model_sfdr, model against transistors (sfdr80, model)
     - at most 3
     - 1.07
     - 0.51
     - 0.85
     - 0.73
     - dB
   * - model_sndr, worst of 200 seeds (sfdr80, model), stretch
     - at least 58
     - 59.41
     -
     -
     -
     - dB
   * - model_image, 3 sigma of 200 seeds (sfdr80, model), stretch
     - at most -66
     - -70.36
     -
     -
     -
     - dBc

5.2 Spectra at 80 MS/s
----------------------

The sfdr80 bench samples a full-scale 19.375 MHz tone (31 cycles in 128
samples) at 80 MS/s, speed high, and reads each held sample at the end of
its hold. Its figures at each corner are given below.

.. list-table:: 80 MS/s, 19.375 MHz, sfdr80, extracted core
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SFDR (dB)
     - 68.05
     - 68.08
     - 70.01
     - 69.74
   * - SNDR (dB)
     - 65.91
     - 66.86
     - 68.34
     - 66.32
   * - HD2 (dBc)
     - -100.2
     - -89.7
     - -101.4
     - -94.0
   * - HD3 (dBc)
     - -68.05
     - -68.08
     - -70.01
     - -71.27
   * - Image at fs/2 - fin (dBc)
     - -75.58
     - -76.82
     - -76.92
     - -73.84
   * - Spur at fs/2 (dBc)
     - -72.76
     - -76.09
     - -76.35
     - -69.74
   * - Offset, path A / B (mV)
     - 1.45 / 1.15
     - 1.26 / 1.05
     - 1.13 / 0.93
     - 1.56 / 1.13
   * - Skew, A - B (ps)
     - -0.03
     - 0.07
     - 0.33
     - -0.05
   * - Power (mW)
     - 6.46
     - 5.50
     - 5.41
     - 7.57
   * - Model SFDR (dB)
     - 66.98
     - 67.57
     - 70.86
     - 69.02
   * - Model SNDR, with noise (dB)
     - 64.36
     - 63.35
     - 67.62
     - 65.51

The SNDR of the transistor record holds no noise, because ngspice devices
are silent in transient, while the model's adds the held noise of the noise
bench. power_80 gates tt alone. At ff_cold (3.6 V) the block takes 7.57 mW.

The spectrum at tt is shown below.

.. image:: sfdr80_tt.png
   :alt: Spectrum of the sfdr80 record at tt, extracted core

5.3 Spectra at 10 MS/s
----------------------

The sfdr10 bench samples a full-scale 3.906 MHz tone (25 cycles in 64
samples) at 10 MS/s with speed low, simulated with steps of at most 500 ps
(CPU budget document, section 5). Its figures are given below. Their skew is
good to about 0.6 ps: a finer run at tt gave 0.69 ps against the 1.24 ps in
the table.

.. list-table:: 10 MS/s, 3.906 MHz, sfdr10, extracted core
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SFDR (dB)
     - 64.85
     - 70.79
     - 75.13
     - 68.04
   * - SNDR (dB)
     - 63.40
     - 68.21
     - 70.72
     - 64.60
   * - HD2 (dBc)
     - -97.2
     - -97.3
     - -93.9
     - -96.5
   * - HD3 (dBc)
     - -64.85
     - -70.79
     - -76.48
     - -68.04
   * - Image at fs/2 - fin (dBc)
     - -73.96
     - -75.30
     - -75.37
     - -73.04
   * - Spur at fs/2 (dBc)
     - -71.90
     - -74.53
     - -75.13
     - -69.21
   * - Offset, path A / B (mV)
     - 1.48 / 1.15
     - 1.29 / 1.05
     - 1.16 / 0.94
     - 1.59 / 1.15
   * - Skew, A - B (ps)
     - 1.24
     - 0.81
     - 1.25
     - 0.78
   * - Power (mW)
     - 0.87
     - 0.74
     - 0.73
     - 1.01

HD3 of the followers at one eighth of their current sets the SFDR at tt.
power_10 gates tt alone, and at ff_cold (3.6 V) the mode takes 1.01 mW.

5.4 SFDR against input frequency
--------------------------------

The model of each corner's sfdr80 run gives the SFDR at every odd coherent
bin up to fs/2, with the transistor figure of the same run at 19.375 MHz.
The lowest model SFDR was 66.0 dB at tt (29.4 MHz), 61.0 dB at ss_hot,
64.0 dB at ss_cold and 68.9 dB at ff_cold, the last three at 39.4 MHz.
These curves come from the four ``signoff sim`` runs of the model document
on the same design, whose transistor and model figures equal those of the
CI run above.

.. image:: sfdr80_sweep.png
   :alt: Model SFDR against input frequency at four corners, with transistor points

5.5 Matching between the paths
------------------------------

The offset row takes the mean held output of path A minus path B at zero
input over 30 mismatch seeds on the extracted core at tt. The seeds had a
mean of 0.310 mV and a sigma of 0.334 mV, so abs(mean) + 3 sigma is
1.312 mV. The model's 200 seeds, with the spreads of each kind of matched
device described in the model document, gave a mean of 0.26 mV and a sigma
of 0.36 mV, an image at 3 sigma of -70.4 dBc and a worst SNDR of 59.4 dB.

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
     - 177.1
     - extracted core (noise bench, CI run)
   * - Speed low, estimate
     - 159.4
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
     - 6.46
     - 5.50
     - 5.41
     - 7.57
   * - 10 MS/s, speed low (sfdr10)
     - 0.87
     - 0.74
     - 0.73
     - 1.01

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
at each corner on the same circuits (review bench document, section 9.2),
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
     - 1.86
     - 1.99
     - 1.98
     - 1.73
   * - Differential, between the inputs
     - 1.10
     - 1.18
     - 1.17
     - 1.02

In the last half period before its sampling edge (bottom plates open) a
path shows 1.30 to 1.46 pF single-ended and the same differential figure.

5.10 Area
---------

The drawn core measures 23,551 um2 (``holdwell_core.area_um2`` of the core
configuration in the CI run), of which the capacitor array takes 13,773 um2
(``make area`` on the GDS of the same layout script). The
clock generator, mux, buffer and bias are not drawn. Their area is an
estimate (``make area``): the boxes of each MOS as the kit's PCell, scaled
by 5.44, the ratio of the drawn core's switch area to the boxes of its own
MOS.

.. list-table:: Area (um2)
   :header-rows: 1
   :widths: 40 15 15 30

   * - Block
     - MOS
     - Area
     - Source
   * - holdwell_core
     - 132
     - 23,551
     - drawn
   * - holdwell_clkgen
     - 200
     - 13,513
     - estimate
   * - holdwell_mux
     - 8
     - 439
     - estimate
   * - holdwell_buffer
     - 44
     - 9,547
     - estimate
   * - holdwell_bias
     - 9
     - 935
     - estimate
   * - Whole block
     -
     - 47,987
     - drawn core plus estimates

The drawn core is shown below.

.. image:: holdwell_core.png
   :alt: Drawn holdwell_core
