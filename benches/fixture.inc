* -----------------------------------------------------------------------------
* fixture.inc    Source, clock, bias and load around holdwell
* -----------------------------------------------------------------------------
* The deck sets period, speed_level and release, includes this file, then
* includes its stimulus (tone.inc, or sources of its own). Clock edges are at
* delay + k period.
* Decks run their transient from power-up (tran ... uic) with reset asserted,
* because ngspice finds no DC solution for the whole cell. Reset sets every
* latch and flip-flop long before it is released.

.include $ROOT/benches/blocks.inc

.param edge     = 100p
.param delay    = 2n
.param common   = 0.8

* ---- supply and bias -----------------------------------------------------------
vdd     vdd   0 {vdd}
* The mirror gates start at vdd from power-up and hold about 5 pF, which
* 20 uA alone would take some 200 ns to pull down at ss_cold. The bench draws
* 200 uA for the first 15 ns to bring the bias up before reset is released.
ibias   ibias 0 pwl(0 200u 15n 200u 16n 20u)
vspeed  speed_src 0 {speed_level}
rspeed  speed_src speed 1k

* ---- differential input, 50 ohm a side -----------------------------------------
* The deck places the sources vsigp and vsign on sigp and sign.
rsigp   sigp vinp 50
rsign   sign vinn 50

* ---- clock and reset -------------------------------------------------------------
* rst_n is released in the middle of a clock-high phase, the case where a
* release on the wrong edge would hand the first sample to path B.
vclk    clk_src 0 pulse(0 {vdd} {delay} {edge} {edge} {period/2-edge} {period})
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rrst    rst_src rst_n 50

* ---- device under test and SAR stand-in -------------------------------------------
xdut    vinp vinn voutp voutn clk rst_n speed ibias path vdd 0 holdwell
xloadp  voutp 0 cap_cmim w=25.8u l=25.8u
xloadn  voutn 0 cap_cmim w=25.8u l=25.8u

* KLU is set here, in the transient decks only, because it breaks .noise.
.option method=trap reltol=1e-4 klu
