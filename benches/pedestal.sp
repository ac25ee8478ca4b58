holdwell pedestal testbench

* -----------------------------------------------------------------------------
* pedestal.sp    Held top plates against DC input level
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* A slow tone stands in for a DC level: it moves under 0.1 mV within one
* period. Each held sample on path A's top plates is compared with the input at
* its sampling edge, which gives the differential and common-mode pedestal
* against level.
.param period      = 12.5n
.param fin         = 0.3125meg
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
save v(clk) v(rst_n) v(path) v(vinp) v(vinn) v(xdut.topap) v(xdut.topan)
tran 50p 1760n uic
linearize
wrdata pedestal.txt v(clk) v(rst_n) v(path) v(vinp) v(vinn) v(xdut.topap) v(xdut.topan)
.endc
.end
