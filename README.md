# holdwell-pair

holdwell-pair is the sampling front end of a 10-bit SAR converter on IHP SG13G2. It is an open-loop, differential, dual-sampled (ping-pong) track-and-hold for a 2 Vpp differential input at 0.8 V common mode, at 80 MS/s or, with the speed pin low, in a 10 MS/s low-power mode. It runs from one 3.0 to 3.6 V supply from -40 to 85 C, and it is built from the kit's sg13_hv MOS devices and cap_cmim capacitors as hand-written SPICE for ngspice.

Two identical sampling paths take turns. Each has transmission-gate input switches (twelve 8 um NMOS and five 8 um PMOS a side) with half-size dummies, a 1 pF hold capacitor per side sampled on its bottom plate by one cut-off switch that opens both sides together, and a floating auxiliary capacitor whose charge-steering switch absorbs the input switches' charge before the hold phase. A path multiplexer connects the holding path to one pair of PMOS source followers, so both paths share the buffer's offset. While both muxes are off, the clock generator's equalise output shorts the follower gates and the follower outputs together, so each held sample starts from zero differential and carries nothing of the sample before it; the output of each sample is valid from a few nanoseconds after its mux closes until the next rising clk edge (the datasheet's timing section).

## 1. Block diagram

```
 vinp, vinn --+--> path A (TG + dummies, Ch 1 pF/side, M0, M3/M4, Caux + M7) --+
  100 ohm     |                                                                +--> mux --> PMOS followers --> voutp, voutn
  source      +--> path B (identical)                                       --+                ^ ^         (1 pF SAR DAC each)
 clk, rst_n --> holdwell_clkgen (divide-by-2 select, six phases per path) --> A, B, mux, path  | |
                                           eq: follower gates and outputs shorted -------------+ |
 speed, ibias --> holdwell_bias (mirror ratio 30 or 30/8) ---------------------------------------+
```

| Block | File | Contents |
|---|---|---|
| holdwell_core | `circuits/holdwell_core.spice` | The path pair, two `holdwell_path` instances (`circuits/holdwell_path.spice`), drawn by `layout/holdwell_core.py` |
| holdwell_clkgen | `circuits/holdwell_clkgen.spice` | Reset synchroniser, path select, sampling-edge steering, hold latch, one phase subcircuit a path (`holdwell_phases`) and the equalise gate, cells in `circuits/cells/` |
| holdwell_mux | `circuits/holdwell_mux.spice` | NMOS path multiplexer onto the buffer gates |
| holdwell_buffer | `circuits/holdwell_buffer.spice` | PMOS followers with bulk tied to source, their current sources, and the equalise switches |
| holdwell_bias | `circuits/holdwell_bias.spice` | Reference diode for the current sources, ratio switched by speed |
| holdwell | `circuits/holdwell.spice` | Top cell |

## 2. Ports

