holdwell sfdr80 testbench

* -----------------------------------------------------------------------------
* sfdr80.sp    Spectrum and power at 80 MS/s
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* 31 cycles in 128 samples at 19.375 MHz. Power is averaged over the 128 whole
* periods that the held samples cover.
.param period      = 12.5n
.param fin         = 19.375meg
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
save v(clk) v(rst_n) v(path) v(voutp) v(voutn) v(vdd) i(vdd)
tran 50p 1732n uic
meas tran supply_current avg i(vdd) from=127n to=1727n
let power_mw = -1000 * supply_current * v(vdd)[0]
echo "power_mw = $&power_mw"
linearize v(clk) v(rst_n) v(path) v(voutp) v(voutn)
wrdata held.txt v(clk) v(rst_n) v(path) v(voutp) v(voutn)
.endc
.end
