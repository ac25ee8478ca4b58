holdwell reset testbench

* -----------------------------------------------------------------------------
* reset.sp    Whole-cell power-up, reset release and first samples
* -----------------------------------------------------------------------------

* ---- method ----------------------------------------------------------------------
* The whole cell is powered up as a SAR converter would do it: vdd ramps from
* 0 V in 1 us with the 20 uA reference sink present from the start, the clock
* and rst_n swing with vdd, and rst_n is released 100 ns after vdd is at its
* value. The input holds 0.9 V differential throughout. Sample 0 is the one
* path A takes first after the release. Each held sample is read 0.5 ns
* before the next rising clk edge and compared with the last sample of the
* same path, so a sample's error is its departure from the settled value of
* its own path. Speed high is run first, then speed low.

.include $ROOT/benches/blocks.inc

.param ramp     = 1u
.param release  = {ramp + 100n}
.param edge     = 100p
.param delay    = 2n
.param common   = 0.8
.param level    = 0.9
.param period   = 12.5n
.param count    = 16

* ---- supply and reference sink -----------------------------------------------------
* The sink has the compliance of a mirror output, as in the startup bench.
vdd     vdd   0 pwl(0 0 {ramp} {vdd})
bsink   ibias 0 i = 20u * (1 - exp(-max(v(ibias), 0) / 50m))
espeed  speed_src 0 vdd 0 1
rspeed  speed_src speed 1k

* ---- clock and reset follow vdd ----------------------------------------------------------
vunit   clk_unit 0 pulse(0 1 {delay} {edge} {edge} {period/2-edge} {period})
bclk    clk_src 0 v = v(vdd) * v(clk_unit)
rclk    clk_src clk 50
vrunit  rst_unit 0 pwl(0 0 {release} 0 {release+edge} 1)
brst    rst_src 0 v = v(vdd) * v(rst_unit)
rrst    rst_src rst_n 50

* ---- input, 50 ohm a side ------------------------------------------------------------
vsigp   sigp 0 {common + level/2}
vsign   sign 0 {common - level/2}
rsigp   sigp vinp 50
rsign   sign vinn 50

* ---- device under test and SAR stand-in -------------------------------------------
xdut    vinp vinn voutp voutn clk rst_n speed ibias path vdd 0 holdwell
xloadp  voutp 0 cap_cmim w=25.8u l=25.8u
xloadn  voutn 0 cap_cmim w=25.8u l=25.8u

.option method=trap reltol=1e-4 klu

.csparam start={delay}
.csparam free={release}
.csparam step={period}
.csparam samples={count}

.control
set num_threads=1
save v(vdd) v(voutp) v(voutn) v(ibias) v(path) i(vdd)

foreach high 1 0
  let period = step
  set mode = high
  if $high = 0
    set mode = low
    let period = 100e-9
    alterparam period = 100n
    reset
    * after the reset, which would undo it
    alter espeed gain = 0
  end
  * the release is taken on the next falling clk edge, and path A samples the
  * rising edge after it
  let fall = start + period / 2 + ceil((free - start - period / 2) / period) * period
  let edge0 = fall + period / 2
  let stop = edge0 + (samples + 1) * period
  tran 50p $&stop uic
  let differential = v(voutp) - v(voutn)

  * ibias pin and supply current in the last 25 ns of reset, and running
  let in_reset = free - 25e-9
  meas tran ibias_reset avg v(ibias) from=$&in_reset to=$&free > /dev/null
  meas tran draw_reset avg i(vdd) from=$&in_reset to=$&free > /dev/null
  let late = stop - 2 * period
  meas tran ibias_run avg v(ibias) from=$&late to=$&stop > /dev/null
  meas tran draw_run avg i(vdd) from=$&late to=$&stop > /dev/null
  let draw_reset_ua = -1e6 * draw_reset
  let draw_run_ua = -1e6 * draw_run
  echo "ibias_reset_{$mode}_v = $&ibias_reset"
  echo "ibias_{$mode}_v = $&ibias_run"
  echo "supply_reset_{$mode}_ua = $&draw_reset_ua"
  echo "supply_{$mode}_ua = $&draw_run_ua"

  * held samples, each against the last of its own path
  let held = vector(samples)
  let index = 0
  while index < samples
    let at = edge0 + (index + 1) * period - 0.5e-9
    meas tran sample find differential at=$&at > /dev/null
    let held[index] = sample
    let index = index + 1
  end
  let invalid = 0
  let index = 0
  while index < samples - 2
    let last = samples - 2 + (index % 2)
    let error_mv = 1e3 * (held[index] - held[last])
    echo "sample $&index after release ($mode): $&error_mv mV"
    if abs(error_mv) > 0.98
      let invalid = index + 1
    end
    if index = 0
      echo "first_error_{$mode}_mv = $&error_mv"
    end
    let index = index + 1
  end
  echo "invalid_samples_{$mode} = $&invalid"
end
.endc
.end
