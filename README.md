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
| holdwell_core | `circuits/holdwell_core.spice` | The path pair, two `holdwell_path` instances (`circuits/holdwell_path.spice`) |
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

The table gives the figure of each row of the specification from the last whole `signoff run` (CI's command on a clean clone), each on the schematic netlist, with the bench and corner that made it. The missed figure is in bold. Rows not met at every corner, and parts not built yet, are listed in `signoff/pending`, which CI prints.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| function_tt, function: held-sample error | at most 2 mV | 0.22 | 0.46 | 0.44 | 0.42 | function |
| sfdr_80: SFDR at 80 MS/s, 19.375 MHz | at least 60 dB | 71.8 | **58.8** | 61.6 | 70.8 | sfdr80 |
| sfdr_10: SFDR at 10 MS/s, 3.906 MHz | at least 62 dB | 78.8 | 71.5 | 73.0 | 79.5 | sfdr10 |
| offset: inter-path offset, abs(mean) + 3 sigma, 30 seeds | at most 2 mV | 1.07 | | | | offset |
| noise: held-output noise, estimate | at most 200 uV | | 196.1 | | | noise |
| power_80 | at most 7.5 mW | 5.94 | | | | sfdr80 |
| power_10 | at most 1.0 mW | 0.81 | | | | sfdr10 |
| model_sfdr, model_sndr, model_image | | not built | | | | model |

Every figure comes from the schematic netlist with estimated wire loads. The noise figure is an estimate: 2kT/Ch for the sampled charge plus `.noise` of the hold state, because ngspice has no periodic noise analysis. The spectrum of the same run's sfdr80 bench at tt is below.

![Spectrum of the 80 MS/s bench at tt, schematic](doc/sfdr80_tt.png)

## 4. Use

The project needs ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the `signoff` command, which is the project's sign-off. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job runs the 80 MS/s bench at tt, prints its figures (SFDR among them) and writes the spectrum to `doc/sfdr80_tt.png`:

    make sfdr80

The test command runs the pytest cases of the measurement code and then `signoff run` on `signoff/holdwell.toml`, whole:

    make check

`make review` runs the block benches that print what the design review asked to see. Their results are in `doc/blocks.rst`.

## 5. Run times

Each bench's run time on one core is given below, for the row benches from the whole `signoff run` with eight runs sharing the machine, and for the review benches from single `signoff sim` runs. A whole `signoff run` runs four corners and 30 mismatch seeds on up to 8 cores.

| Bench | Simulated time | Run time |
|---|---|---|
| function | 932 ns | 8 to 9 min |
| sfdr80 | 1732 ns | 15 to 18 min |
| sfdr10 | 6910 ns | 19 to 21 min |
| offset | 332 ns | 2.5 to 3.5 min a seed |
| noise | .noise, two modes | 1 s |
| clkgen | 5 periods | 1 to 2 min |
| tg_resistance | DC sweep | 1 s |
| path_bottom | 500 ns | about 4 min |
| pedestal | 1760 ns | about 14 min |

The whole `.ci/run` took 35 min on 8 cores, nearly all of it in `signoff run`.

## 6. Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | The review of the plan: each failing case, its fix and the run that covers it |
| `doc/clkgen.rst` | Clock generator sequence, sizes and results |
| `doc/blocks.rst` | Results of the review benches |
| `doc/failures/` | One note for each design failure met, with its cause and fix |

The circuit follows two published papers: "Design and Simulation of a New Sample and Hold Circuit with Resolution of 12-Bit and a Sampling Rate of 1 GS/s Using a Dual Sampling Technique" (Chamanpira, Zanjani, Dolatshahi; in Persian) for the path pair and its six-phase sequence (Section 2), and "A Design of 12-bit 100 MS/s Sample and Hold Amplifier" (Hur, Lim; in Korean) for the source-follower output stage with its bulk tied to its source (Section II).
