* -----------------------------------------------------------------------------
* holdwell.spice    Top cell of the ping-pong track-and-hold
* -----------------------------------------------------------------------------
* The leaf blocks come from their own files, which the sign-off configuration
* lists, so that the drawn core can replace its schematic.

.subckt holdwell vinp vinn voutp voutn clk rst_n speed ibias path vdd vss

xcore vinp vinn
+ topap topan cut_a tg_a tgb_a aux_a auxb_a bot_a
+ topbp topbn cut_b tg_b tgb_b aux_b auxb_b bot_b
+ vdd vss holdwell_core

xclkgen clk rst_n path
+ cut_a tg_a tgb_a aux_a auxb_a bot_a mux_a
+ cut_b tg_b tgb_b aux_b auxb_b bot_b mux_b eq eqb
+ vdd vss holdwell_clkgen

xmux topap topan topbp topbn mux_a mux_b gp gn vss holdwell_mux
xbuffer gp gn voutp voutn eq eqb ibias vdd vss holdwell_buffer
xbias ibias speed vdd vss holdwell_bias

.ends holdwell
