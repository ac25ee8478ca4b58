holdwell bottom_leak testbench

* -----------------------------------------------------------------------------
* bottom_leak.sp    Charge lost from a floating bottom plate below vss
* -----------------------------------------------------------------------------

* ---- method ----------------------------------------------------------------------
* Path A with every switch open, as between pre-sample and hold, and both
* bottom plates forced to the lowest level that path_bottom printed at this
* corner. The current into one plate is the junction and M3/M4 subthreshold
* leakage at that level. Held for the whole floating window, it bounds the
* charge lost, and over Ch the change of the held sample. The plates sit that
* low for well under a nanosecond, so the bound is loose.
* The sources reach the plates by the extracted core's node names, because
* the sign-off configuration simulates the drawn core.

.include $ROOT/benches/blocks.inc

.param level  = -0.23
.param window = 7.5n
.param hold   = 1p
.csparam window = {window}
.csparam hold = {hold}

vdd     vdd    0 {vdd}
vinp    vinp   0 0.8
vinn    vinn   0 0.8
vcuta   cut_a  0 0
vtga    tg_a   0 0
vtgba   tgb_a  0 {vdd}
vauxa   aux_a  0 0
vauxba  auxb_a 0 {vdd}
vbota   bot_a  0 0
vcutb   cut_b  0 0
vtgb    tg_b   0 0
vtgbb   tgb_b  0 {vdd}
vauxb   aux_b  0 0
vauxbb  auxb_b 0 {vdd}
vbotb   bot_b  0 0
rtieap  topap  0 1g
rtiean  topan  0 1g
rtiebp  topbp  0 1g
rtiebn  topbn  0 1g

xcore   vinp vinn topap topan cut_a tg_a tgb_a aux_a auxb_a bot_a
+       topbp topbn cut_b tg_b tgb_b aux_b auxb_b bot_b vdd 0 holdwell_core

vforcep xcore.xpatha_botp 0 {level}
vforcen xcore.xpatha_botn 0 {level}

.control
set num_threads=1
op
let current = -i(vforcep)
let loss = 1000 * abs(current) * window / hold
echo "bottom_current_a = $&current"
echo "bottom_loss_mv = $&loss"
.endc
.end
