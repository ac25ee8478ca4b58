* -----------------------------------------------------------------------------
* holdwell_clkgen.spice    Six-phase ping-pong clock generator
* -----------------------------------------------------------------------------

.include cells/holdwell_inverter.spice
.include cells/holdwell_nand2.spice
.include cells/holdwell_nand3.spice
.include cells/holdwell_nor2.spice
.include cells/holdwell_nor3.spice
.include cells/holdwell_dff.spice
.include cells/holdwell_delay.spice

.subckt holdwell_clkgen clk rst_n path cut_a tg_a tgb_a aux_a auxb_a bot_a mux_a
+ cut_b tg_b tgb_b aux_b auxb_b bot_b mux_b vdd vss

* -----------------------------------------------------------------------------
* Driver sizes
* -----------------------------------------------------------------------------

* Final stages are sized for about 100 ps edges into the switch gates named
* beside them (charge over a full swing at tt, wire estimate excluded).

.param cut_wn1=2u    cut_wp1=2u      $ skewed for the sampling edge
.param cut_wn2=2u    cut_wp2=8u      $ fast rise, so cut falls sharply
.param cut_wn3=8u    cut_wp3=10u     $ M0 gate, 36 fF, falls in about 50 ps

* The tg chain has two stages and the tgb chain three, both from tgon. Their
* ratios are set so that tg and tgb cross mid-supply within a few tens of ps
* in both directions, because a TG whose PMOS opens late samples at an
* instant that depends on the input level.
.param tg_wn1=7u     tg_wp1=16u      $ fanout about 4 into the last stage
.param tg_wn2=24u    tg_wp2=72u      $ TG NMOS and dummy PMOS gates, 190 fF

.param tgb_wn0=6u    tgb_wp0=12u     $ matching stage
.param tgb_wn1=7u    tgb_wp1=20u     $ strong rise for the return edge
.param tgb_wn2=24u   tgb_wp2=44u     $ TG PMOS and dummy NMOS gates, 125 fF

* aux and auxb are matched in the same way, with two and three stages.
.param aux_wn1=0.8u  aux_wp1=1.6u    $ slowed to match the auxb chain
.param aux_wn2=1u    aux_wp2=2u      $ M7 NMOS gate, 7 fF
.param auxb_wn0=2u   auxb_wp0=4u     $ matching stage
.param auxb_wn1=1.5u auxb_wp1=3u
.param auxb_wn2=1u   auxb_wp2=2u     $ M7 PMOS gate, 3 fF

.param bot_wn1=1.5u  bot_wp1=3u      $ fanout about 3 into the last stage
.param bot_wn2=4u    bot_wp2=11u     $ M3 and M4 gates, 36 fF

.param mux_wn1=1u    mux_wp1=2u      $ skewed for the turn-off edge
.param mux_wn2=2u    mux_wp2=6u      $ fast rise, so mux falls at once
.param mux_wn3=6u    mux_wp3=10u     $ mux NMOS gate, 36 fF

* Long-channel gap stages, balanced so that the four edge-to-edge gaps of
* the sequence come out about equal.
.param gap_tg=0.6u   gap_aux=1u   gap_bot=0.6u   gap_mux=0.6u

* -----------------------------------------------------------------------------
* Clock and reset
* -----------------------------------------------------------------------------

xclk1     clk        clk_n      vdd vss holdwell_inverter wn=2u wp=4u   $ small load on the 50 ohm clock line
xclk2     clk_n      clk_buf    vdd vss holdwell_inverter wn=4u wp=8u   $ both steering NANDs and one inverter
xclk3     clk_buf    clk_ff     vdd vss holdwell_inverter wn=1u wp=2u   $ two flip-flop clock inputs
xclk4     clk_n      clk_arm    vdd vss holdwell_inverter wn=1u wp=2u   $ one flip-flop clock input

xrst1     rst_n      rst_b      vdd vss holdwell_inverter wn=1u wp=2u   $ minimum, static
xrst2     rst_b      rst_buf    vdd vss holdwell_inverter wn=1u wp=2u

* run synchroniser
xrun      vdd clk_ff rst_buf run run_b vdd vss holdwell_dff
xrun1     run        run_n      vdd vss holdwell_inverter wn=1u wp=2u
xrun2     run_n      run_late   vdd vss holdwell_inverter wn=1u wp=2u

* path select
* The select clear follows run through two inverters, so it is released only
* after the edge where run rises has locked the flip-flop's input.
xsel      sel_n clk_ff run_late sel sel_n vdd vss holdwell_dff
xen_a     sel   run_n en_a vdd vss holdwell_nor2
xen_b     sel_n run_n en_b vdd vss holdwell_nor2

* -----------------------------------------------------------------------------
* Hold latch
* -----------------------------------------------------------------------------

