=====================================================
No DC solution for the whole cell
=====================================================

Seen
   Once the hold latch of the clock generator was forced low through a gate
   fed from both paths' ``tgoff`` signals, every bench of the whole
   ``holdwell`` cell stopped at its operating point at tt with "Transient op
   failed, timestep too small" and NaN on every node. Gmin and source stepping
   both failed.

Cause
   The force depended on the latch outputs through the cut-off and gap
   chains, so the DC problem held a loop of about a dozen gates that Newton's
   method did not settle from the default starting point.

Fix
   The clock generator now takes both forces from clk and run alone (see its
   own document), which removed the loop, and the clock generator's own bench
   converges at every corner. The whole cell still does not converge at its
   operating point at tt in either speed mode (scratch runs of the function
   stimulus), so benches of the whole cell start their transient from
   power-up (``tran ... uic``) with reset asserted for 28 ns, which sets every
   latch and flip-flop before release. The ``noise`` and ``tg_resistance``
   benches do not contain the clock generator and keep their operating point.

   Once each tg and tgb stage was split into four inverters in parallel, the
   clock generator's own bench failed its operating point at ff_cold as
   well, in every stepping method, with NaN on every node. That bench now
   also starts from power-up, with reset held until its release; at the
   other corners its figures moved by under 1 ps, except one mux closing
   time at ss_cold, by 5 ps (clock generator document, section 4.3).
