* -----------------------------------------------------------------------------
* holdwell_core.spice    Path pair: the drawn sampling core
* -----------------------------------------------------------------------------

.include holdwell_path.spice

.subckt holdwell_core inp inn
+ topap topan cut_a tg_a tgb_a aux_a auxb_a bot_a
+ topbp topbn cut_b tg_b tgb_b aux_b auxb_b bot_b
+ vdd vss

xpatha inp inn topap topan cut_a tg_a tgb_a aux_a auxb_a bot_a vdd vss holdwell_path
xpathb inp inn topbp topbn cut_b tg_b tgb_b aux_b auxb_b bot_b vdd vss holdwell_path

.ends holdwell_core
