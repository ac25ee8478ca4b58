* holdwell_clkgen testbench

* -----------------------------------------------------------------------------
* clkgen.sp    Clock generator timing and power testbench
* -----------------------------------------------------------------------------

.param period=12.5n
.param release={2.75*period}
.csparam period={period}
.csparam release={release}
.csparam supply={vdd}

.option method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Supplies and stimulus
* -----------------------------------------------------------------------------

vdd   vdd    0 {vdd}
vwell well   0 {vdd}
vcm   cm     0 0.8
vocm  ocm    0 1.6

* clk rises at (k + 0.5) periods, rst_n is released while clk is high
vclk  clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk  clk_source clk 50
vrst  rst_source 0 pwl(0 0 {release} 0 {release+200p} {vdd})
rrst  rst_source rst_n 1k

xdut clk rst_n path cut_a tg_a tgb_a aux_a auxb_a bot_a mux_a
+ cut_b tg_b tgb_b aux_b auxb_b bot_b mux_b eq eqb vdd 0 holdwell_clkgen

* -----------------------------------------------------------------------------
* Switch gate loads
* -----------------------------------------------------------------------------

* The switch channels sit at the input common mode, and those of the output
* equalise gate at the output common mode, so each gate sees its in-circuit
* capacitance. Wells have their own source to keep vdd's current to the block
* alone.

xcut_a   cm cut_a  cm 0    sg13_hv_nmos w=20u l=0.45u
xtg1_a   cm tg_a   cm 0    sg13_hv_nmos w=80u l=0.45u
xtg2_a   cm tg_a   cm 0    sg13_hv_nmos w=80u l=0.45u
xtg3_a   cm tg_a   cm well sg13_hv_pmos w=12u l=0.4u
xtg4_a   cm tg_a   cm well sg13_hv_pmos w=12u l=0.4u
xtgb1_a  cm tgb_a  cm well sg13_hv_pmos w=24u l=0.4u
xtgb2_a  cm tgb_a  cm well sg13_hv_pmos w=24u l=0.4u
xtgb3_a  cm tgb_a  cm 0    sg13_hv_nmos w=40u l=0.45u
xtgb4_a  cm tgb_a  cm 0    sg13_hv_nmos w=40u l=0.45u
xaux_a   cm aux_a  cm 0    sg13_hv_nmos w=16u l=0.45u
xauxb_a  cm auxb_a cm well sg13_hv_pmos w=16u l=0.4u
xbot_a   cm bot_a  cm 0    sg13_hv_nmos w=60u l=0.45u
xmux_a   cm mux_a  cm 0    sg13_hv_nmos w=20u l=0.45u

xcut_b   cm cut_b  cm 0    sg13_hv_nmos w=20u l=0.45u
xtg1_b   cm tg_b   cm 0    sg13_hv_nmos w=80u l=0.45u
xtg2_b   cm tg_b   cm 0    sg13_hv_nmos w=80u l=0.45u
xtg3_b   cm tg_b   cm well sg13_hv_pmos w=12u l=0.4u
xtg4_b   cm tg_b   cm well sg13_hv_pmos w=12u l=0.4u
xtgb1_b  cm tgb_b  cm well sg13_hv_pmos w=24u l=0.4u
xtgb2_b  cm tgb_b  cm well sg13_hv_pmos w=24u l=0.4u
xtgb3_b  cm tgb_b  cm 0    sg13_hv_nmos w=40u l=0.45u
xtgb4_b  cm tgb_b  cm 0    sg13_hv_nmos w=40u l=0.45u
xaux_b   cm aux_b  cm 0    sg13_hv_nmos w=16u l=0.45u
xauxb_b  cm auxb_b cm well sg13_hv_pmos w=16u l=0.4u
xbot_b   cm bot_b  cm 0    sg13_hv_nmos w=60u l=0.45u
xmux_b   cm mux_b  cm 0    sg13_hv_nmos w=20u l=0.45u

xeqg     cm  eq    cm  0    sg13_hv_nmos w=4u  l=0.45u
xeqn     ocm eq    ocm 0    sg13_hv_nmos w=10u l=0.45u
xeqp     ocm eqb   ocm well sg13_hv_pmos w=20u l=0.4u

xpath_n  cm path   cm 0    sg13_hv_nmos w=2u  l=0.45u
xpath_p  cm path   cm well sg13_hv_pmos w=4u  l=0.4u