* Released together with set and clear both low, the latch would resolve on
* its own and send a path to hold without a sampling edge. So holdA is
* released at the first sampling edge, which path A takes, and holdB one gap
* later, once holdA is high. The forces come from clk and run only, because
* a force taken from the tgoff signals closes a loop that the DC solver
* cannot settle.
xarm      vdd clk_arm run_late armed force_a vdd vss holdwell_dff
xforce_b  force_a    force_b    force_b_n   vdd vss holdwell_delay length={gap_aux}

xhold_a   tgoff_b force_a hold_b hold_a vdd vss holdwell_nor3
xhold_b   tgoff_a force_b hold_a hold_b vdd vss holdwell_nor3

xholdn_a  hold_a     hold_n_a   vdd vss holdwell_inverter wn=1u wp=2u
xholdn_b  hold_b     hold_n_b   vdd vss holdwell_inverter wn=1u wp=2u

xpath1    hold_b     path_n     vdd vss holdwell_inverter wn=1u wp=2u
xpath2    path_n     path       vdd vss holdwell_inverter wn=2u wp=4u   $ a few logic gates outside
cwire_path  path   vss 5f   $ wire estimate

* -----------------------------------------------------------------------------
* Path A
* -----------------------------------------------------------------------------

* sampling edge
xsteer_a  clk_buf    en_a       sample_n_a  vdd vss holdwell_nand2 wn=4u wp=2u   $ fast fall on the clk edge
xcutoff_a sample_n_a hold_n_a   cutoff_a    vdd vss holdwell_nand2 wn=2u wp=4u   $ fast rise on the clk edge

* cut
xcut1_a   cutoff_a   cut1_a     vdd vss holdwell_inverter wn={cut_wn1} wp={cut_wp1}
xcut2_a   cut1_a     cut2_a     vdd vss holdwell_inverter wn={cut_wn2} wp={cut_wp2}
xcut3_a   cut2_a     cut_a      vdd vss holdwell_inverter wn={cut_wn3} wp={cut_wp3} ng=2
cwire_cut_a   cut_a   vss 5f    $ wire estimate

* tg and tgb
xgap1_a   cutoff_a   tgoff_a    tgon_a      vdd vss holdwell_delay length={gap_tg} wn=3u wp=6u
xtg1_a    tgon_a     tg1_a      vdd vss holdwell_inverter wn={tg_wn1} wp={tg_wp1}
xtg2_a    tg1_a      tg_a       vdd vss holdwell_inverter wn={tg_wn2} wp={tg_wp2} ng=4
xtgb0_a   tgon_a     tgb0_a     vdd vss holdwell_inverter wn={tgb_wn0} wp={tgb_wp0}
xtgb1_a   tgb0_a     tgb1_a     vdd vss holdwell_inverter wn={tgb_wn1} wp={tgb_wp1}
xtgb2_a   tgb1_a     tgb_a      vdd vss holdwell_inverter wn={tgb_wn2} wp={tgb_wp2} ng=4
cwire_tg_a    tg_a    vss 10f   $ wire estimate
cwire_tgb_a   tgb_a   vss 10f   $ wire estimate

* aux and auxb
xgap2_a   tgoff_a    auxoff_a   auxon_a     vdd vss holdwell_delay length={gap_aux}
xaux1_a   auxon_a    aux1_a     vdd vss holdwell_inverter wn={aux_wn1} wp={aux_wp1}
xaux2_a   aux1_a     aux_a      vdd vss holdwell_inverter wn={aux_wn2} wp={aux_wp2}
xauxb0_a  auxon_a    auxb0_a    vdd vss holdwell_inverter wn={auxb_wn0} wp={auxb_wp0}
xauxb1_a  auxb0_a    auxb1_a    vdd vss holdwell_inverter wn={auxb_wn1} wp={auxb_wp1}
xauxb2_a  auxb1_a    auxb_a     vdd vss holdwell_inverter wn={auxb_wn2} wp={auxb_wp2}
cwire_aux_a   aux_a   vss 3f    $ wire estimate
cwire_auxb_a  auxb_a  vss 3f    $ wire estimate

* bot
* The bottom plates close one gap after M7 opens, so the bot NAND takes
* auxoff through one more gap.
xgap3_a   auxoff_a   auxlate_a  auxlate_n_a vdd vss holdwell_delay length={gap_bot}
xboton_a  en_a       auxlate_n_a boton_a    vdd vss holdwell_nand2
xbot1_a   boton_a    bot1_a     vdd vss holdwell_inverter wn={bot_wn1} wp={bot_wp1}
xbot2_a   bot1_a     bot_a      vdd vss holdwell_inverter wn={bot_wn2} wp={bot_wp2} ng=2
cwire_bot_a   bot_a   vss 5f    $ wire estimate

