holdwell step testbench

* -----------------------------------------------------------------------------
* step.sp    Carry and hold feedthrough of channel changes, 80 MS/s
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* Reset is released in the clock-high phase after the bias start-up current,
* so the first sampling edge is at 39.5 ns and sample 0 at 64.5 ns. 37 kept
* samples, 1.8 V differential steps.
.param period      = 12.5n
.param speed_level = {vdd}
.param release     = 30n

.include $ROOT/benches/fixture.inc
.param first       = {delay + 5*period}
.include $ROOT/benches/step.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(rst_n) v(path) v(voutp) v(voutn) v(vinp) v(vinn) v(sigp) v(sign)
+ v(xdut.mux_a) v(xdut.mux_b) v(xdut.tg_a) v(xdut.tg_b) v(xdut.tgb_a) v(xdut.tgb_b)
tran 50p 528n uic
linearize
wrdata held.txt v(clk) v(rst_n) v(path) v(voutp) v(voutn) v(vinp) v(vinn) v(sigp) v(sign)
+ v(xdut.mux_a) v(xdut.mux_b) v(xdut.tg_a) v(xdut.tg_b) v(xdut.tgb_a) v(xdut.tgb_b)
.endc
.end
