holdwell offset testbench

* -----------------------------------------------------------------------------
* offset.sp    Inter-path offset at zero differential input
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* Six held samples at 80 MS/s with both inputs at the common mode, the first
* two dropped, so two of each path are kept. Mismatch comes from the seed of
* the run. Reset is released in the clock-high phase after the bias start-up
* current ends, so the first sampling edge is the rising edge at 39.5 ns.
.param period      = 12.5n
.param fin         = 1meg
.param swing       = 0
.param speed_level = {vdd}
.param release     = 30n

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/tone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(rst_n) v(path) v(voutp) v(voutn)
tran 50p 116n uic
linearize
wrdata held.txt v(clk) v(rst_n) v(path) v(voutp) v(voutn)
.endc
.end
