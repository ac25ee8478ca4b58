holdwell model_ramp testbench

* -----------------------------------------------------------------------------
* model_ramp.sp    Held samples of a differential triangle
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* A triangle from -1 V to 1 V differential and back, 21.25 ns a ramp, so
* 94 V/us, near the 122 V/us of the full-scale 19.375 MHz tone at zero. Its
* period of 3.4 clock periods puts the 34 held samples after reset, 17 a
* path, at 17 phases of the triangle 2.5 ns apart, so each path meets both
* slopes at many levels. The sources sit at the triangle's foot until
* ramp_start, and the 1 ps top keeps the pulse source's turns sharp.
.param period      = 12.5n
.param speed_level = {vdd}
.param release     = 30n
.param swing       = 2.0
.param ramp_start  = 40n
.param ramp_time   = 21.25n
.param ramp_top    = 1p

.include $ROOT/benches/fixture.inc

vsigp   sigp 0 pulse({common-swing/4} {common+swing/4} {ramp_start} {ramp_time} {ramp_time}
+                    {ramp_top} {2*ramp_time+ramp_top})
vsign   sign 0 pulse({common+swing/4} {common-swing/4} {ramp_start} {ramp_time} {ramp_time}
+                    {ramp_top} {2*ramp_time+ramp_top})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk) v(rst_n) v(path) v(voutp) v(voutn)
* Steps of at most 10 ps, as in the 80 MS/s record: the held value takes in
* the input while the top plates follow it after the cut, a few hundred
* picoseconds of fast edges (CPU budget document, section 10).
tran 50p 491n 0 10p uic
linearize v(clk) v(rst_n) v(path) v(voutp) v(voutn)
wrdata ramp.txt v(clk) v(rst_n) v(path) v(voutp) v(voutn)
.endc
.end
