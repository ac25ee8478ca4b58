holdwell function testbench

* -----------------------------------------------------------------------------
* function.sp    Held samples of a 3.75 MHz tone at 80 MS/s
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* 3 cycles in 64 samples. The first sampling edge is the rising edge at
* 102 ns, and the first two held samples after it are dropped.
.param period      = 12.5n
.param fin         = 3.75meg
.param swing       = 2.0
.param speed_level = {vdd}
.param release     = 90n

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/tone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(rst_n) v(path) v(voutp) v(voutn) i(vdd)
tran 50p 932n uic
linearize
wrdata held.txt v(clk) v(rst_n) v(path) v(voutp) v(voutn)
.endc
.end
