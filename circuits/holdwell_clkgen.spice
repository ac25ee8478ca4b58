* -----------------------------------------------------------------------------
* holdwell_clkgen.spice    Six-phase ping-pong clock generator
* -----------------------------------------------------------------------------

.include cells/holdwell_inverter.spice
.include cells/holdwell_nand2.spice
.include cells/holdwell_nand3.spice
.include cells/holdwell_nor2.spice
.include cells/holdwell_latch_nor.spice
.include cells/holdwell_latch_nand.spice

* -----------------------------------------------------------------------------
* Phases of one path
* -----------------------------------------------------------------------------

* Both paths are instances of this subcircuit, so their chains are alike by
* construction. other_n is the other path's sample_n.
.subckt holdwell_phases clk_buf en hold_n other_n eq
+ sample_n tgon muxoff cut tg tgb aux auxb bot mux vdd vss

* ---- driver sizes ----------------------------------------------------------------
* Final stages are sized for about 100 ps edges into the switch gates named
* beside them (charge over a full swing at tt, wire estimate excluded).

.param cut_wn1=2u    cut_wp1=2u      $ skewed for the sampling edge
.param cut_wn2=2u    cut_wp2=8u      $ fast rise, so cut falls sharply
.param cut_wn3=8u    cut_wp3=10u     $ M0 gate, 36 fF, falls in about 50 ps

* The TG PMOS opens first. tgb takes two stages from tgoff and tg three, so
* tgb rises about 125 ps before tg falls at tt. The charge of the PMOS and of
* the NMOS dummies then settles through the NMOS before it opens, and the
* held gain moves by about 0.01 % per ps of that lead, where gates crossing
* together moved it by 0.05 % per ps and the chains' mismatch set the gain
* difference between the paths. A shorter lead lost HD3 at ss_hot and a
* longer one at ff_cold. Every stage after tgoff is four inverters in
* parallel, whose own length and threshold draws average, so the lead
* differs less between the paths.
.param tg_wn1=2.5u   tg_wp1=6u       $ four in parallel, fanout about 5 into the last stage
.param tg_wn2=12u    tg_wp2=33.5u    $ four in parallel, TG NMOS and dummy PMOS gates, about 370 fF

.param tgb_wn1=1.25u tgb_wp1=3.75u   $ four in parallel, sets the lead
.param tgb_wn2=9u    tgb_wp2=16.75u  $ four in parallel, TG PMOS and dummy NMOS gates, about 230 fF

* aux and auxb cross mid-supply together, with two and three stages.
.param aux_wn1=1.6u  aux_wp1=3.2u    $ slowed to match the auxb chain
.param aux_wn2=2u    aux_wp2=4u      $ M7 NMOS gates, about 28 fF
.param auxb_wn0=4u   auxb_wp0=8u     $ matching stage
.param auxb_wn1=3u   auxb_wp1=6u
.param auxb_wn2=2u   auxb_wp2=4u     $ M7 PMOS gates, about 12 fF

.param bot_wn1=3u    bot_wp1=6u      $ fanout about 5 into the last stage
.param bot_wn2=12u   bot_wp2=33u     $ M3 and M4 gates, about 110 fF

.param mux_wn1=1u    mux_wp1=4u      $ skewed for the turn-off edge, PMOS doubled for the NOR stack
.param mux_wn2=2u    mux_wp2=6u      $ fast rise, so mux falls at once
.param mux_wn3=6u    mux_wp3=10u     $ mux NMOS gate, 36 fF

* Each gap is one long-channel inverter of 0.6u and 1.2u, whose length sets
* the delay. The lengths are balanced so that the four edge-to-edge gaps of
* the sequence come out about equal at ss_hot and ff_cold. gap_tg was
* shortened from 1.1u with the reorder of the tg and tgb chains, the length
* of the attempts that met the rows at every corner; cut to TG open is now
* 448 ps at tt and 625 ps at ss_hot (clkgen, schematic).
.param gap_tg=1.0u   gap_aux=1.3u   gap_bot=1.2u   gap_mux=1.5u

* ---- sampling edge -----------------------------------------------------------------
xsteer    clk_buf    en         sample_n    vdd vss holdwell_nand2 wn=4u wp=2u   $ fast fall on the clk edge
xcutoff   sample_n   hold_n     cutoff      vdd vss holdwell_nand2 wn=2u wp=4u   $ fast rise on the clk edge

* ---- cut ---------------------------------------------------------------------------
xcut1     cutoff     cut1       vdd vss holdwell_inverter wn={cut_wn1} wp={cut_wp1}
xcut2     cut1       cut2       vdd vss holdwell_inverter wn={cut_wn2} wp={cut_wp2}
xcut3     cut2       cut        vdd vss holdwell_inverter wn={cut_wn3} wp={cut_wp3} ng=2
cwire_cut     cut     vss 5f    $ wire estimate

