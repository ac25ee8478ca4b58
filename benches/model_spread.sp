holdwell model_spread testbench

* -----------------------------------------------------------------------------
* model_spread.sp    Held offsets of both paths with kinds of device shifted
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* Zero differential input. The sfdr80 command puts each kind of matched device
* of one path's positive side behind a gate source and adds the .param lines
* shift_NAME, on_NAME, off_NAME and stop: each shifted slot moves one kind of
* path A by its kit sigma around path A's sample and, in the first three, one
* kind of path B around path B's sample a period later, each from the middle
* of the track before it to the middle of the next one. The first and last
* slots are nominal.
.param period  = 12.5n
.param release = 30n
.param edge    = 100p
.param delay   = 2n
.csparam finish = {stop}

.include $ROOT/benches/blocks.inc

* ---- supply and bias -----------------------------------------------------------
* As in the fixture of the row benches, including its start-up current.
vdd     vdd   0 {vdd}
ibias   ibias 0 pwl(0 200u 15n 200u 16n 20u)
vspeed  speed_src 0 {vdd}
rspeed  speed_src speed 1k

* ---- zero input, 50 ohm a side ----------------------------------------------------
vsigp   sigp 0 dc 0.8
vsign   sign 0 dc 0.8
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

.option method=trap reltol=1e-4 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Time steps come closer than eight digits of time can tell apart.
option numdgt=12
save v(clk) v(rst_n) v(path) v(voutp) v(voutn) v(xdut.topap) v(xdut.topan) v(xdut.cut_a)
+ v(xdut.xclkgen.sample_n_a) v(xdut.xclkgen.xphases_a.cutoff) v(xdut.xclkgen.xphases_a.cut1)
+ v(xdut.xclkgen.xphases_a.cut2)
* Steps of at most 12.5 ps, where halving moves the model by less than a
* tenth of the margin (CPU budget document, section 10). The edges set most
* steps, so this costs little more than the 50 ps cap that tstep gives.
tran 50p $&finish 0 12.5p uic
wrdata spread.txt v(clk) v(rst_n) v(path) v(voutp) v(voutn) v(xdut.topap) v(xdut.topan)
+ v(xdut.cut_a) v(xdut.xclkgen.sample_n_a) v(xdut.xclkgen.xphases_a.cutoff)
+ v(xdut.xclkgen.xphases_a.cut1) v(xdut.xclkgen.xphases_a.cut2)
.endc
.end
