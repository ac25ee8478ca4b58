holdwell sfdr10 testbench

* -----------------------------------------------------------------------------
* sfdr10.sp    Spectrum and power at 10 MS/s, low-power mode
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* 25 cycles in 64 samples at 3.90625 MHz, speed low.
.param period      = 100n
.param fin         = 3.90625meg
.param swing       = 2.0
.param speed_level = 0
.param release     = 222n

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/tone.inc

* Gear stays here: trap moved SFDR by 0.4 to 0.6 dB against gear and saved
* only a tenth of the run time.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(rst_n) v(path) v(voutp) v(voutn) v(vdd) i(vdd)
* tmax 500 ps: ngspice caps the step at tstep when tmax is not given, and at
* 10 MS/s that cap, not the clock edges, set the run time. The edges still
* set their own steps through the truncation error (CPU budget document, section 5).
tran 50p 6910n 0 500p uic
meas tran supply_current avg i(vdd) from=502n to=6902n
let power_mw = -1000 * supply_current * v(vdd)[0]
echo "power_mw = $&power_mw"
linearize v(clk) v(rst_n) v(path) v(voutp) v(voutn)
wrdata held.txt v(clk) v(rst_n) v(path) v(voutp) v(voutn)
.endc
.end