.control
set num_threads=1
save v(clk) v(path) i(vdd)
+ v(xdut.hold_n_a) v(xdut.hold_n_b) v(xdut.xphases_a.tgoff) v(xdut.xphases_b.tgoff)
+ v(cut_a) v(tg_a) v(tgb_a) v(aux_a) v(auxb_a) v(bot_a) v(mux_a)
+ v(cut_b) v(tg_b) v(tgb_b) v(aux_b) v(auxb_b) v(bot_b) v(mux_b) v(eq) v(eqb)

* From power-up, as in the whole-cell benches: with four inverters in
* parallel in each tg and tgb stage the operating point failed at ff_cold
* in every stepping method. Reset holds every latch until release.
let samples = 10
let tstop = (samples + 3)*period
tran 5p $&tstop 0 20p uic

* thresholds: rail fractions, and the switch points of an NMOS with a 0.3 V
* input and of a PMOS with a 1.3 V input
let lo  = 0.1*supply
let mid = 0.5*supply
let hi  = 0.9*supply
let non = 1.0
let pon = 0.6

let errors      = 0
let gap_worst   = 1
let gap_tg      = 1
let gap_tgb     = 1
let gap_cut_tg  = 1
let gap_tg_aux  = 1
let gap_aux_bot = 1
let gap_bot_mux = 1
let gap_mux_mux = 1
let edge_cut    = 0
let edge_tg     = 0
let edge_tgb    = 0
let edge_aux    = 0
let edge_auxb   = 0
let edge_bot    = 0
let edge_mux    = 0
let edge_back   = 0
let delay_a     = 0
let delay_b     = 0
let hold_late   = 0
let tg_skew     = 0
let aux_skew    = 0
let mux_late    = 0
let eq_after    = 1
let eq_before   = 1
let eq_window   = 1

* states during reset
let probe = release - 1n
let reset_ok = 1
foreach side a b
  foreach node cut tg aux bot
    let level = -100
    meas tran level find v({$node}_$side) at=$&probe > /dev/null
    let errors = errors + (level lt -10)
    if level lt hi
      let reset_ok = 0
    end
  end
  foreach node tgb auxb mux
    let level = -100
    meas tran level find v({$node}_$side) at=$&probe > /dev/null
    let errors = errors + (level lt -10)
    if level gt lo
      let reset_ok = 0
    end
  end
end

* first sampling edge after release
let event = -1
meas tran event when v(cut_a)=$&mid fall=1 from=$&release > /dev/null
let first_a = event
let event = -1
meas tran event when v(cut_b)=$&mid fall=1 from=$&release > /dev/null
let first_b = event
if first_a lt 0 or first_b lt 0
  echo "ERROR: no sampling edge after release"
  let errors = errors + 1
end
let first_path_a = first_a lt first_b

* the equalise switches are on during reset
let level = -100
meas tran level find v(eq) at=$&probe > /dev/null
let errors = errors + (level lt -10)
if level lt hi
  let reset_ok = 0
end
let level = -100
meas tran level find v(eqb) at=$&probe > /dev/null
let errors = errors + (level lt -10)
if level gt lo
  let reset_ok = 0
end

* -----------------------------------------------------------------------------
* Sampling edges
* -----------------------------------------------------------------------------

