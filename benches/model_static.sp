holdwell model_static testbench

* -----------------------------------------------------------------------------
* model_static.sp    Held levels, mux sharing and edges on a DC staircase
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* Nine differential levels from -1 V to 1 V, in an order that gives each mux
* closing a different step. Each level lasts three periods: its
* first two samples (one per path) track it for 9.5 ns and hold it undisturbed,
* while the third is held across the step to the next level. The steps come
* 3 ns after a sampling edge, once that path's TGs and M7 are open.
.param period  = 12.5n
.param release = 30n
.param edge    = 100p
.param delay   = 2n

.include $ROOT/benches/blocks.inc

* ---- supply and bias -----------------------------------------------------------
* As in the fixture of the row benches, including its start-up current.
vdd     vdd   0 {vdd}
ibias   ibias 0 pwl(0 200u 15n 200u 16n 20u)
vspeed  speed_src 0 {vdd}
rspeed  speed_src speed 1k

* ---- staircase, 50 ohm a side -----------------------------------------------------
* Levels 0, 0.75, -1, -0.25, 0.5, -0.75, 1, 0.25, -0.5 V differential; step i
* starts at 55 ns + 37.5 ns i and takes 1 ns. The first sample of a level goes
* to path A and B in turn, so each path meets steps of both signs, and each
* path holds all nine levels.
vsigp   sigp 0 pwl(0 0.8
+   92.5n 0.8     93.5n 1.175   130n 1.175   131n 0.3     167.5n 0.3    168.5n 0.675
+   205n 0.675    206n 1.05     242.5n 1.05  243.5n 0.425 280n 0.425    281n 1.3
+   317.5n 1.3    318.5n 0.925  355n 0.925   356n 0.55)
vsign   sign 0 pwl(0 0.8
+   92.5n 0.8     93.5n 0.425   130n 0.425   131n 1.3     167.5n 1.3    168.5n 0.925
+   205n 0.925    206n 0.55     242.5n 0.55  243.5n 1.175 280n 1.175    281n 0.3
+   317.5n 0.3    318.5n 0.675  355n 0.675   356n 1.05)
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
save v(clk) v(rst_n) v(path) v(vinp) v(vinn) v(voutp) v(voutn)
+ v(xdut.gp) v(xdut.gn) v(xdut.topap) v(xdut.topan) v(xdut.topbp) v(xdut.topbn)
+ v(xdut.mux_a) v(xdut.mux_b) v(xdut.cut_a) v(xdut.cut_b)
* Steps of at most 5 ps: halving 10 ps moved the model's SFDR by up to
* 2.3 dB, halving 5 ps by at most 0.6 dB, under a tenth of the sfdr_80
* margin (CPU budget document, section 10).
tran 50p 390n 0 5p uic
wrdata staircase.txt v(clk) v(rst_n) v(path) v(vinp) v(vinn) v(voutp) v(voutn)
+ v(xdut.gp) v(xdut.gn) v(xdut.topap) v(xdut.topan) v(xdut.topbp) v(xdut.topbn)
+ v(xdut.mux_a) v(xdut.mux_b) v(xdut.cut_a) v(xdut.cut_b)
.endc
.end
