==================================================================
80 MS/s record not converged in time step, model short of its HD3
==================================================================

Seen
   The sfdr80 record ran with ``tran 50p 1732n uic``, so ngspice capped
   every step at 50 ps. Capping it at 10 ps moved sfdr_db by +2.3 dB at
   tt, -0.7 dB at ss_hot, +0.6 dB at ss_cold and +1.8 dB at ff_cold
   (sfdr80, extracted core, ``signoff sim`` outside CI; the figures are in
   the CPU budget document, section 10). Against the 10 ps records the
   model's SFDR lay 3.61 dB from the transistors at ss_hot, and
   ``model_sfdr`` failed there, while the 50 ps record had put it at
   2.88 dB. The model's own staircase bench moved as much: at ss_hot its
   fit gave a model SFDR of 67.97, 67.22, 68.44 and 68.53 dB with steps
   capped at 50, 25, 10 and 5 ps.

Cause
   The held samples take in the input for a few hundred picoseconds after
   the cut, while the TGs close and the top plates still follow the input
   with the bottom plates floating, and a 50 ps cap resolves those fast
   edges poorly. In the converged records the model missed a part of the
   third harmonic that the record has at every corner, largest at ss_hot.
   Read as phasors against the fundamental, the record's HD3 at ss_hot
   was -209 ppm in phase and -568 ppm in quadrature, the model's +138 and
   -392 ppm. A term in quadrature with the tone goes with the input's slope:
   the model sampled every level at the cut, and had no term for the
   instant at which the held value stops following the input.

Attempts
   1. The staircase bench alone at a 10 ps cap, the record at 10 ps: the
      model's SFDR against the record was 0.57 dB off at tt, 4.08 at
      ss_hot, 2.92 at ss_cold and 1.42 at ff_cold (fits of the block
      benches of the ``signoff sim`` runs, the staircase run by hand from
      the deck signoff wrote with only the ``tran`` line changed). ss_hot
      got worse, so converging the benches alone does not mend the model.
   2. A sampling instant against level, kept. A new block bench,
      ``model_ramp``, drives the whole cell with a differential triangle
      of 94 V/us, and each path's held samples on rising and falling
      slopes give the instant at which it reads the input, as a quadratic
      in level, beyond what the model's delay and tracking already give.
      In the same fits as attempt 1 with the triangle at 10 ps, the model
      lay 0.72 dB from the record at tt, 2.26 at ss_hot, 1.20 at ss_cold
      and 1.44 at ff_cold. The clean-clone CI figures are in the model
      document, section 3.

Fix
   The record and the triangle run with steps of at most 10 ps, the
   staircase with 5 ps, where halving 10 ps had moved the model by up to
   2.3 dB, and the spread benches with 12.5 ps. The model takes each
   path's instant, aperture0 + aperture1 x + aperture2 x^2 after the cut,
   from the triangle bench of the same corner. Fitted a path at a time,
   aperture0 came out up to 2.2 ps apart between the paths, more than the
   records' skew, and set the model's image, so the paths share the terms,
   fitted on the samples of both (model document, section 2). In the
   clean-clone CI run aperture0 was 159.8 to 219.5 ps and aperture2 -2.38 to
   +0.48 ps/V^2, and the model lay 0.81 to 2.62 dB from the records.

Also met
   With its cap at 10 ps the staircase deck, which writes ngspice's own
   time points, printed two points with the same time at 8 digits, and the
   record reader stopped on "time is not increasing"; the deck now prints
   12 digits, as the level deck already did. At 2.5 ps with a ``tstep`` of
   50 ps, ngspice stopped on "timestep too small" at 31 fs from power-up at
   tt and ff_cold; the check runs at 2.5 ps took a ``tstep`` of 10 ps
   (CPU budget document, section 10), and no deck runs at 2.5 ps.
