holdwell offset testbench

* -----------------------------------------------------------------------------
* offset.sp    Inter-path offset at zero differential input
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* 16 held samples at 80 MS/s with both inputs at the common mode. Mismatch
* comes from the seed of the run.
.param period      = 12.5n
.param fin         = 1meg
.param swing       = 0
.param speed_level = {vdd}
.param release     = 90n

.include $ROOT/benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(rst_n) v(path) v(voutp) v(voutn)
tran 50p 332n uic
linearize
wrdata held.txt v(clk) v(rst_n) v(path) v(voutp) v(voutn)
.endc
.end
