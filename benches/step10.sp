holdwell step10 testbench

* -----------------------------------------------------------------------------
* step10.sp    Carry and hold feedthrough of channel changes, 10 MS/s
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* The sequence of the 80 MS/s step testbench with speed low. Reset is
* released in the first clock-high phase, so the first sampling edge is at
* 102 ns and sample 0 at 302 ns.
.param period      = 100n
.param speed_level = 0
.param release     = 30n

.include $ROOT/benches/fixture.inc
.param first       = {delay + 3*period}
.include $ROOT/benches/step.inc

* Gear and the 500 ps step cap, as in the 10 MS/s spectrum testbench.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(rst_n) v(path) v(voutp) v(voutn) v(vinp) v(vinn) v(sigp) v(sign)
+ v(xdut.mux_a) v(xdut.mux_b) v(xdut.tg_a) v(xdut.tg_b) v(xdut.tgb_a) v(xdut.tgb_b)
tran 50p 4003n 0 500p uic
linearize
wrdata held.txt v(clk) v(rst_n) v(path) v(voutp) v(voutn) v(vinp) v(vinn) v(sigp) v(sign)
+ v(xdut.mux_a) v(xdut.mux_b) v(xdut.tg_a) v(xdut.tg_b) v(xdut.tgb_a) v(xdut.tgb_b)
.endc
.end
