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
* Steps of at most 10 ps: the held samples take in the input while the top
* plates follow it after the cut, a few hundred picoseconds of fast edges,
* and halving the cap from 10 ps moves sfdr_db by less than a tenth of the
* row's margin at tt and ss_hot (CPU budget document, section 10).
tran 50p 1732n 0 10p uic
meas tran supply_current avg i(vdd) from=127n to=1727n
let power_mw = -1000 * supply_current * v(vdd)[0]
echo "power_mw = $&power_mw"
linearize v(clk) v(rst_n) v(path) v(voutp) v(voutn)
wrdata held.txt v(clk) v(rst_n) v(path) v(voutp) v(voutn)
.endc
.end
