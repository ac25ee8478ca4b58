holdwell model_track testbench

* -----------------------------------------------------------------------------
* model_track.sp    TG resistance and top-plate load against level
* -----------------------------------------------------------------------------

* ---- method ----------------------------------------------------------------------
* Path A of the core in track. The resistance of the positive input TG comes
* from 10 mV forced across it at each level, as in the tg_resistance bench.
* The load behind the TGs (hold capacitors to the grounded bottom plates,
* both Caux plates through M7, and the top-plate wiring and junctions) comes
* from an antiphase AC drive of the two top plates with the TGs open, so that
* Caux counts twice, as it does for a differential signal.

.include $ROOT/benches/blocks.inc

.param on  = {vdd}
.param off = 0
.csparam supply = {vdd}

vdd     vdd   0 {vdd}
vlevel  level 0 dc 0.3
vacross vinp level dc 0
vtop    topap 0 dc 0.3 ac 1
vtopn   topan 0 dc 1.3 ac 1 180
vinn    vinn 0 dc 0.8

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
let frequency = 10e6

* ---- load behind the TGs, TGs open ------------------------------------------------------
alter vtga dc = 0
alter vtgba dc = $&supply
let step = 0
while step le 20
  let level_p = 0.3 + 0.05*step
  let level_n = 1.6 - level_p
  alter vtop dc = $&level_p
  alter vtopn dc = $&level_n
  alter vlevel dc = $&level_p
  ac lin 1 $&frequency $&frequency
  let load = -imag(i(vtop)) / (2*pi*frequency)
  echo "load $&level_p $&load"
  let step = step + 1
end

* ---- TG resistance, TGs closed ------------------------------------------------------------
alter vtga dc = $&supply
alter vtgba dc = 0
let step = 0
while step le 20
  let level_p = 0.3 + 0.05*step
  let level_t = level_p + 0.01
  alter vlevel dc = $&level_p
  alter vtop dc = $&level_t
  op
  let resistance = 0.01 / i(vacross)
  echo "resistance $&level_p $&resistance"
  let step = step + 1
end
.endc
.end