* ---- tg and tgb --------------------------------------------------------------------
xgap1     cutoff     slow1      vdd vss holdwell_inverter wn=0.6u wp=1.2u lengthn={gap_tg} lengthp={gap_tg}
xtgoff    slow1      tgoff      vdd vss holdwell_inverter wn=2u wp=4u   $ drives tgon, the first tgb stage and the mux NAND, about 30 um of gate
xtgona    tgoff      tgon       vdd vss holdwell_inverter wn=0.75u wp=1.5u   $ four in parallel, 3u/6u in all, the earlier tgon; 2u/4u cost SFDR
xtgonb    tgoff      tgon       vdd vss holdwell_inverter wn=0.75u wp=1.5u   $ as xtgona
xtgonc    tgoff      tgon       vdd vss holdwell_inverter wn=0.75u wp=1.5u   $ as xtgona
xtgond    tgoff      tgon       vdd vss holdwell_inverter wn=0.75u wp=1.5u   $ as xtgona
xtg1a     tgon       tg1        vdd vss holdwell_inverter wn={tg_wn1} wp={tg_wp1}
xtg1b     tgon       tg1        vdd vss holdwell_inverter wn={tg_wn1} wp={tg_wp1}   $ as xtg1a
xtg1c     tgon       tg1        vdd vss holdwell_inverter wn={tg_wn1} wp={tg_wp1}   $ as xtg1a
xtg1d     tgon       tg1        vdd vss holdwell_inverter wn={tg_wn1} wp={tg_wp1}   $ as xtg1a
xtg2a     tg1        tg         vdd vss holdwell_inverter wn={tg_wn2} wp={tg_wp2}
xtg2b     tg1        tg         vdd vss holdwell_inverter wn={tg_wn2} wp={tg_wp2}   $ as xtg2a
xtg2c     tg1        tg         vdd vss holdwell_inverter wn={tg_wn2} wp={tg_wp2}   $ as xtg2a
xtg2d     tg1        tg         vdd vss holdwell_inverter wn={tg_wn2} wp={tg_wp2}   $ as xtg2a
xtgb1a    tgoff      tgb1       vdd vss holdwell_inverter wn={tgb_wn1} wp={tgb_wp1}
xtgb1b    tgoff      tgb1       vdd vss holdwell_inverter wn={tgb_wn1} wp={tgb_wp1}   $ as xtgb1a
xtgb1c    tgoff      tgb1       vdd vss holdwell_inverter wn={tgb_wn1} wp={tgb_wp1}   $ as xtgb1a
xtgb1d    tgoff      tgb1       vdd vss holdwell_inverter wn={tgb_wn1} wp={tgb_wp1}   $ as xtgb1a
xtgb2a    tgb1       tgb        vdd vss holdwell_inverter wn={tgb_wn2} wp={tgb_wp2}
xtgb2b    tgb1       tgb        vdd vss holdwell_inverter wn={tgb_wn2} wp={tgb_wp2}   $ as xtgb2a
xtgb2c    tgb1       tgb        vdd vss holdwell_inverter wn={tgb_wn2} wp={tgb_wp2}   $ as xtgb2a
xtgb2d    tgb1       tgb        vdd vss holdwell_inverter wn={tgb_wn2} wp={tgb_wp2}   $ as xtgb2a
cwire_tg      tg      vss 10f   $ wire estimate
cwire_tgb     tgb     vss 10f   $ wire estimate

* ---- aux and auxb ------------------------------------------------------------------
xgap2     tgon       slow2      vdd vss holdwell_inverter wn=0.6u wp=1.2u lengthn={gap_aux} lengthp={gap_aux}
xauxon    slow2      auxon      vdd vss holdwell_inverter wn=1u wp=2u
xaux1     auxon      aux1       vdd vss holdwell_inverter wn={aux_wn1} wp={aux_wp1}
xaux2     aux1       aux        vdd vss holdwell_inverter wn={aux_wn2} wp={aux_wp2}
xauxb0    auxon      auxb0      vdd vss holdwell_inverter wn={auxb_wn0} wp={auxb_wp0}
xauxb1    auxb0      auxb1      vdd vss holdwell_inverter wn={auxb_wn1} wp={auxb_wp1}
xauxb2    auxb1      auxb       vdd vss holdwell_inverter wn={auxb_wn2} wp={auxb_wp2}
cwire_aux     aux     vss 3f    $ wire estimate
cwire_auxb    auxb    vss 3f    $ wire estimate

* ---- bot ---------------------------------------------------------------------------
xgap3     slow2      slow3      vdd vss holdwell_inverter wn=0.6u wp=1.2u lengthn={gap_bot} lengthp={gap_bot}
xboton    en         slow3      boton       vdd vss holdwell_nand2
xbot1     boton      bot1       vdd vss holdwell_inverter wn={bot_wn1} wp={bot_wp1}
xbot2     bot1       bot        vdd vss holdwell_inverter wn={bot_wn2} wp={bot_wp2} ng=2
cwire_bot     bot     vss 5f    $ wire estimate

