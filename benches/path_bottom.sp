holdwell path_bottom testbench

* -----------------------------------------------------------------------------
* path_bottom.sp    Lowest bottom-plate voltage while the plates float
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* Full-scale tone near fs/4, where the held sample swings most from one period
* to the next. The bottom plates float from pre-sample to hold, and a junction
* would forward-bias if they fell far below vss.
.param period      = 12.5n
.param fin         = 19.375meg
.param swing       = 2.0
.param speed_level = {vdd}
.param release     = 90n

.include $ROOT/benches/fixture.inc
.include $ROOT/benches/tone.inc

* Inner nets carry the extracted core's names, because the sign-off
* configuration simulates the drawn core in every bench.
.control
set num_threads=1
save v(xdut.xcore.xpatha_botp) v(xdut.xcore.xpatha_botn) v(xdut.xcore.xpathb_botp) v(xdut.xcore.xpathb_botn)
tran 50p 500n uic
meas tran ap min v(xdut.xcore.xpatha_botp) from=100n to=500n
meas tran an min v(xdut.xcore.xpatha_botn) from=100n to=500n
meas tran bp min v(xdut.xcore.xpathb_botp) from=100n to=500n
meas tran bn min v(xdut.xcore.xpathb_botn) from=100n to=500n
let lowest = min(min(ap, an), min(bp, bn))
echo "bottom_min_v = $&lowest"
.endc
.end
