=====================================================
No DC solution with the forced hold latch
=====================================================

Seen
   Once the hold latch of the clock generator was forced low through a gate
   fed from both paths' ``tgoff`` signals, every bench of the whole
   ``holdwell`` cell stopped at its operating point at tt with "Transient op
   failed, timestep too small" and NaN on every node. Gmin and source stepping
   both failed. The clock generator alone still converged, and so did the
   whole cell with the latch forced by ``run`` alone.

Cause
   The force signal depends on the latch outputs through the cut-off and gap
   chains, so the DC problem holds a loop of about a dozen gates. Newton's
   method does not settle it from the default starting point, although the
   logic state in reset is fully determined.

Fix
   The force is kept, because releasing the latch with set and clear both low
   would let it resolve on its own. Benches of the whole cell start their
   transient from power-up (``tran ... uic``) with reset asserted for 28 ns,
   which sets every latch and flip-flop before release. The ``noise`` and
   ``tg_resistance`` benches do not contain the clock generator and keep their
   operating point.