* Sample k is taken at the clk edge (k + 2.5) periods in, alternately by
* path A (odd k) and path B. Path x samples while path y returns to track.
let k = 0
while k lt samples
  let k = k + 1
  let odd = k - 2*floor(k/2)
  if odd gt 0
    set x = a
    set y = b
  else
    set x = b
    set y = a
  end
  let edge = (k + 2.5)*period
  let window_start = edge - period/4
  let window_end = edge + 3*period/4
  let before = edge - 3*period/4
  let missing = 0

  let event = -1
  meas tran event when v(clk)=$&mid rise=1 from=$&window_start to=$&window_end > /dev/null
  let missing = missing + (event lt 0)
  let clk_mid = event
  let event = -1
  meas tran event when v(cut_{$x})=$&mid fall=1 from=$&window_start to=$&window_end > /dev/null
  let missing = missing + (event lt 0)
  let cut_mid = event

  * switch gates of path x falling after the edge
  foreach node cut tg aux
    let event = -1
    meas tran event when v({$node}_{$x})=$&hi fall=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let {$node}_start = event
    let event = -1
    meas tran event when v({$node}_{$x})=$&lo fall=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let {$node}_end = event
  end

  * switch gates of path x rising after the edge
  foreach node tgb auxb bot mux
    let event = -1
    meas tran event when v({$node}_{$x})=$&lo rise=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let {$node}_start = event
    let event = -1
    meas tran event when v({$node}_{$x})=$&hi rise=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let {$node}_end = event
  end

  * pre-sample bot edge of path x, half a period earlier
  let event = -1
  meas tran event when v(bot_{$x})=$&hi fall=1 from=$&before to=$&window_start > /dev/null
  let missing = missing + (event lt 0)
  let bot_early_start = event
  let event = -1
  meas tran event when v(bot_{$x})=$&lo fall=1 from=$&before to=$&window_start > /dev/null
  let missing = missing + (event lt 0)
  let bot_early_end = event

  * TG switch points of path x
  let event = -1
  meas tran event when v(tg_{$x})=$&non fall=1 from=$&window_start to=$&window_end > /dev/null
  let missing = missing + (event lt 0)
  let tg_open = event
  let event = -1
  meas tran event when v(tgb_{$x})=$&pon rise=1 from=$&window_start to=$&window_end > /dev/null
  let missing = missing + (event lt 0)
  let tgb_open = event

  * true and complement gates of path x cross mid-supply together
  let event = -1
  meas tran event when v(tg_{$x})=$&mid fall=1 from=$&window_start to=$&window_end > /dev/null
  let missing = missing + (event lt 0)
  let tg_mid = event
  let event = -1
  meas tran event when v(tgb_{$x})=$&mid rise=1 from=$&window_start to=$&window_end > /dev/null
  let missing = missing + (event lt 0)
  let skew_now = abs(event - tg_mid)
  let tg_skew = (tg_skew gt skew_now)*tg_skew + (tg_skew le skew_now)*skew_now
  let event = -1
  meas tran event when v(aux_{$x})=$&mid fall=1 from=$&window_start to=$&window_end > /dev/null
  let missing = missing + (event lt 0)
  let aux_mid = event
  let event = -1
  meas tran event when v(auxb_{$x})=$&mid rise=1 from=$&window_start to=$&window_end > /dev/null
  let missing = missing + (event lt 0)
  let skew_now = abs(event - aux_mid)
  let aux_skew = (aux_skew gt skew_now)*aux_skew + (aux_skew le skew_now)*skew_now

  * sequence of path x
  let tg_off_start = (tg_start lt tgb_start)*tg_start + (tg_start ge tgb_start)*tgb_start
  let tg_off_end = (tg_end gt tgb_end)*tg_end + (tg_end le tgb_end)*tgb_end
  let aux_off_start = (aux_start lt auxb_start)*aux_start + (aux_start ge auxb_start)*auxb_start
  let aux_off_end = (aux_end gt auxb_end)*aux_end + (aux_end le auxb_end)*auxb_end
  let gaps = vector(4)
  let gaps[0] = tg_off_start - cut_end
  let gaps[1] = aux_off_start - tg_off_end
  let gaps[2] = bot_start - aux_off_end
  let gaps[3] = mux_start - bot_end
  let gap_cut_tg = (gap_cut_tg lt gaps[0])*gap_cut_tg + (gap_cut_tg ge gaps[0])*gaps[0]
  let gap_tg_aux = (gap_tg_aux lt gaps[1])*gap_tg_aux + (gap_tg_aux ge gaps[1])*gaps[1]
  let gap_aux_bot = (gap_aux_bot lt gaps[2])*gap_aux_bot + (gap_aux_bot ge gaps[2])*gaps[2]
  let gap_bot_mux = (gap_bot_mux lt gaps[3])*gap_bot_mux + (gap_bot_mux ge gaps[3])*gaps[3]

  let edges = vector(7)
  let edges[0] = cut_end - cut_start
  let edges[1] = tg_end - tg_start
  let edges[2] = tgb_end - tgb_start
  let edges[3] = aux_end - aux_start
  let edges[4] = auxb_end - auxb_start
  let edges[5] = bot_end - bot_start
  let edges[6] = mux_end - mux_start
  let edges2 = bot_early_end - bot_early_start
  let edge_cut = (edge_cut gt edges[0])*edge_cut + (edge_cut le edges[0])*edges[0]
  let edge_tg = (edge_tg gt edges[1])*edge_tg + (edge_tg le edges[1])*edges[1]
  let edge_tgb = (edge_tgb gt edges[2])*edge_tgb + (edge_tgb le edges[2])*edges[2]
  let edge_aux = (edge_aux gt edges[3])*edge_aux + (edge_aux le edges[3])*edges[3]
  let edge_auxb = (edge_auxb gt edges[4])*edge_auxb + (edge_auxb le edges[4])*edges[4]
  let edge_bot = (edge_bot gt edges[5])*edge_bot + (edge_bot le edges[5])*edges[5]
  let edge_bot = (edge_bot gt edges2)*edge_bot + (edge_bot le edges2)*edges2
  let edge_mux = (edge_mux gt edges[6])*edge_mux + (edge_mux le edges[6])*edges[6]

  * the hold latch must take over before clk falls and ends the sample pulse
  let event = -1
  meas tran event when v(xdut.hold_n_{$x})=$&mid fall=1 from=$&window_start to=$&window_end > /dev/null
  let missing = missing + (event lt 0)
  let hold_after = event - clk_mid
  let hold_late = (hold_late gt hold_after)*hold_late + (hold_late le hold_after)*hold_after
  let mux_after = mux_end - clk_mid
  let mux_late = (mux_late gt mux_after)*mux_late + (mux_late le mux_after)*mux_after

  * skew from steady edges only, because the first edge meets path y tracking
  if k gt 2
    if odd gt 0
      let delay_a = delay_a + cut_mid - clk_mid
    else
      let delay_b = delay_b + cut_mid - clk_mid
    end
  end

  * path y returns to track, except after the first edge
  if k gt 1
    foreach node cut tg aux
      let event = -1
      meas tran event when v({$node}_{$y})=$&lo rise=1 from=$&window_start to=$&window_end > /dev/null
      let missing = missing + (event lt 0)
      let {$node}_back_start = event
      let event = -1
      meas tran event when v({$node}_{$y})=$&hi rise=1 from=$&window_start to=$&window_end > /dev/null
      let missing = missing + (event lt 0)
      let {$node}_back_end = event
    end
    foreach node tgb auxb mux
      let event = -1
      meas tran event when v({$node}_{$y})=$&hi fall=1 from=$&window_start to=$&window_end > /dev/null
      let missing = missing + (event lt 0)
      let {$node}_back_start = event
      let event = -1
      meas tran event when v({$node}_{$y})=$&lo fall=1 from=$&window_start to=$&window_end > /dev/null
      let missing = missing + (event lt 0)
      let {$node}_back_end = event
    end
    let event = -1
    meas tran event when v(tg_{$y})=$&non rise=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let tg_close = event
    let event = -1
    meas tran event when v(tgb_{$y})=$&pon fall=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let tgb_close = event

    let first_close = (tg_close lt tgb_close)*tg_close + (tg_close ge tgb_close)*tgb_close
    let last_open = (tg_open gt tgb_open)*tg_open + (tg_open le tgb_open)*tgb_open
    let interlock = vector(3)
    let interlock[0] = first_close - last_open
    let interlock[1] = tg_close - tg_open
    let interlock[2] = tgb_close - tgb_open
    let gap_worst = (gap_worst lt interlock[0])*gap_worst + (gap_worst ge interlock[0])*interlock[0]
    let gap_tg = (gap_tg lt interlock[1])*gap_tg + (gap_tg ge interlock[1])*interlock[1]
    let gap_tgb = (gap_tgb lt interlock[2])*gap_tgb + (gap_tgb ge interlock[2])*interlock[2]

    * and path y's mux stays off only if its tgoff falls before clk does
    let event = -1
    meas tran event when v(xdut.xphases_{$y}.tgoff)=$&mid fall=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let hold_after = event - clk_mid
    let hold_late = (hold_late gt hold_after)*hold_late + (hold_late le hold_after)*hold_after

    let event = -1
    meas tran event when v(tg_{$y})=$&mid rise=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let tg_mid = event
    let event = -1
    meas tran event when v(tgb_{$y})=$&mid fall=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let skew_now = abs(event - tg_mid)
    let tg_skew = (tg_skew gt skew_now)*tg_skew + (tg_skew le skew_now)*skew_now

    * equalise only while both muxes are off
    let event = -1
    meas tran event when v(mux_{$y})=$&non fall=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let mux_off = event
    let event = -1
    meas tran event when v(mux_{$x})=$&non rise=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let mux_on = event
    let event = -1
    meas tran event when v(eq)=$&non rise=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let eq_on = event
    let event = -1
    meas tran event when v(eqb)=$&pon fall=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let eq_on = (eq_on lt event)*eq_on + (eq_on ge event)*event
    let event = -1
    meas tran event when v(eq)=$&non fall=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let eq_off = event
    let event = -1
    meas tran event when v(eqb)=$&pon rise=1 from=$&window_start to=$&window_end > /dev/null
    let missing = missing + (event lt 0)
    let eq_off = (eq_off gt event)*eq_off + (eq_off le event)*event
    let lag = eq_on - mux_off
    let lead = mux_on - eq_off
    let eq_after = (eq_after lt lag)*eq_after + (eq_after ge lag)*lag
    let eq_before = (eq_before lt lead)*eq_before + (eq_before ge lead)*lead
    let span = eq_off - eq_on
    let eq_window = (eq_window lt span)*eq_window + (eq_window ge span)*span

    let mux_gap = mux_start - mux_back_end
    let gap_mux_mux = (gap_mux_mux lt mux_gap)*gap_mux_mux + (gap_mux_mux ge mux_gap)*mux_gap

    let back = vector(6)
    let back[0] = cut_back_end - cut_back_start
    let back[1] = tg_back_end - tg_back_start
    let back[2] = tgb_back_end - tgb_back_start
    let back[3] = aux_back_end - aux_back_start
    let back[4] = auxb_back_end - auxb_back_start
    let back[5] = mux_back_end - mux_back_start
    let edge_tg = (edge_tg gt back[1])*edge_tg + (edge_tg le back[1])*back[1]
    let edge_tgb = (edge_tgb gt back[2])*edge_tgb + (edge_tgb le back[2])*back[2]
    let edge_aux = (edge_aux gt back[3])*edge_aux + (edge_aux le back[3])*back[3]
    let edge_auxb = (edge_auxb gt back[4])*edge_auxb + (edge_auxb le back[4])*back[4]
    let edge_mux = (edge_mux gt back[5])*edge_mux + (edge_mux le back[5])*back[5]
    let edge_back = (edge_back gt back[0])*edge_back + (edge_back le back[0])*back[0]
  end

  if missing gt 0
    echo "ERROR: $&missing events not found at sample $&k"
    let errors = errors + missing
  end
