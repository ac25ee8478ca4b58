* -----------------------------------------------------------------------------
* step.inc    Channel-change steps for the step testbenches
* -----------------------------------------------------------------------------
* The deck sets period and first, the sampling edge of the first kept sample
* (sample 0, the third after reset). The input holds each level for the
* sample counts below, and every change falls inside the hold of the sample
* before it, at one of three offsets from that sample's edge.
*
*   change    first sample   direction   position
*   1          6 (path A)    up          after the TGs open
*   2         11 (path B)    down        after the TGs open
*   3         17 (path B)    up          mid-hold
*   4         22 (path A)    down        mid-hold
*   5         28 (path A)    up          before the next edge
*   6         33 (path B)    down        before the next edge
*
* Levels of 5 and 6 samples give each path a first sample after a change in
* both directions, and settled samples of its own at both levels.

.param step     = 1.8
.param high     = {common + step/4}
.param low      = {common - step/4}
.param slew     = 200p
.param after    = 1.6n
.param mid      = {0.4*period}
.param before   = {period - 2n}

.param change1  = {first + 5*period + after}
.param change2  = {first + 10*period + after}
.param change3  = {first + 16*period + mid}
.param change4  = {first + 21*period + mid}
.param change5  = {first + 27*period + before}
.param change6  = {first + 32*period + before}

vsigp   sigp 0 pwl(0 {low}
+ {change1} {low}  {change1+slew} {high}
+ {change2} {high} {change2+slew} {low}
+ {change3} {low}  {change3+slew} {high}
+ {change4} {high} {change4+slew} {low}
+ {change5} {low}  {change5+slew} {high}
+ {change6} {high} {change6+slew} {low})
vsign   sign 0 pwl(0 {high}
+ {change1} {high} {change1+slew} {low}
+ {change2} {low}  {change2+slew} {high}
+ {change3} {high} {change3+slew} {low}
+ {change4} {low}  {change4+slew} {high}
+ {change5} {high} {change5+slew} {low}
+ {change6} {low}  {change6+slew} {high})
