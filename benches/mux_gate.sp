holdwell mux_gate testbench

* -----------------------------------------------------------------------------
* mux_gate.sp    Buffer gate level and mux sharing coefficient
* -----------------------------------------------------------------------------

* ---- stimulus --------------------------------------------------------------------
* The input steps between the ends of the range 3 ns after every sampling
* edge, once the sampling path's TGs and M7 are open. Path A then holds
* vinp 1.3 V and vinn 0.3 V, path B the reverse, so each mux closes onto a
* full-scale step and one gate falls from 0.3 V every period.
.param period      = 12.5n
.param release     = 40n
.param edge        = 100p
.param delay       = 2n
.csparam period={period}
.csparam supply={vdd}

.include $ROOT/benches/blocks.inc

* ---- supply and bias -----------------------------------------------------------
* As in the fixture of the row benches, including its start-up current.
vdd     vdd   0 {vdd}
ibias   ibias 0 pwl(0 200u 15n 200u 16n 20u)
vspeed  speed_src 0 {vdd}
rspeed  speed_src speed 1k

* ---- input, 50 ohm a side --------------------------------------------------------
vsigp   sigp 0 pulse(0.3 1.3 {delay+3*period+3n} 1n 1n {period-1n} {2*period})
vsign   sign 0 pulse(1.3 0.3 {delay+3*period+3n} 1n 1n {period-1n} {2*period})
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

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(clk) v(xdut.gp) v(xdut.gn) v(xdut.mux_a) v(xdut.mux_b)
+ v(xdut.topap) v(xdut.topan) v(xdut.topbp) v(xdut.topbn)

* The first sampling edge is the rising clk edge at 52 ns, taken by path A.
let samples = 12
let first = 52n + 50p
let tstop = first + samples*period + 1n
tran 50p $&tstop uic

let errors = 0
let lo = 0.1*supply
let sum_k_a = 0
let sum_k_b = 0
let sum_carry_a = 0
let sum_carry_b = 0
let count_a = 0
let count_b = 0

* -----------------------------------------------------------------------------
* Sharing at each mux closing
* -----------------------------------------------------------------------------

* Charge sharing gives gate_after = (1 - k) top_before + k gate_before, all
* differential. The fraction of the previous held value that reaches the
* next sample is k times gate_before over that held value.
let n = 2
while n le samples
  let odd = n - 2*floor(n/2)
  if odd gt 0
    set x = a
  else
    set x = b
  end
  let edge = first + (n - 1)*period
  let next = edge + period

  let level = -100
  meas tran level find v(xdut.gp) at=$&edge > /dev/null
  let held_p = level
  let level = -100
  meas tran level find v(xdut.gn) at=$&edge > /dev/null
  let errors = errors + (level lt -10) + (held_p lt -10)
  let held = held_p - level

  let event = -1
  meas tran event when v(xdut.mux_{$x})=$&lo rise=1 from=$&edge to=$&next > /dev/null
  let errors = errors + (event lt 0)
  let closing = event

  let level = -100
  meas tran level find v(xdut.top{$x}p) at=$&closing > /dev/null
  let top_p = level
  let level = -100
  meas tran level find v(xdut.top{$x}n) at=$&closing > /dev/null
  let errors = errors + (level lt -10) + (top_p lt -10)
  let top_before = top_p - level

  let level = -100
  meas tran level find v(xdut.gp) at=$&closing > /dev/null
  let gate_p = level
  let level = -100
  meas tran level find v(xdut.gn) at=$&closing > /dev/null
  let errors = errors + (level lt -10) + (gate_p lt -10)
  let gate_before = gate_p - level

  let level = -100
  meas tran level find v(xdut.gp) at=$&next > /dev/null
  let gate_p = level
  let level = -100
  meas tran level find v(xdut.gn) at=$&next > /dev/null
  let errors = errors + (level lt -10) + (gate_p lt -10)
  let gate_after = gate_p - level

  * the first two samples settle the bias and the other path
  if n gt 3
    let k_now = (top_before - gate_after)/(top_before - gate_before)
    let carry_now = k_now*gate_before/held
    let sum_k_{$x} = sum_k_{$x} + k_now
    let sum_carry_{$x} = sum_carry_{$x} + carry_now
    let count_{$x} = count_{$x} + 1
  end
  let n = n + 1
end

* -----------------------------------------------------------------------------
* Lowest gate level
* -----------------------------------------------------------------------------

let from = first + 2*period
let to = first + samples*period
let level = 100
meas tran level min v(xdut.gp) from=$&from to=$&to > /dev/null
let gate_min_p = level
let level = 100
meas tran level min v(xdut.gn) from=$&from to=$&to > /dev/null
let errors = errors + (level gt 10) + (gate_min_p gt 10)
let gate_min_v = (level lt gate_min_p)*level + (level ge gate_min_p)*gate_min_p

let k_a = sum_k_a/count_a
let k_b = sum_k_b/count_b
let carry_a = sum_carry_a/count_a
let carry_b = sum_carry_b/count_b

if errors gt 0
  echo "ERROR: $&errors measurements found no event, figures withheld"
else
  echo "gate_min_v = $&gate_min_v"
  echo "k_a = $&k_a"
  echo "k_b = $&k_b"
  echo "carry_a = $&carry_a"
  echo "carry_b = $&carry_b"
end
.endc
.end