end

* -----------------------------------------------------------------------------
* Edge counts
* -----------------------------------------------------------------------------

* Each path samples half of the edges, so every switch gate and path must
* switch exactly that often. An extra count is a glitch through mid-supply.
let half = samples/2
let glitches = 0
foreach side a b
  foreach node cut tg aux bot
    let event = -1
    meas tran event when v({$node}_{$side})=$&mid fall=$&half from=$&release > /dev/null
    let counted = event
    let event = -1
    meas tran event when v({$node}_{$side})=$&mid fall=last from=$&release > /dev/null
    if counted lt 0 or event lt 0
      echo "ERROR: {$node}_$side switched fewer times than expected"
      let errors = errors + 1
    end
    let glitches = glitches + (event ne counted)
  end
  foreach node tgb auxb mux
    let event = -1
    meas tran event when v({$node}_{$side})=$&mid rise=$&half from=$&release > /dev/null
    let counted = event
    let event = -1
    meas tran event when v({$node}_{$side})=$&mid rise=last from=$&release > /dev/null
    if counted lt 0 or event lt 0
      echo "ERROR: {$node}_$side switched fewer times than expected"
      let errors = errors + 1
    end
    let glitches = glitches + (event ne counted)
  end
end
let event = -1
meas tran event when v(path)=$&mid rise=$&half from=$&release > /dev/null
let counted = event
let event = -1
meas tran event when v(path)=$&mid rise=last from=$&release > /dev/null
if counted lt 0 or event lt 0
  echo "ERROR: path switched fewer times than expected"
  let errors = errors + 1
