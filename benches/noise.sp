holdwell noise testbench

* -----------------------------------------------------------------------------
* noise.sp    Held-output noise estimate from .noise and kT/C
* -----------------------------------------------------------------------------

* ---- method ----------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the held noise is an estimate.
* The sampled part is 2kT/Ch, the charge noise that the cut-off switch freezes
* on the series pair of hold capacitors, with Ch read off a replica of one side
* at this corner. The hold part comes from .noise on the leaf blocks with the
* switch gates held where the clock generator puts them while path A drives
* the followers, and each top plate tied to its held level through 1 Gohm so
* that the operating point is defined. The track-state noise on the top plates
* is printed too. It overstates the frozen charge, because above the RC corner
* of the tracking loop it holds switch noise across the small top-plate
* parasitic that never reaches the hold capacitors. Both speed modes are run and
* the larger total is reported, with the buffer gain taken as 1.

.include $ROOT/benches/blocks.inc

.param held_level = 0.9
.param on  = {vdd}
.param off = 0

* ---- supply, bias and source ------------------------------------------------------
vdd     vdd   0 {vdd}
ibias   ibias 0 20u
vspeed  speed 0 {on}
vsigp   sigp 0 dc 0.8 ac 1
vsign   sign 0 dc 0.8
rsigp   sigp vinp 50
rsign   sign vinn 50

* ---- path A holds, path B tracks ---------------------------------------------------
vcuta   cut_a  0 {off}
vtga    tg_a   0 {off}
vtgba   tgb_a  0 {on}
vauxa   aux_a  0 {off}
vauxba  auxb_a 0 {on}
vbota   bot_a  0 {on}
vmuxa   mux_a  0 {on}
vcutb   cut_b  0 {on}
vtgb    tg_b   0 {on}
vtgbb   tgb_b  0 {off}
vauxb   aux_b  0 {on}
vauxbb  auxb_b 0 {off}
vbotb   bot_b  0 {on}
vmuxb   mux_b  0 {off}
vheld   held 0 {held_level}
rtiep   held topap 1g
rtien   held topan 1g

* ---- hold capacitor replica and temperature ------------------------------------------
vcap    capsrc 0 dc 0 ac 1
xch1    capsrc 0 cap_cmim w=12.86u l=12.86u
xch2    capsrc 0 cap_cmim w=12.86u l=12.86u
xch3    capsrc 0 cap_cmim w=12.86u l=12.86u
xch4    capsrc 0 cap_cmim w=12.86u l=12.86u
bkelvin kelvin 0 v = temper + 273.15
rkelvin kelvin 0 1meg

* ---- blocks ---------------------------------------------------------------------------
xcore   vinp vinn topap topan cut_a tg_a tgb_a aux_a auxb_a bot_a
+       topbp topbn cut_b tg_b tgb_b aux_b auxb_b bot_b vdd 0 holdwell_core
xmux    topap topan topbp topbn mux_a mux_b gp gn 0 holdwell_mux
xbuffer gp gn voutp voutn 0 vdd ibias vdd 0 holdwell_buffer   $ equalise off
xbias   ibias speed vdd 0 holdwell_bias
xloadp  voutp 0 cap_cmim w=25.8u l=25.8u
xloadn  voutn 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
op
let vsup = v(vdd)
set on = "$&vsup"
ac lin 1 1meg 1meg
let hold_cap = mag(i(vcap)) / (2 * pi * 1e6)
setplot op1
let sampled = sqrt(2 * 1.380649e-23 * v(kelvin) / ac1.hold_cap)
set sampled = "$&sampled"
echo "hold capacitor $&ac1.hold_cap F, sampled 2kT/Ch $sampled V rms"
set worst = 0

* ---- both speed modes ---------------------------------------------------------------
foreach level 1 0
  if $level = 0
    alter vspeed dc = 0
  end

  * hold: follower, mux and bottom-plate switch noise at the output
  alter vcuta dc = 0
  alter vtga dc = 0
  alter vtgba dc = $on
  alter vauxa dc = 0
  alter vauxba dc = $on
  alter vmuxa dc = $on
  noise v(voutp,voutn) vsigp dec 20 10k 100g
  set hold = "$&onoise_total"

  * track: top-plate noise while path A follows the input, printed only
  alter vcuta dc = $on
  alter vtga dc = $on
  alter vtgba dc = 0
  alter vauxa dc = $on
  alter vauxba dc = 0
  alter vmuxa dc = 0
  noise v(topap,topan) vsigp dec 20 10k 100g
  set track = "$&onoise_total"

  let total = 1e6 * sqrt($hold^2 + $sampled^2)
  echo "speed $level: hold $hold V rms, track top plates $track V rms, held $&total uV rms"
  if total > $worst
    set worst = "$&total"
  end
end
echo "held_noise_uv = $worst"
.endc
.end
