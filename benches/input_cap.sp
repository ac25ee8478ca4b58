holdwell input_cap testbench

* -----------------------------------------------------------------------------
* input_cap.sp    Input capacitance in track at 1 MHz
* -----------------------------------------------------------------------------

* ---- method ----------------------------------------------------------------------
* The switch gates are held where the clock generator puts them while one path
* tracks and the other holds and drives the followers. Each input is driven
* through its own 50 ohm source, with vinn at 1.6 V minus the vinp level, so
* the common mode stays at 0.8 V. The capacitance is the imaginary part of the
* admittance at the vinp pin over 2 pi f. Single-ended, vinp alone is driven
* and vinn sees its source at AC ground. Differential, both are driven in
* antiphase and the current into vinp is taken over v(vinp) - v(vinn).
* The last half period of track, after bot opens for the pre-sample, is run
* once more at 0.8 V with path B tracking.

.include $ROOT/benches/blocks.inc

.param held_level = 0.9
.param on  = {vdd}
.param off = 0
.csparam supply={vdd}

* ---- supply, bias and source ------------------------------------------------------
vdd     vdd   0 {vdd}
ibias   ibias 0 20u
vspeed  speed 0 {on}
vsigp   sigp 0 dc 0.8 ac 1
vsign   sign 0 dc 0.8 ac 0
rsigp   sigp vinp 50
rsign   sign vinn 50

* ---- path A tracks, path B holds ---------------------------------------------------
vcuta   cut_a  0 {on}
vtga    tg_a   0 {on}
vtgba   tgb_a  0 {off}
vauxa   aux_a  0 {on}
vauxba  auxb_a 0 {off}
vbota   bot_a  0 {on}
vmuxa   mux_a  0 {off}
vcutb   cut_b  0 {off}
vtgb    tg_b   0 {off}
vtgbb   tgb_b  0 {on}
vauxb   aux_b  0 {off}
vauxbb  auxb_b 0 {on}
vbotb   bot_b  0 {on}
vmuxb   mux_b  0 {on}

* The holding path's top plates are tied to their held level through 1 Gohm,
* so that the operating point is defined. Both paths get the ties, so the
* swap of paths changes nothing else.
vheld   held 0 {held_level}
rtieap  held topap 1g
rtiean  held topan 1g
rtiebp  held topbp 1g
rtiebn  held topbn 1g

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
let omega = 2 * pi * 1e6
set on = "$&supply"
set worst_single = 0
set worst_diff = 0

* ---- tracking path, then input level ------------------------------------------------
foreach swap 0 1
  set path = a
  if $swap = 1
    set path = b
    alter vcuta dc = 0
    alter vtga dc = 0
    alter vtgba dc = $on
    alter vauxa dc = 0
    alter vauxba dc = $on
    alter vmuxa dc = $on
    alter vcutb dc = $on
    alter vtgb dc = $on
    alter vtgbb dc = 0
    alter vauxb dc = $on
    alter vauxbb dc = 0
    alter vmuxb dc = 0
  end
  echo "path $path tracking"
  echo "  vinp level (V)   single-ended (pF)   differential (pF)"

  foreach level 0.3 0.8 1.3
    let negative = 1.6 - $level
    alter vsigp dc = $level
    alter vsign dc = $&negative

    * vinp alone
    alter vsign acmag = 0
    ac lin 1 1meg 1meg
    let single_pf = 1e12 * imag(-i(vsigp) / v(vinp)) / omega
    set single = "$&single_pf"

    * antiphase
    alter vsign acmag = 1
    alter vsign acphase = 180
    ac lin 1 1meg 1meg
    let diff_pf = 1e12 * imag(-i(vsigp) / (v(vinp) - v(vinn))) / omega
    set diff = "$&diff_pf"
    alter vsign acphase = 0

    echo "  $level              $single            $diff"
    if $level = 0.8
      set single_{$path} = $single
      set diff_{$path} = $diff
    end
    if $single > $worst_single
      set worst_single = $single
    end
    if $diff > $worst_diff
      set worst_diff = $diff
    end
  end
end

* ---- pre-sample, path B -------------------------------------------------------------
alter vbotb dc = 0
alter vsigp dc = 0.8
alter vsign dc = 0.8
alter vsign acmag = 0
ac lin 1 1meg 1meg
let single_pf = 1e12 * imag(-i(vsigp) / v(vinp)) / omega
set single = "$&single_pf"
alter vsign acmag = 1
alter vsign acphase = 180
ac lin 1 1meg 1meg
let diff_pf = 1e12 * imag(-i(vsigp) / (v(vinp) - v(vinn))) / omega
echo "path b pre-sample, bot off"
echo "  0.8              $single            $&diff_pf"

echo "input_cap_pf = $single_a"
echo "input_cap_diff_pf = $diff_a"
echo "input_cap_b_pf = $single_b"
echo "input_cap_diff_b_pf = $diff_b"
echo "input_cap_max_pf = $worst_single"
echo "input_cap_diff_max_pf = $worst_diff"
echo "input_cap_presample_pf = $single"
echo "input_cap_diff_presample_pf = $&diff_pf"
.endc
.end
