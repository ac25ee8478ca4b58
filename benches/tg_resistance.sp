holdwell tg_resistance testbench

* -----------------------------------------------------------------------------
* tg_resistance.sp    Input switch resistance over the input range
* -----------------------------------------------------------------------------

* ---- method ----------------------------------------------------------------------
* Path A of the core in track, with 10 mV forced across its positive input
* transmission gate at each level. The bow is the largest departure of the
* resistance from the straight line through its ends, which sets the tracking
* third harmonic.

.include $ROOT/benches/blocks.inc

.param on  = {vdd}
.param off = 0

vdd     vdd   0 {vdd}
vlevel  level 0 dc 0.3
vacross vinp level dc 0
vtop    topap level dc 0.01
vinn    vinn 0 dc 0.8
vtopan  topan 0 dc 0.8

* ---- path A tracks, path B holds ------------------------------------------------------
vcuta   cut_a  0 {on}
vtga    tg_a   0 {on}
vtgba   tgb_a  0 {off}
vauxa   aux_a  0 {on}
vauxba  auxb_a 0 {off}
vbota   bot_a  0 {on}
vcutb   cut_b  0 {off}
vtgb    tg_b   0 {off}
vtgbb   tgb_b  0 {on}
vauxb   aux_b  0 {off}
vauxbb  auxb_b 0 {on}
vbotb   bot_b  0 {on}
rtiebp  topbp  0 1g
rtiebn  topbn  0 1g

xcore   vinp vinn topap topan cut_a tg_a tgb_a aux_a auxb_a bot_a
+       topbp topbn cut_b tg_b tgb_b aux_b auxb_b bot_b vdd 0 holdwell_core

.control
set num_threads=1
dc vlevel 0.3 1.3 0.05
let resistance = 0.01 / i(vacross)
let line = resistance[0] + (resistance[20] - resistance[0]) * (v(level) - 0.3)
let departure = abs(resistance - line)
let bow = vecmax(departure)
let low = resistance[0]
let middle = resistance[10]
let high = resistance[20]
echo "ron_low_ohm = $&low"
echo "ron_mid_ohm = $&middle"
echo "ron_high_ohm = $&high"
echo "bow_ohm = $&bow"
.endc
.end
