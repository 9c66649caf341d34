# adc4

adc4 is a 4-bit, 400 MS/s flash ADC hard IP on IHP SG13G2 (sg13_lv MOS, 1.08 to 1.32 V, 0 to 85 °C) for the impulse-radio UWB receiver of a wearable patient monitor. It converts 0.6 to 1.0 V (25 mV LSB) from a 50 Ω source with no sample-and-hold and no offset cancellation. Instead it uses pruning calibration: each of the 15 thresholds has four small comparators, and at start-up a calibration engine ramps the reference ladder, one quarter-LSB tap a cycle, onto a CAL node of each group of four comparators, records where each comparator trips and keeps, for each threshold, the free comparator that trips closest to it. The other 45 are clock-gated with their inputs grounded, and the code is the ones-count of the 60 latched outputs under the enable mask.

```
REFP ──┬─ ladder: 64 rppd resistors of 1/4 LSB, taps 0..64 ── REFN
       │        tap 4j (MIM decoupled) ─► always-on switch copy ─► REF of the 4 slices of group j
       └─ taps 4j-12..4j+12 ─► window mux j (graded TGs on TAP, ends held by PARK) ─► CAL node cal_j (MIM)
                                                                                        │
VIN ──► VIN bus ──► slice k: input switch ──► StrongARM ──► SR latch ──► Q[k]   (k = 0..59)
                    (VIN, cal_j or ground)    (power-down)
CLK ──► inverter clock tree ──► 15 group clocks (gated by EN[k] in each comparator), logic branch
adc4_logic: reset synchroniser, calibration engine (TAP, PARK_LO, PARK_HI, EN, CALMODE, CAL_DONE, CAL_ERR),
            D = popcount(Q & EN)
```

## Building and testing

The project needs the tools of this machine's image: ngspice 45 with its Icarus bridge, xschem, Icarus Verilog, Yosys, Tcl 8.6, Magic, Netgen, KLayout and the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk). It also needs `signoff`, the sign-off command installed on the machine, which runs the benches at every corner and judges each figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in signoff/pending.