end
let glitches = glitches + (event ne counted)

* eq ends once before every hold
let event = -1
meas tran event when v(eq)=$&mid fall=$&samples from=$&release > /dev/null
let counted = event
let event = -1
meas tran event when v(eq)=$&mid fall=last from=$&release > /dev/null
if counted lt 0 or event lt 0
  echo "ERROR: eq switched fewer times than expected"
  let errors = errors + 1
end
let glitches = glitches + (event ne counted)

* -----------------------------------------------------------------------------
* Power
* -----------------------------------------------------------------------------

* whole A and B cycles from the third edge on
let power_from = 4.5*period
let power_to = (samples + 2.5)*period
let event = 1
meas tran event avg i(vdd) from=$&power_from to=$&power_to > /dev/null
if event gt 0
  echo "ERROR: supply current not measured"
  let errors = errors + 1
end
let power_mw = -supply*event*1e3

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let gap_ps = gap_worst*1e12
let gap_tg_ps = gap_tg*1e12
let gap_tgb_ps = gap_tgb*1e12
let gap_cut_tg_ps = gap_cut_tg*1e12
let gap_tg_aux_ps = gap_tg_aux*1e12
let gap_aux_bot_ps = gap_aux_bot*1e12
let gap_bot_mux_ps = gap_bot_mux*1e12
let gap_mux_mux_ps = gap_mux_mux*1e12
let nonoverlap_ps = gap_cut_tg_ps
let nonoverlap_ps = (nonoverlap_ps lt gap_tg_aux_ps)*nonoverlap_ps + (nonoverlap_ps ge gap_tg_aux_ps)*gap_tg_aux_ps
let nonoverlap_ps = (nonoverlap_ps lt gap_aux_bot_ps)*nonoverlap_ps + (nonoverlap_ps ge gap_aux_bot_ps)*gap_aux_bot_ps
let nonoverlap_ps = (nonoverlap_ps lt gap_bot_mux_ps)*nonoverlap_ps + (nonoverlap_ps ge gap_bot_mux_ps)*gap_bot_mux_ps
let nonoverlap_ps = (nonoverlap_ps lt gap_mux_mux_ps)*nonoverlap_ps + (nonoverlap_ps ge gap_mux_mux_ps)*gap_mux_mux_ps
let delay_cut_ps = (delay_a + delay_b)/(samples - 2)*1e12
let skew_ps = (delay_a - delay_b)/(half - 1)*1e12
let tg_skew_ps = tg_skew*1e12
let aux_skew_ps = aux_skew*1e12
let high_min_ps = hold_late*1e12
let mux_on_ps = mux_late*1e12
let edge_cut_ps = edge_cut*1e12
let edge_back_ps = edge_back*1e12
let edge_tg_ps = edge_tg*1e12
let edge_tgb_ps = edge_tgb*1e12
let edge_aux_ps = edge_aux*1e12
let edge_auxb_ps = edge_auxb*1e12
let edge_bot_ps = edge_bot*1e12
let edge_mux_ps = edge_mux*1e12
let eq_after_ps = eq_after*1e12
let eq_before_ps = eq_before*1e12
let eq_window_ps = eq_window*1e12