* mux
xgap4_a   boton_a    botlate_a  botlate_n_a vdd vss holdwell_delay length={gap_mux}
xmuxoff_a sample_n_b auxoff_a   botlate_a   muxoff_a vdd vss holdwell_nand3
xmux1_a   muxoff_a   mux1_a     vdd vss holdwell_inverter wn={mux_wn1} wp={mux_wp1}
xmux2_a   mux1_a     mux2_a     vdd vss holdwell_inverter wn={mux_wn2} wp={mux_wp2}
xmux3_a   mux2_a     mux_a      vdd vss holdwell_inverter wn={mux_wn3} wp={mux_wp3} ng=2
cwire_mux_a   mux_a   vss 5f    $ wire estimate

* -----------------------------------------------------------------------------
* Path B
* -----------------------------------------------------------------------------

* sampling edge
xsteer_b  clk_buf    en_b       sample_n_b  vdd vss holdwell_nand2 wn=4u wp=2u   $ fast fall on the clk edge
xcutoff_b sample_n_b hold_n_b   cutoff_b    vdd vss holdwell_nand2 wn=2u wp=4u   $ fast rise on the clk edge

* cut
xcut1_b   cutoff_b   cut1_b     vdd vss holdwell_inverter wn={cut_wn1} wp={cut_wp1}
xcut2_b   cut1_b     cut2_b     vdd vss holdwell_inverter wn={cut_wn2} wp={cut_wp2}
xcut3_b   cut2_b     cut_b      vdd vss holdwell_inverter wn={cut_wn3} wp={cut_wp3} ng=2
cwire_cut_b   cut_b   vss 5f    $ wire estimate

* tg and tgb
xgap1_b   cutoff_b   tgoff_b    tgon_b      vdd vss holdwell_delay length={gap_tg} wn=3u wp=6u
xtg1_b    tgon_b     tg1_b      vdd vss holdwell_inverter wn={tg_wn1} wp={tg_wp1}
xtg2_b    tg1_b      tg_b       vdd vss holdwell_inverter wn={tg_wn2} wp={tg_wp2} ng=4
xtgb0_b   tgon_b     tgb0_b     vdd vss holdwell_inverter wn={tgb_wn0} wp={tgb_wp0}
xtgb1_b   tgb0_b     tgb1_b     vdd vss holdwell_inverter wn={tgb_wn1} wp={tgb_wp1}
xtgb2_b   tgb1_b     tgb_b      vdd vss holdwell_inverter wn={tgb_wn2} wp={tgb_wp2} ng=4
cwire_tg_b    tg_b    vss 10f   $ wire estimate
cwire_tgb_b   tgb_b   vss 10f   $ wire estimate

* aux and auxb
xgap2_b   tgoff_b    auxoff_b   auxon_b     vdd vss holdwell_delay length={gap_aux}
xaux1_b   auxon_b    aux1_b     vdd vss holdwell_inverter wn={aux_wn1} wp={aux_wp1}
xaux2_b   aux1_b     aux_b      vdd vss holdwell_inverter wn={aux_wn2} wp={aux_wp2}
xauxb0_b  auxon_b    auxb0_b    vdd vss holdwell_inverter wn={auxb_wn0} wp={auxb_wp0}
xauxb1_b  auxb0_b    auxb1_b    vdd vss holdwell_inverter wn={auxb_wn1} wp={auxb_wp1}
xauxb2_b  auxb1_b    auxb_b     vdd vss holdwell_inverter wn={auxb_wn2} wp={auxb_wp2}
cwire_aux_b   aux_b   vss 3f    $ wire estimate
cwire_auxb_b  auxb_b  vss 3f    $ wire estimate

* bot
xgap3_b   auxoff_b   auxlate_b  auxlate_n_b vdd vss holdwell_delay length={gap_bot}
xboton_b  en_b       auxlate_n_b boton_b    vdd vss holdwell_nand2
xbot1_b   boton_b    bot1_b     vdd vss holdwell_inverter wn={bot_wn1} wp={bot_wp1}
xbot2_b   bot1_b     bot_b      vdd vss holdwell_inverter wn={bot_wn2} wp={bot_wp2} ng=2
cwire_bot_b   bot_b   vss 5f    $ wire estimate

* mux
xgap4_b   boton_b    botlate_b  botlate_n_b vdd vss holdwell_delay length={gap_mux}
xmuxoff_b sample_n_a auxoff_b   botlate_b   muxoff_b vdd vss holdwell_nand3
xmux1_b   muxoff_b   mux1_b     vdd vss holdwell_inverter wn={mux_wn1} wp={mux_wp1}
xmux2_b   mux1_b     mux2_b     vdd vss holdwell_inverter wn={mux_wn2} wp={mux_wp2}
xmux3_b   mux2_b     mux_b      vdd vss holdwell_inverter wn={mux_wn3} wp={mux_wp3} ng=2
cwire_mux_b   mux_b   vss 5f    $ wire estimate

.ends holdwell_clkgen