| Command | What it does |
|---|---|
| `make test` | the test command: builds the netlists and the logic, then runs the measurement known-answer tests and the logic testbenches (last line `N passed, N failed`) |
| `bash .ci/run` | CI: installs what is missing, runs `make test`, prints signoff/pending, then `signoff run` on every configuration in signoff/ |
| `make run` | the whole converter at tt with the logic, one adc bench run |
| `make crossings` | the delay, input-capacitance and CAL-path benches at the crossing corners (slow and hot, fast and cold, fast and hot at low supply, passives against devices), outside CI; results in doc/corners.rst |
| `make layout` | draws the code group with Magic (layout/code_group.tcl, layout/comparator.tcl) into build/layout/code_group.gds, with the LVS netlist beside it; part of `all` |
| `make layout-png` | renders the drawn group to doc/code_group.png with KLayout |
| `make flow` | the kit's stock OpenROAD flow on adc4_logic (flow/run.sh), as the flow bench runs it |
| `make datasheet` | doc/datasheet.rst and the plots in doc/plots from the run folders of a whole sign-off run, outside CI (matplotlib from PyPI) |
| `make schematics-png` | the comparator's schematic as doc/comparator.png, through xschem's SVG export and `rsvg-convert` (Debian's librsvg2-bin), outside `all` and CI |

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| adc | deck 1: adc4_analog with the logic in d_cosim through reset, calibration and 16 conversions of a 47 MHz sine; deck 2: fine trip points of the 15 assigned comparators; then the model of the same instance (below) against deck 2 | code errors, calibration cycles, DNL, INL, missing codes, the calibration path's shift and node error, model_dnl_error |
| model | the block benches at its corner and seed, then the logic around the real-number model on 4,096-sample coherent sines at 46.97 and 189.94 MHz, and the model's calibration on 100 redrawn instances | sndr_47, sndr_190, ladder_error, the model's DNL and its yield |
| delay | one code group with its neighbours, 5 mV beyond its trip at the 0.6 V end | delay, shortest clock-to-Q |
| cin | adc4_analog in conversion at 0.6 and 1.0 V | input capacitance |
| power | adc4_analog converting the sine, with the encoder in the kit's cells | power |
| logic | Icarus: the engine and encoder around the model on directed and random instances, and the reset test | failures, unknown bits |
| flow | the stock OpenROAD flow on adc4_logic at the slow and fast corners | route violations, setup and hold slack |

The block benches are plain decks that the model bench runs with its own models and mismatch draw: the trip points of all 60 comparators in conversion (a binary search on each input of adc4_core, benches/model/blocks.tcl), the kick of a comparator's group-mates (benches/blocks/kick.sp), each end's sampling instant from fast ramps (aperture.sp), the comparator's noise estimated from .noise (noise.sp), the ladder's taps (ladder.sp) and the CAL nodes of three groups behind their window muxes (benches/cal_path.sp). The adc bench runs the trip, kick and ladder benches of its own instance, and takes each group's CAL-node error from its deck 1.

## The model

model/adc4_model.sv has the ports of adc4_analog, so the engine and encoder run around it unchanged. Each comparator k of group j decides at its group's sampling instant after the CLK edge and is high when its input plus a Gaussian noise draw lies above its trip. In conversion the input is VIN and the trip is the trip bench's, less the kick of the group-mates that are gated. In calibration the input is the group's CAL node: the selected tap of its window plus the group's CAL-path error, or the parked window end. The ladder's taps, the sampling instants (between the two ends of the range), the noise and the kick (between the two ends) come from the block benches of the same corner and seed, written to a parameter file by benches/model/model_lib.tcl.

The figures marked "model" below come from the model: SNDR at 47 and 190 MHz, the model's DNL and its yield over redrawn instances. model_dnl_error compares the model, built from the block benches of the adc bench's own instance and calibrated by the engine, with the transistors' DNL from deck 2 of the same run. Its parameters never come from deck 2.

## Results

The table's figures are from schematic netlists, except the extracted delay of the drawn code group. The code group of the committed slice is drawn (layout/), and signoff/code_group.toml runs DRC, LVS and the delay bench on its extracted netlist. Corners: tt (1.20 V, 27 °C), ss_cold (1.08 V, 0 °C, slow devices, worst-case passives), ff_hot (1.32 V, 85 °C, fast devices, best-case passives). Seeds 1 and 2 draw the kit's mismatch models, and "nominal" means no mismatch.

Every figure below except power comes from one whole `bash .ci/run` on a clean clone of the commit "README: the layout targets" (adc4 and the drawn code group). In that run the power bench stopped on a time step too small at the input node (doc/failures.rst, "Power bench stopped on a time step at the input"), so the power figure comes from `signoff sim signoff/adc4.toml power --corner tt` on the commit "Power bench at reltol 1e-4, since it stopped on a time step at the input" (2.26 mW, of which 0.19 mW in the ladder).

| Figure | Limit | tt | ss_cold | ff_hot | Bench, devices | Status |
|---|---|---|---|---|---|---|
| Code errors, 16 conversions of a 47 MHz sine | 0 | 0 (nominal) | | | adc deck 1 | met |
| Code errors, with mismatch | 0 | 0, 0 | 0, 1 | 0, 0 | adc, seeds 1 and 2 | open (ss_cold seed 2) |
| Calibration cycles from reset release to CAL_DONE | 72 | 70, 70 | 70, 70 | 70, 70 | adc, seeds 1 and 2 | met |
| Worst \|DNL\| after calibration | 0.7 LSB | 0.44, 0.45 | 0.41, 0.62 | 0.53, 0.58 | adc, seeds 1 and 2 | met |
| Missing codes after calibration | 0 | 0, 0 | 0, 0 | 0, 0 | adc, seeds 1 and 2 | met |
| Worst \|INL\| after calibration | 0.75 LSB | 0.2773, 0.3606 | 0.2494, 0.6032 | 0.3631, 0.4688 | adc, seeds 1 and 2 | met |
| Mean calibration shift (own row) | ±0.1 LSB | 0.02, -0.006667 | 0.02533, 0.006667 | -0.036, 0.001333 | adc, seeds 1 and 2 | met |
| Mean calibration shift on nominal devices (not judged) | | 0.001333 | | -0.1267 | adc, nominal | printed |
| CAL node error before a decision (own row) | 2.5 mV | 1.794, 1.816 | 2.224, 2.14 | 1.606, 1.664 | adc, seeds 1 and 2 | met |
| \|DNL\| before calibration, first comparator of each group (not judged) |  | 1.75, 1 | 2, 1 | 1.5, 1 | adc, seeds 1 and 2 | printed |
| Offset before calibration (not judged) |  | -0.875, 0.375 | -0.625, 0.125 | -0.875, 0.375 | adc, seeds 1 and 2 | printed |
| Offset after calibration (not judged) |  | 0.355, 0.345 | 0.145, 0.185 | 0.315, 0.115 | adc, seeds 1 and 2 | printed |
| Offset σ from recorded taps (not judged) |  | 0.7731, 0.8328 | 0.757, 0.8045 | 0.831, 0.947 | adc, seeds 1 and 2 | printed |
| Worst co-simulation lag (bounded at 50 ps) |  | 22.22, 15.67 | 12.57, 14.18 | 34.25, 46.93 | adc, seeds 1 and 2 | printed |
| Comparator delay at 5 mV, 0.6 V end | 1.0 ns | 0.670 ns | 1.603 ns | 0.414 ns | delay, nominal, schematic | open |
| Comparator delay at 5 mV, 0.6 V end, drawn code group | 1.0 ns | 0.798 ns | no decision inside the clock-high phase | 0.482 ns | delay, nominal, extracted | open |
| DRC errors and LVS of the drawn code group | 0, match | 0, match (242 devices) | | | signoff/code_group.toml | met |
| Input capacitance (worse of 0.6 and 1.0 V) | 200 fF | 166 fF | 165 fF | 169 fF | cin, nominal | met |
| Input capacitance split at ff_hot, 0.6 V (not judged) | | | | bus 45 fF (drawn estimate), active slice 5.39 fF, idle slice 0.97 fF | cin, nominal | printed |
| Analog plus encoder power at 400 MS/s | 4 mW | 2.26 mW | | | power, nominal | met |
| SNDR at 47 MHz, on the model | 22 dB | | | | model not built | open |

Run times, from the CI run (`bash .ci/run` on a clean clone, this machine) of the commit "cin bench: charge from the simulator's own integration, outward steps and quiet window ends". Each run is one ngspice thread with all eight cores busy, so its wall time is about its CPU time: adc 2,597 to 2,812 s a run (of which ngspice reports 1,907 to 2,028 s of analysis for deck 1 and 662 to 763 s for deck 2), cin 338 to 382 s, delay 43 to 62 s, power 597 s, the comparator fault's run 78 s. The whole CI run took 2,986 s (50 minutes), make test included. The core has 5,138 transistors (4,834 in the first cut, 6,098 with the window muxes before the reference copy was slimmed). Deck 1 is the longest part of the adc run, and nearly all of its time is device evaluation. The code group's configuration (`signoff run signoff/code_group.toml`: DRC, LVS, extraction, the delay bench at three corners and the layout fault) took 180 s of wall time on two cores outside CI.

The mean calibration shift on nominal devices at ff_hot, −0.127 LSB, lies outside the row's ±0.1 LSB. The row judges seeds 1 and 2, where the shift is −0.036 and 0.001 LSB, and the nominal figure is printed so that the systematic part of the shift stays in view. Its cause has not been traced.
