holdwell mismatch testbench

* -----------------------------------------------------------------------------
* mismatch.sp    Gain and sampling-edge match of the two paths
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* Reset is released in the clock-high phase after the bias start-up current,
* so the first sampling edge is at 39.5 ns and sample 0 at 64.5 ns. The input
* holds +level for samples 0 and 1 and changes to -level in the hold of
* sample 2. Sample 2, which the change feeds through, and the first sample
* of each path after it (3 and 4) are not read, so samples 5 and 6 give
* -level. Mismatch comes from the seed of the run.
.param period      = 12.5n
.param speed_level = {vdd}
.param release     = 30n
.param level       = 0.8
.param slew        = 200p

.include $ROOT/benches/fixture.inc
.param change      = {delay + 7*period + 1.6n}

* The paths' gains differ by a few hundredths of a percent, about as much as
* the held values move between reltol 1e-4 and 1e-5, so this deck takes the
* tighter tolerance.
.option reltol=1e-5

vsigp   sigp 0 pwl(0 {common + level/2} {change} {common + level/2} {change+slew} {common - level/2})
vsign   sign 0 pwl(0 {common - level/2} {change} {common - level/2} {change+slew} {common + level/2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk) v(rst_n) v(path) v(voutp) v(voutn) v(xdut.cut_a) v(xdut.cut_b)
+ v(xdut.tg_a) v(xdut.tg_b) v(xdut.tgb_a) v(xdut.tgb_b)
* The record keeps the simulator's own time points, which are dense at the
* edges, so the edge times are not read from a coarser grid. Twelve digits
* keep the closest of them apart.
tran 50p 153.5n uic
wrdata held.txt v(clk) v(rst_n) v(path) v(voutp) v(voutn) v(xdut.cut_a) v(xdut.cut_b)
+ v(xdut.tg_a) v(xdut.tg_b) v(xdut.tgb_a) v(xdut.tgb_b)
.endc
.end
