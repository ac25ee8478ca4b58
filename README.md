# holdwell-pair

holdwell-pair is the sampling front end of a 10-bit SAR converter on IHP SG13G2. It is an open-loop, differential, dual-sampled (ping-pong) track-and-hold for a 2 Vpp differential input at 0.8 V common mode, at 80 MS/s or, with the speed pin low, in a 10 MS/s low-power mode. It runs from one 3.0 to 3.6 V supply from -40 to 85 C, and it is built from the kit's sg13_hv MOS devices and cap_cmim capacitors as hand-written SPICE for ngspice.

Two identical sampling paths take turns. Each has transmission-gate input switches with half-size dummies, a 1 pF hold capacitor per side sampled on its bottom plate by one cut-off switch that opens both sides together, and a floating auxiliary capacitor whose charge-steering switch absorbs the input switches' charge before the hold phase. A path multiplexer connects the holding path to one pair of PMOS source followers, so both paths share the buffer's offset.

## 1. Block diagram

```
 vinp, vinn --+--> path A (TG + dummies, Ch 1 pF/side, M0, M3/M4, Caux + M7) --+
  100 ohm     |                                                                +--> mux --> PMOS followers --> voutp, voutn
  source      +--> path B (identical)                                       --+                   ^            (1 pF SAR DAC each)
 clk, rst_n --> holdwell_clkgen (divide-by-2 select, six phases per path) --> A, B, mux, path     |
 speed, ibias --> holdwell_bias (mirror ratio 30 or 30/8) -----------------------------------------+
```

| Block | File | Contents |
|---|---|---|
| holdwell_core | `circuits/holdwell_core.spice` | The path pair, two `holdwell_path` instances (`circuits/holdwell_path.spice`), drawn by `layout/holdwell_core.py` |
| holdwell_clkgen | `circuits/holdwell_clkgen.spice` | Reset synchroniser, path select, sampling-edge steering, hold latch and gap chains, cells in `circuits/cells/` |
| holdwell_mux | `circuits/holdwell_mux.spice` | NMOS path multiplexer onto the buffer gates |
| holdwell_buffer | `circuits/holdwell_buffer.spice` | PMOS followers with bulk tied to source, and their current sources |
| holdwell_bias | `circuits/holdwell_bias.spice` | Reference diode for the current sources, ratio switched by speed |
| holdwell | `circuits/holdwell.spice` | Top cell |

## 2. Ports

The top cell `holdwell` has the ports below, in this order.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | Input, 0.8 V common mode, 2 Vpp differential |
| voutp, voutn | out | Held output, about 1.3 to 2.6 V, each side for a 1 pF load |
| clk | in | Sample clock. Every rising edge is a sampling instant, taken by paths A and B in turn |
| rst_n | in | Low holds both paths in track. Release is taken on a falling clk edge inside the block, and path A takes the next sampling edge |
| speed | in | Static. High selects 80 MS/s, low the 10 MS/s low-power mode |
| ibias | in | 20 uA sunk from the block's reference diode, about vdd - 1 V |
| path | out | High while path B drives the output |
| vdd, vss | supply | 3.0 to 3.6 V |

## 3. Results

