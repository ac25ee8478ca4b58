holdwell startup testbench

* -----------------------------------------------------------------------------
* startup.sp    Follower bias start-up after power-up
* -----------------------------------------------------------------------------

* ---- method ----------------------------------------------------------------------
* vdd rises linearly from 0 V in 1 us, a typical supply ramp, with the 20 uA
* reference sink present from the start. The start-up time runs from vdd
* reaching 90 % of its value until the follower current (both sides, taken in
* the followers' drains) stays within 1 % of its value at the end of the run.
* Speed high is run first, then speed low. The same runs with a 10 ns ramp
* give the start-up from a hard supply step (startup_step_*).

.include $ROOT/benches/blocks.inc

.param ramp    = 1u
.param held    = 0.9
.param gate_r  = 200

* ---- supply and reference sink -----------------------------------------------------
* An ideal 20 uA source would pull ibias far below vss while the reference
* diode is still off, so the sink is given the compliance of a mirror output.
vdd     vdd   0 pwl(0 0 {ramp} {vdd})
bsink   ibias 0 i = 20u * (1 - exp(-max(v(ibias), 0) / 50m))

* speed tied to vdd for high, to vss for low
espeed  speed_src 0 vdd 0 1
rspeed  speed_src speed 1k

* ---- held buffer gates -----------------------------------------------------------
* The gates are held through 200 ohm, the on-resistance of the mux at tt,
* rather than through the mux itself, whose gate comes from the clock generator
* and would put its own power-up state into the figure.
vgate   held_src 0 {held}
rgatep  held_src gp {gate_r}
rgaten  held_src gn {gate_r}

* ---- blocks and SAR stand-in ---------------------------------------------------------
xbuffer gp gn voutp voutn follow vdd ibias vdd follow holdwell_buffer   $ equalise off
vfollow follow 0 0
xbias   ibias speed vdd 0 holdwell_bias
xloadp  voutp 0 cap_cmim w=25.8u l=25.8u
xloadn  voutn 0 cap_cmim w=25.8u l=25.8u

.option method=gear reltol=1e-4

.csparam supply={vdd}

.control
set num_threads=1
save v(vdd) i(vfollow) i(vdd)

* ---- both ramps, both speed modes -----------------------------------------------
foreach ramp 1u 10n
  alterparam ramp = $ramp
  reset
  if $ramp = 10n
    set prefix = startup_step
  else
    set prefix = startup
  end

  foreach level 1 0
    if $level = 1
      set mode = high
    else
      set mode = low
    end
    alter espeed gain = $level
    tran 1n 3u

    * final values over the last 200 ns
    meas tran follower avg i(vfollow) from=2.8u to=3u > /dev/null
    meas tran draw avg i(vdd) from=2.8u to=3u > /dev/null
    meas tran t90 when v(vdd)=$&supply*0.9 rise=1 > /dev/null

    * last time point outside the 1 % band
    let outside = abs(i(vfollow) - follower) gt 0.01*abs(follower)
    let latest = vecmax(time * outside)
    meas tran settled_vdd find v(vdd) at=$&latest > /dev/null
    let startup = 1e9 * (latest - t90)
    if startup < 0
      let startup = 0
    end

    let outside = abs(i(vdd) - draw) gt 0.01*abs(draw)
    let supply_startup = 1e9 * (vecmax(time * outside) - t90)
    let follower_ua = 1e6 * abs(follower)
    let draw_ua = 1e6 * abs(draw)
    echo "ramp $ramp, speed $mode: follower current $&follower_ua uA, supply current $&draw_ua uA"
    echo "ramp $ramp, speed $mode: supply current within 1 % from $&supply_startup ns after 90 % vdd"
    echo "{$prefix}_{$mode}_ns = $&startup"
    if $ramp = 1u
      echo "settled_vdd_{$mode}_v = $&settled_vdd"
    end
  end
end
.endc
.end