The top cell `holdwell` has the ports below, in this order.

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | Input, 0.8 V common mode, 2 Vpp differential |
| voutp, voutn | out | Held output, each side for a 1 pF load, 1.15 to 2.27 V at 80 MS/s and 0.96 to 2.07 V at 10 MS/s (the datasheet's transfer section) |
| clk | in | Sample clock. Every rising edge is a sampling instant, taken by paths A and B in turn |
| rst_n | in | Low holds both paths in track. Release is taken on a falling clk edge inside the block, and path A takes the next sampling edge |
| speed | in | Static. High selects 80 MS/s, low the 10 MS/s low-power mode |
| ibias | in | 20 uA sunk from the block's reference diode, about vdd - 1 V |
| path | out | High while path B drives the output |
| vdd, vss | supply | 3.0 to 3.6 V |

## 3. Results

The table gives the figure of each row of the specification from the last whole run, a clean-clone `.ci/run` (CI's command) of the circuits, benches and layout as committed here, with the bench and corner that made it. Every whole-cell figure comes from the extracted `holdwell_core` inside the schematic clock generator, mux, buffer and bias. signoff's own table labels these figures "schematic", because four of the five blocks are, while each run's cell file holds the core as extracted. The offset row runs on the extracted core under `signoff/core.toml`. Rows and parts not met or not built are listed in `signoff/pending`, which CI prints; open now are the plan's follower current-source headroom and bottom-plate excursion, the false junction of the extraction and the kit DRC deck's space beside wide lines (tool items), the CPU time of the model's block benches and of the whole CI run, the model's leave-one-out spread at tt with its longer staircase, the step caps of the model's benches against the model row's own margin, the model's gain and skew sigma against the transistor seeds, the model's carry terms, and the gain_match row.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| function_tt, function: held-sample error | at most 2 mV | 0.43 | 0.33 | 0.40 | 0.64 | function | extracted core |
| sfdr_80: SFDR at 80 MS/s, 19.375 MHz, steps of at most 10 ps | at least 60 dB | 72.82 | 64.37 | 67.91 | 69.18 | sfdr80 | extracted core |
| sfdr_10: SFDR at 10 MS/s, 3.906 MHz | at least 62 dB | 69.27 | 73.80 | 68.84 | 67.05 | sfdr10 | extracted core |
| offset: inter-path offset, abs(mean) + 3 sigma, 30 seeds | at most 2 mV | 0.83 | | | | offset | extracted core |
| noise: held-output noise, estimate | at most 200 uV | | 176.1 | | | noise | extracted core |
| power_80 | at most 7.5 mW | 6.88 | | | | sfdr80 | extracted core |
| power_10 | at most 1.0 mW | 0.92 | | | | sfdr10 | extracted core |
| model_sfdr: model SFDR against transistors | at most 3 dB | 1.99 | 2.89 | 1.57 | 0.94 | sfdr80 | model |
| model_sndr: worst of 200 seeds (stretch) | at least 58 dB | 62.47 | | | | sfdr80 | model |
| model_image: image at 3 sigma of 200 seeds (stretch) | at most -66 dBc | -67.92 | | | | sfdr80 | model |
| carry (project): first sample after a 1.8 V change, worst path | at most 0.05 % | 0.0092 | 0.0305 | 0.0094 | 0.0204 | step | extracted core |
| feedthrough (project): held sample moved by a change in its hold | at most 0.05 % | 0.0221 | 0.0200 | 0.0188 | 0.0215 | step | extracted core |
| carry_10 (project), 10 MS/s | at most 0.05 % | 0.0056 | 0.0228 | | | step10 | extracted core |
| feedthrough_10 (project), 10 MS/s | at most 0.05 % | 0.0187 | 0.0185 | | | step10 | extracted core |
| gain_match (project): gain difference between the paths, abs(mean) + 3 sigma, 30 seeds | at most 0.1 % | -0.1055, not met | | | | mismatch | extracted core |
| skew_match (project, stretch): cut-edge skew between the paths, sigma, 30 seeds | at most 2 ps | 1.65 | | | | mismatch | extracted core |
| sfdr_80_mismatch (project): SFDR at 80 MS/s with mismatch, worst of seeds 1 to 4 | at least 60 dB | 72.62 | | | | sfdr80_mismatch | extracted core |

The 30 offset seeds have a mean of 0.06 mV and a sigma of 0.26 mV. The project's gain_match row is not met: the gain-difference sigma of the paths (0.0333 %) sits at its limit, and a new device order of the extraction, after the Caux units were moved for M5.f, gave the seeds partly new draws, on which the row reads -0.1055 % (failure note "Gain match over its limit on a new device order", `signoff/pending`). The noise figure is an estimate: 2kT/Ch for the sampled charge plus `.noise` of the hold state, because ngspice has no periodic noise analysis. It is taken on the extracted core, the stricter case. The drawn core is 24,528 um2 (`holdwell_core.area_um2` of the core configuration), and the blocks not drawn are estimated at 25,883 um2 more (`make area`, PCell boxes scaled by the drawn core's ratio, an estimate). The rows marked project are the project's own, in `signoff/holdwell.toml` beside the locked limits: half an LSB of a full-scale step, on each path, for the converter behind an input multiplexer (the document on channel changes). The datasheet gives every corner of both modes, with the named spurs, power, start-up, input capacitance, area, the output valid window and the channel-change figures of each path.

The model inside the sfdr80 bench is fitted at each corner from block benches of the same run (a DC staircase and a triangle of the whole cell, the TG resistance and load, and the noise bench) and run on the record's stimulus. The triangle gives the instant at which the held value stops following the input after the cut, against level, which sets the part of HD3 in quadrature with the tone. The record, the staircase and the triangle run with steps of at most 10, 5 and 10 ps, where halving the cap moves the SFDR of the record or the model by less than a tenth of the sfdr_80 margin (CPU budget document, section 10, run before the Caux units were moved for M5.f). At tt it also shifts each kind of matched device, and each stage of one path's cut, tg and tgb drivers, by its kit sigma, and draws 200 mismatch seeds. In the CI run, between the paths at tt, its offset sigma was 0.321 mV against 0.257 mV of the 30 transistor seeds (offset, extracted core), its gain-difference sigma 0.0221 % against 0.0333 %, and its cut-edge skew sigma 1.14 ps against 1.65 ps (mismatch, extracted core); `make seeds` prints each transistor seed with the model's two sigmas beside. Refits that each leave one staircase level out move its SFDR by at most 1.59 dB at tt, 0.12 at ss_hot, 0.43 at ss_cold and 0.85 at ff_cold (`model_sfdr_spread_db`), so at tt and ss_hot, where the model lies 1.99 and 2.89 dB from the transistors, a refit can lie beyond the row's 3 dB, and the agreement there rests on which levels the staircase holds.

The spectrum of the sfdr80 bench at tt, from the same CI run, is below, followed by the drawn core.

![Spectrum of the 80 MS/s bench at tt, extracted core](doc/sfdr80_tt.png)

![Drawn holdwell_core](doc/holdwell_core.png)

### Planted faults

The whole-cell configuration plants two circuit faults, each a patch in `tests/faults/` that signoff applies to a copy. Leaving out `xmbp2`, one of path B's B+ mux switches in `holdwell_mux`, is caught by `function_tt` at 10.51 mV in the CI run. It also moves the model's per-path offsets, fitted from the block benches of the patched copy, which the table below gives from the sfdr80 bench at tt with and without the fault. The first column is the CI run; the second is a `signoff sim` run on the extracted core in a copy with the patch applied, made before the Caux units were moved for M5.f. Drawing the speed ratio switch of `holdwell_bias` as an NMOS is caught by `power_10` at 4.32 mW. The fault document gives the rest of their figures.

| Figure (sfdr80, tt) | Without the fault | With the mux fault |
|---|---|---|
| offset_a_mv, transistors | 1.67 | 1.74 |
| offset_b_mv, transistors | 1.66 | -15.96 |
| model_offset_a_mv, model | 1.65 | 1.77 |
| model_offset_b_mv, model | 1.64 | -15.83 |
| sfdr_db, transistors | 72.82 | 37.77 |
| model_sfdr_db, model | 74.81 | 37.85 |

## 4. Use

The project needs ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Python 3 with its venv module, and the `signoff` command, which is the project's sign-off. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Both commands below set themselves up on a fresh machine. Their first step, `make setup`, installs the packages of `requirements.txt` into a venv in `build/venv`, which is built again when the file changes. The venv sees the system's packages, so pip fetches only those missing or at another version. The Makefile puts the venv's `bin` first on PATH, so the `python3` of the bench commands that `signoff` starts finds the packages too. Nothing is written under HOME, which may be empty or read-only, because pip keeps no cache, matplotlib keeps its settings in `build/matplotlib` and KLayout its own in `build/klayout`.

The main job builds the core's layout, runs the 80 MS/s bench at tt, prints its figures (SFDR among them) and writes the spectrum to `doc/sfdr80_tt.png`:

    make sfdr80

The test command runs the pytest cases of the measurement code, builds the layout, checks the metal space beside wide lines that the kit's DRC deck does not report (`make wide-space`, listed in `signoff/pending`), runs `signoff run` whole on `signoff/core.toml` (DRC, LVS, extraction, the offset row and the two layout faults) and on `signoff/holdwell.toml` (every other row), and prints the core's matching figures from the extracted netlist:

    make check

`make sweep` runs sfdr80 at the four corners and fails, naming the corner, when a run leaves no SFDR figures or model parameters (`make sweep-check` repeats that check on the folders of an earlier sweep). Otherwise it draws the model's SFDR against input frequency with the transistor points (`doc/sfdr80_sweep.png`), and `make area` prints the drawn core's area and the estimate for the rest.

`make review` runs the block benches that print what the design review asked to see. Their results are in the document of review bench results. `crossings/crossings.toml` holds the corner crossings, run once outside CI.

## 5. Run times

CI's budget is CPU time, because it may run on a machine with only two cores. The clean-clone `.ci/run` of the present design used 661.7 CPU-minutes (39,585 s user and 118 s system) and took 113.5 minutes on the 8 cores, at eight sign-off simulations at a time; in its last 15 minutes, when only the two fault runs were left, six simulations of another mismatch run shared the machine. The 80 MS/s records, simulated with steps of at most 10 ps, took 262.7 CPU-minutes of it (four corners and four mismatch seeds), and the model's block benches 114.7. The figure is above the plan's 220 CPU-minutes and stands in `signoff/pending` (cpu-budget). The speed reference of the plan's section 4, a fixed deck that `.ci/run` would time first, is not built yet, so the run is not counted in its units; counted in the run's own 80 MS/s record at tt (30.53 CPU-minutes), it cost 21.7 records. The same record took 28.32 CPU-minutes in the CI run before on the same benches, and the mismatch seeds 1.4 to 1.5 times what they took then, so the machine was slower in the run given here; the cause of the larger factor for the mismatch seeds was not traced. The table gives the CPU time of each bench in the run, read every 3 s from each simulation's process.

| Bench | Simulated time | CPU time a run | Runs in CI |
|---|---|---|---|
| sfdr80, record | 1732 ns, steps of at most 10 ps | 30.5 to 31.6 min | 4 corners |
| sfdr80, block benches and model | 390 ns staircase at 5 ps, 491 ns triangle at 10 ps, DC, .noise; at tt 252 ns spread and two 402 ns level runs at 12.5 ps | 48.7 min at tt (25.9 of it the spread benches), 21.8 to 22.5 min elsewhere | 4 corners |
| function | 932 ns | 8.5 to 10.0 min | 4 corners, and once more for the mux fault (10.8) |
| sfdr10 | 6910 ns, steps of at most 500 ps | 12.4 to 13.6 min | 4 corners, and once more for the speed fault (15.4) |
| step | 528 ns | 5.3 to 6.4 min | 4 corners |
| step10 | 4003 ns, steps of at most 500 ps | 7.7 to 7.8 min | tt and ss_hot |
| mismatch | 153.5 ns at reltol 1e-5 | 2.8 to 3.4 min a seed, 92.5 in all | 30 seeds at tt |
| sfdr80_mismatch | 1732 ns, steps of at most 10 ps | 33.3 to 36.0 min a seed, 138.6 in all | 4 seeds at tt |
| offset | 116 ns | 0.9 to 1.3 min a seed, 30.8 in all | 30 seeds at tt |
| noise | .noise, two modes | about 8 s | ss_hot |
| tests, layout, wide-space, DRC, LVS, extraction, layout faults, matching, installs | | about 3 min | once |

The CPU budget document gives the whole history of the run and the levers tried. The review benches are run once outside CI; their times are in the documents that give their results.

## 6. Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | The datasheet: pins, operating conditions, timing, and the results of both modes at every corner |
| `doc/model.rst` | The behavioural model, its block benches and spreads, and its agreement with the transistors |
| `doc/step.rst` | Channel changes: the step testbenches, carry and hold feedthrough, and the variants tried |
| `doc/faults.rst` | The planted circuit faults and their figures |
| `doc/design_review.rst` | The reviews of the plan: each failing case, its fix and the run that covers it |
| `doc/clkgen.rst` | Clock generator sequence, sizes and results |
| `doc/blocks.rst` | Results of the review benches, the corner work on the sampling path, and the corner crossings |
| `doc/layout.rst` | The drawn core, its array and its matching figures |
| `doc/cpu_budget.rst` | The CPU budget of CI and the A/B runs of each lever |
| `doc/failures/` | One note for each design failure met, with its cause and fix |

The circuit follows two published papers: "Design and Simulation of a New Sample and Hold Circuit with Resolution of 12-Bit and a Sampling Rate of 1 GS/s Using a Dual Sampling Technique" (Chamanpira, Zanjani, Dolatshahi; in Persian) for the path pair and its six-phase sequence (Section 2), and "A Design of 12-bit 100 MS/s Sample and Hold Amplifier" (Hur, Lim; in Korean) for the source-follower output stage with its bulk tied to its source (Section II).