The table gives the figure of each row of the specification from the last whole run, a clean-clone `.ci/run` (CI's command) of the circuits, benches and layout as committed here, with the bench and corner that made it. Every whole-cell figure comes from the extracted `holdwell_core` inside the schematic clock generator, mux, buffer and bias. signoff's own table labels these figures "schematic", because four of the five blocks are, while each run's cell file holds the core as extracted. The offset row runs on the extracted core under `signoff/core.toml`. Rows and parts not met or not built are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| function_tt, function: held-sample error | at most 2 mV | 0.64 | 0.35 | 0.41 | 0.59 | function | extracted core |
| sfdr_80: SFDR at 80 MS/s, 19.375 MHz | at least 60 dB | 68.05 | 68.08 | 70.01 | 69.74 | sfdr80 | extracted core |
| sfdr_10: SFDR at 10 MS/s, 3.906 MHz | at least 62 dB | 64.85 | 70.79 | 75.13 | 68.04 | sfdr10 | extracted core |
| offset: inter-path offset, abs(mean) + 3 sigma, 30 seeds | at most 2 mV | 1.31 | | | | offset | extracted core |
| noise: held-output noise, estimate | at most 200 uV | | 177.1 | | | noise | extracted core |
| power_80 | at most 7.5 mW | 6.46 | | | | sfdr80 | extracted core |
| power_10 | at most 1.0 mW | 0.87 | | | | sfdr10 | extracted core |
| model_sfdr: model SFDR against transistors | at most 3 dB | 1.07 | 0.51 | 0.85 | 0.73 | sfdr80 | model |
| model_sndr: worst of 200 seeds (stretch) | at least 58 dB | 59.41 | | | | sfdr80 | model |
| model_image: image at 3 sigma of 200 seeds (stretch) | at most -66 dBc | -70.36 | | | | sfdr80 | model |

The 30 offset seeds have a mean of 0.31 mV and a sigma of 0.33 mV. The noise figure is an estimate: 2kT/Ch for the sampled charge plus `.noise` of the hold state, because ngspice has no periodic noise analysis. It is taken on the extracted core, the stricter case. The last schematic figure, with estimated wire loads and the sizes before the corner work, was 196.1 uV at ss_hot. The drawn core is 23,551 um2 (`holdwell_core.area_um2` of the core configuration), and the blocks not drawn are estimated at 24,400 um2 more (`make area`, PCell boxes scaled by the drawn core's ratio, an estimate). The datasheet gives every corner of both modes, with the named spurs, power, start-up, input capacitance and area.

The model inside the sfdr80 bench is fitted at each corner from block benches of the same run (a DC staircase of the whole cell, the TG resistance and load, and the noise bench) and run on the record's stimulus. At tt it also shifts each kind of matched device by its kit sigma and draws 200 mismatch seeds. In the CI run its inter-path offset sigma at tt (sfdr80, model) was 0.36 mV, against 0.33 mV of the 30 transistor seeds (offset, extracted core).

The spectrum of the sfdr80 bench at tt, from a single run of the same design, is below, followed by the drawn core.

![Spectrum of the 80 MS/s bench at tt, extracted core](doc/sfdr80_tt.png)

![Drawn holdwell_core](doc/holdwell_core.png)

### Planted faults

The whole-cell configuration plants two circuit faults, each a patch in `tests/faults/` that signoff applies to a copy. Leaving out `xmbp2`, one of path B's B+ mux switches in `holdwell_mux`, is caught by `function_tt` at 15.19 mV. It also moves the model's per-path offsets, fitted from the block benches of the patched copy, which the table below gives from the sfdr80 bench at tt with and without the fault. Both columns are `signoff sim` runs on the extracted core, the second in a copy with the patch applied, and the first has the same figures as the CI run. Drawing the speed ratio switch of `holdwell_bias` as an NMOS is caught by `power_10` at 4.27 mW. The fault document gives the rest of their figures.

| Figure (sfdr80, tt) | Without the fault | With the mux fault |
|---|---|---|
| offset_a_mv, transistors | 1.45 | 8.86 |
| offset_b_mv, transistors | 1.15 | -16.59 |
| model_offset_a_mv, model | 1.40 | 8.83 |
| model_offset_b_mv, model | 1.16 | -16.59 |
| sfdr_db, transistors | 68.05 | 34.35 |
| model_sfdr_db, model | 66.98 | 34.39 |

## 4. Use

The project needs ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Python 3 with the packages in `requirements.txt`, and the `signoff` command, which is the project's sign-off. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job builds the core's layout, runs the 80 MS/s bench at tt, prints its figures (SFDR among them) and writes the spectrum to `doc/sfdr80_tt.png`:

    make sfdr80

The test command runs the pytest cases of the measurement code, builds the layout, runs `signoff run` whole on `signoff/core.toml` (DRC, LVS, extraction, the offset row and the layout fault) and on `signoff/holdwell.toml` (every other row), and prints the core's matching figures from the extracted netlist:

    make check

`make sweep` runs sfdr80 at the four corners and draws the model's SFDR against input frequency with the transistor points (`doc/sfdr80_sweep.png`), and `make area` prints the drawn core's area and the estimate for the rest.

`make review` runs the block benches that print what the design review asked to see. Their results are in the document of review bench results. `crossings/crossings.toml` holds the corner crossings, run once outside CI.

## 5. Run times

CI's budget is CPU time, because it may run on a machine with only two cores. The last clean-clone `.ci/run`, with the model and both circuit faults, used 196.8 CPU-minutes (11,764 s user and 44 s system for `make check`) and took 37 minutes on 8 cores, within the plan's 220 CPU-minutes. The two runs before it, of the same benches on the same kind of machine, used 144.5 and 126.7 (the second with the spread bench of ten slots); the unchanged sfdr80 record took 13.7 to 16.2 CPU-minutes a corner in the last run against 9.3 to 12.1 in those two, so the machine's speed varied by up to half between runs. The run before those, on a slower machine and with the 10 MS/s record stepped at 50 ps, used 357.5 CPU-minutes. On this machine a simulation took about 40 % more CPU time beside six other simulations than beside three, so an 8-core run counts more CPU time than a 2-core one. The table below gives the CPU time of each bench. The sfdr80 figures are the command's own printout in the CI run of 144.5 CPU-minutes; the others are single timed runs on the same machine, each beside three to seven other simulations.

| Bench | Simulated time | CPU time a run | Runs in CI |
|---|---|---|---|
| sfdr80, record (CI run of 144.5 CPU-minutes) | 1732 ns | 10.1 to 12.1 min | 4 corners |
| sfdr80, block benches and model (CI run of 144.5 CPU-minutes) | 390 ns staircase, DC, .noise; 252 ns spread at tt | 4.1 min at tt, 2.4 to 2.8 min elsewhere | 4 corners |
| function | 932 ns | 4.5 min | 4 corners, and once more for the mux fault |
| sfdr10 | 6910 ns, steps of at most 500 ps | 5.6 to 8.4 min | 4 corners, and once more for the speed fault |
| offset | 116 ns | about 0.5 min a seed | 30 seeds at tt |
| noise | .noise, two modes | 2 s | ss_hot |
| DRC, LVS, extraction, layout fault | | under 0.5 min | once |
| clkgen (review) | 5 periods | 0.7 min | |
| tg_resistance, headroom (review) | DC | under 5 s | |
| path_bottom (review) | 500 ns | 2.3 to 2.5 min | |
| mux_gate (review) | whole cell | 1.2 to 1.5 min | |
| pedestal (review) | 1760 ns | 8.4 min | |
| startup, input_cap (review) | 3 us; AC | 5 to 23 s | |

The review benches' times are from single runs on the machine of the earlier runs, whose sfdr80 record took 7.4 CPU-minutes against 8.8 to 16.2 here.

## 6. Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | The datasheet: pins, operating conditions, timing, and the results of both modes at every corner |
| `doc/model.rst` | The behavioural model, its block benches and spreads, and its agreement with the transistors |
| `doc/faults.rst` | The planted circuit faults and their figures |
| `doc/design_review.rst` | The reviews of the plan: each failing case, its fix and the run that covers it |
| `doc/clkgen.rst` | Clock generator sequence, sizes and results |
| `doc/blocks.rst` | Results of the review benches, the corner work on the sampling path, and the corner crossings |
| `doc/layout.rst` | The drawn core, its array and its matching figures |
| `doc/cpu_budget.rst` | The CPU budget of CI and the A/B runs of each lever |
| `doc/failures/` | One note for each design failure met, with its cause and fix |

The circuit follows two published papers: "Design and Simulation of a New Sample and Hold Circuit with Resolution of 12-Bit and a Sampling Rate of 1 GS/s Using a Dual Sampling Technique" (Chamanpira, Zanjani, Dolatshahi; in Persian) for the path pair and its six-phase sequence (Section 2), and "A Design of 12-bit 100 MS/s Sample and Hold Amplifier" (Hur, Lim; in Korean) for the source-follower output stage with its bulk tied to its source (Section II).