* ---- mux ---------------------------------------------------------------------------
* tgoff keeps the mux off once the path returns to track, after the other
* path's clock pulse has ended. The NOR with eq holds the mux off until the
* equalise switches are off, because a mux that closes onto shorted buffer
* gates loses part of its sample.
xgap4     slow3      slow4      vdd vss holdwell_inverter wn=0.6u wp=1.2u lengthn={gap_mux} lengthp={gap_mux}
xmuxoff   other_n    tgoff      slow4       muxoff   vdd vss holdwell_nand3
xmux1     muxoff     eq         mux1        vdd vss holdwell_nor2 wn={mux_wn1} wp={mux_wp1}
xmux2     mux1       mux2       vdd vss holdwell_inverter wn={mux_wn2} wp={mux_wp2}
xmux3     mux2       mux        vdd vss holdwell_inverter wn={mux_wn3} wp={mux_wp3} ng=2
cwire_mux     mux     vss 5f    $ wire estimate

.ends holdwell_phases

* -----------------------------------------------------------------------------
* Clock generator
* -----------------------------------------------------------------------------

.subckt holdwell_clkgen clk rst_n path cut_a tg_a tgb_a aux_a auxb_a bot_a mux_a
+ cut_b tg_b tgb_b aux_b auxb_b bot_b mux_b eq eqb vdd vss

* ---- clock and reset ---------------------------------------------------------------
xclk1     clk        clk_n      vdd vss holdwell_inverter wn=2u wp=4u   $ small load on the 50 ohm clock line
xclk2     clk_n      clk_buf    vdd vss holdwell_inverter wn=4u wp=8u   $ both steering NANDs and one inverter
xclk3     clk_buf    clk_ff     vdd vss holdwell_inverter wn=1u wp=2u   $ four latch gates and one inverter
xclk4     clk_ff     clk_late   vdd vss holdwell_inverter wn=1u wp=2u   $ four latch gates

xrst      rst_n      rst_b      vdd vss holdwell_inverter wn=1u wp=2u   $ minimum, static

* run synchroniser, a flip-flop on the falling clk edge
xrelease  rst_b      clk_late   clk_ff    rst_b  released vdd vss holdwell_latch_nor   $ default sizes, off the sampling path
xrun      released   clk_ff     clk_late  rst_n  run_n    vdd vss holdwell_latch_nand

* path select
* The select latch copies the hold latch while clk is low, so the path that
* did not sample last takes the next edge, and path A takes the first.
xsel      hold_n_a   clk_ff     clk_late  run_n  en_b     vdd vss holdwell_latch_nor
xen_a     en_b       run_n      en_a      vdd vss holdwell_nor2

* ---- hold latch --------------------------------------------------------------------
* Released together with set and clear both high, the latch would resolve on
* its own and send a path to hold without a sampling edge. So hold_n_a is
* released at the first sampling edge, which path A takes, and hold_n_b one
* gap later, once hold_n_a is low. The forces come from clk and run only,
* because a force taken from the tgon signals closes a loop that the DC
* solver cannot settle.
* The long-channel NOR of xarm delays the first release until the select
* latch has closed on the same clk edge, or the select would change while
* clk is high and both paths would sample.
xarm      run_n      clk_late   clk_ff    run_n  armed    vdd vss holdwell_latch_nor length=0.9u   $ slow output, the select latch closes first
xforce1   armed      armed_n    vdd vss holdwell_inverter wn=0.6u wp=1.2u lengthn=1.3u lengthp=1.3u   $ one aux gap, gap_aux of the phases
xforce2   armed_n    armed_late vdd vss holdwell_inverter wn=1u wp=2u

xhold_a   tgon_b     armed      hold_n_b   hold_n_a  vdd vss holdwell_nand3 wn=2u wp=1u   $ fast fall into hold, light load on tgon
xhold_b   tgon_a     armed_late hold_n_a   hold_n_b  vdd vss holdwell_nand3 wn=2u wp=1u   $ fast fall into hold, light load on tgon

xpath     hold_n_b   path       vdd vss holdwell_inverter wn=2u wp=4u   $ a few logic gates outside
cwire_path  path   vss 5f   $ wire estimate

* ---- paths -------------------------------------------------------------------------
xphases_a clk_buf en_a hold_n_a sample_n_b eq
+ sample_n_a tgon_a muxoff_a cut_a tg_a tgb_a aux_a auxb_a bot_a mux_a vdd vss holdwell_phases
xphases_b clk_buf en_b hold_n_b sample_n_a eq
+ sample_n_b tgon_b muxoff_b cut_b tg_b tgb_b aux_b auxb_b bot_b mux_b vdd vss holdwell_phases

* ---- equalise ----------------------------------------------------------------------
* eq shorts the buffer gates and outputs while both muxes are off. It starts
* once both mux gates are low and ends as soon as either path asks for its
* mux, which then waits for eq in its own NOR.
xidle     mux_a      mux_b      idle        vdd vss holdwell_nor2
xeqb      idle       muxoff_a   muxoff_b    eqb vdd vss holdwell_nand3 wn=3u wp=6u   $ fast rise, so the mux is not held back long
xeq       eqb        eq         vdd vss holdwell_inverter wn=2u wp=4u   $ equalise NMOS gates and both mux NORs, about 40 fF
cwire_eq      eq      vss 5f    $ wire estimate
cwire_eqb     eqb     vss 5f    $ wire estimate

.ends holdwell_clkgen
