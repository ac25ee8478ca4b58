=======================================
Followers unbiased while reset is held
=======================================

Seen
   A scratch copy of the ``startup`` bench with the whole cell in place of
   the held gates (extracted core, schematic clock generator, mux, buffer
   and bias, rst_n low, clk stopped low) was run with the same 1 us supply
   ramp. After 3 us the follower current of both sides was 983 uA at tt,
   224 uA at ss_hot and 0.6 uA at ff_cold in speed high, against 1179 uA
   with the gates held at 0.9 V. The buffer gate gp stood at 2.23 V at tt,
   2.27 V at ss_hot and 3.17 V at ff_cold and was still falling slowly.

Cause
   Both muxes are off during reset, so the buffer gates have no DC path.
   They rise with the follower outputs as vdd ramps up, most likely through
   the followers' own gate capacitance, until the followers conduct little
   and the current sources leave saturation. Only the first mux closing
   after reset pulls the gates down to a top plate.

Fix
   Not fixed. A second scratch run started the clock 200 ns after the end of
   the ramp and released reset four periods later, with a full-scale DC
   input. The first held sample after release was 48 mV off its settled
   value at tt and 37 mV at ff_cold, the second 2.2 mV and 1.8 mV, and every
   later one within 0.2 mV. The row benches drop the first two held samples
   after reset, so they do not see this, and the datasheet must give the
   same two invalid samples. The ``startup`` bench holds the gates through
   200 ohm as a closed mux would. Closing one mux during reset would keep
   the followers biased and belongs to the clock generator.

   On the present design, with the equalise, the whole-cell ``reset`` bench
   (extracted core, four corners, both modes, review bench document,
   section 9.4) finds sample 0 after release 3.5 to 7.5 mV off and every
   later sample within 0.39 mV, so one sample is invalid. The supply current
   in reset is 27 to 53 % of the running current in speed high. The
   datasheet gives the one invalid sample. The followers are still not
   biased in reset.