if errors gt 0
  echo "ERROR: $&errors measurements found no event, figures withheld"
else
  echo "first_path_a = $&first_path_a"
  echo "reset_ok = $&reset_ok"
  echo "glitches = $&glitches"
  echo "gap_ps = $&gap_ps"
  echo "gap_tg_ps = $&gap_tg_ps"
  echo "gap_tgb_ps = $&gap_tgb_ps"
  echo "nonoverlap_ps = $&nonoverlap_ps"
  echo "gap_cut_tg_ps = $&gap_cut_tg_ps"
  echo "gap_tg_aux_ps = $&gap_tg_aux_ps"
  echo "gap_aux_bot_ps = $&gap_aux_bot_ps"
  echo "gap_bot_mux_ps = $&gap_bot_mux_ps"
  echo "gap_mux_mux_ps = $&gap_mux_mux_ps"
  echo "delay_cut_ps = $&delay_cut_ps"
  echo "skew_ps = $&skew_ps"
  echo "tg_skew_ps = $&tg_skew_ps"
  echo "aux_skew_ps = $&aux_skew_ps"
  echo "high_min_ps = $&high_min_ps"
  echo "mux_on_ps = $&mux_on_ps"
  echo "edge_cut_ps = $&edge_cut_ps"
  echo "edge_back_ps = $&edge_back_ps"
  echo "edge_tg_ps = $&edge_tg_ps"
  echo "edge_tgb_ps = $&edge_tgb_ps"
  echo "edge_aux_ps = $&edge_aux_ps"
  echo "edge_auxb_ps = $&edge_auxb_ps"
  echo "edge_bot_ps = $&edge_bot_ps"
  echo "edge_mux_ps = $&edge_mux_ps"
  echo "eq_after_ps = $&eq_after_ps"
  echo "eq_before_ps = $&eq_before_ps"
  echo "eq_window_ps = $&eq_window_ps"
  echo "power_mw = $&power_mw"
end
.endc

.end
