===========================================
Model staircase of seven levels too sparse
===========================================

Seen
   A staircase of seven levels in ``model_static`` (0, 2/3, -1, -1/3, 1,
   1/3, -2/3 V differential, 315 ns in place of 390 ns), tried to bring the
   block benches of the sfdr80 command under 4 CPU-minutes at tt, moved
   ``model_error_db`` at tt from 1.07 to 1.99 dB (sfdr80, extracted core):
   the model's HD3 came out at -70.05 dBc against -66.98 dBc with nine
   levels and -68.05 dBc of the transistor record. At ss_hot the command
   stopped with "path A: 5 undisturbed samples, at least 6 on 5 levels are
   needed".

Cause
   Each path's fit solves for five terms (offset, gain, x^2, x^3 and k) from
   about one undisturbed sample a level. Seven levels leave about two samples
   over the terms, so the cubic follows the few points it has; this is the
   reading of the fit, not traced sample by sample. At ss_hot path A kept
   five undisturbed samples; which sample the steadiness test dropped was
   not traced.

Fix
   The staircase keeps nine levels. The spread bench was shortened instead,
   from ten slots to seven, which moved no model figure by more than
   0.02 dB (model document, section 7).
