holdwell model_spread_level testbench

* -----------------------------------------------------------------------------
* model_spread_level.sp    Held swing and cut edges with devices shifted
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* A differential input of level about the common mode, whose sign follows
* .param polarity. The sfdr80 command runs the deck once at polarity 1 and
* once at -1, names each record after its run in place of spread_level.txt,
* and adds the .param lines polarity, shift_NAME, on_NAME, off_NAME and stop.
* Each shifted slot moves one device of path A and, in most slots, one of
* path B by its kit sigma, as in model_spread.sp: the phase-driver devices of
* each path's own copy of holdwell_phases and three kinds of the core.
.param period  = 12.5n
.param release = 30n
.param edge    = 100p
.param delay   = 2n
.param common  = 0.8
.param level   = 0.8
.csparam finish = {stop}

.include $ROOT/benches/blocks.inc

* ---- supply and bias -----------------------------------------------------------
* As in the fixture of the row benches, including its start-up current.
vdd     vdd   0 {vdd}
ibias   ibias 0 pwl(0 200u 15n 200u 16n 20u)
vspeed  speed_src 0 {vdd}
rspeed  speed_src speed 1k

* ---- differential input, 50 ohm a side --------------------------------------------
vsigp   sigp 0 dc {common+polarity*level/2}
vsign   sign 0 dc {common-polarity*level/2}
rsigp   sigp vinp 50
rsign   sign vinn 50

* ---- clock and reset -------------------------------------------------------------
vclk    clk_src 0 pulse(0 {vdd} {delay} {edge} {edge} {period/2-edge} {period})
rclk    clk_src clk 50
vrst    rst_src 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rrst    rst_src rst_n 50

* ---- device under test and SAR stand-in -------------------------------------------
xdut    vinp vinn voutp voutn clk rst_n speed ibias path vdd 0 holdwell
xloadp  voutp 0 cap_cmim w=25.8u l=25.8u
xloadn  voutn 0 cap_cmim w=25.8u l=25.8u

* At reltol 1e-4 a held output of path B moved by 0.19 mV, about 120 ppm of
* the swing, from one slot to the next with nothing shifted, some three times
* the largest gain share. The deck takes 1e-5, at about twice the CPU time.
.option method=trap reltol=1e-5 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Time steps come closer than eight digits of time can tell apart.
option numdgt=12
save v(clk) v(rst_n) v(path) v(voutp) v(voutn) v(xdut.cut_a) v(xdut.cut_b)
* Steps of at most 12.5 ps, where halving moves the model by less than a
* tenth of the margin (CPU budget document, section 10). The edges set most
* steps, so this costs little more than the 50 ps cap that tstep gives.
tran 50p $&finish 0 12.5p uic
wrdata spread_level.txt v(clk) v(rst_n) v(path) v(voutp) v(voutn) v(xdut.cut_a)
+ v(xdut.cut_b)
.endc
.end
