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
| `bash .ci/run` | CI: installs what is missing, runs `make test`, prints signoff/pending, then `signoff run` on every configuration in signoff/ (the drawn group's beside adc4's, its log printed after) |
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
| cin | adc4_analog in conversion at 0.6 and 1.0 V, on the schematic (signoff/adc4.toml) and with every group the extracted drawn one (signoff/code_group.toml) | input capacitance, with one active and one idle slice split out |
| power | adc4_analog converting the sine, with the encoder in the kit's cells | power |
| logic | Icarus: the engine and encoder around the model on directed and random instances, and the reset test | failures, unknown bits |
| flow | the stock OpenROAD flow on adc4_logic at the slow and fast corners; `make flow` runs it, and it is left out of signoff/adc4.toml while its routing runs past its 10 minutes (signoff/pending) | route violations, setup and hold slack |

The block benches are plain decks that the model bench runs with its own models and mismatch draw: the trip points of all 60 comparators in conversion (a binary search on each input of adc4_core, benches/model/blocks.tcl), the kick of a comparator's group-mates (benches/blocks/kick.sp), each end's sampling instant from fast ramps (aperture.sp), the comparator's noise estimated from .noise (noise.sp), the ladder's taps (ladder.sp) and the CAL nodes of three groups behind their window muxes (benches/cal_path.sp). The adc bench runs the trip, kick and ladder benches of its own instance, and takes each group's CAL-node error from its deck 1.

## The model

model/adc4_model.sv has the ports of adc4_analog, so the engine and encoder run around it unchanged. Each comparator k of group j decides at its group's sampling instant after the CLK edge and is high when its input plus a Gaussian noise draw lies above its trip. In conversion the input is VIN and the trip is the trip bench's, less the kick of the group-mates that are gated. In calibration the input is the group's CAL node: the selected tap of its window plus the group's CAL-path error, or the parked window end. The ladder's taps, the sampling instants (between the two ends of the range), the noise and the kick (between the two ends) come from the block benches of the same corner and seed, written to a parameter file by benches/model/model_lib.tcl.

The figures marked "model" below come from the model: SNDR at 47 and 190 MHz, the model's DNL and its yield over redrawn instances. model_dnl_error compares the model, built from the block benches of the adc bench's own instance and calibrated by the engine, with the transistors' DNL from deck 2 of the same run. Its parameters never come from deck 2.

## Results

The full table of every figure at every corner and seed, with the devices and bench behind each, is in the datasheet (doc/datasheet.rst, generated by `make datasheet`). The table below gives each row's worst figure. Every figure in this section comes from one whole CI run, `bash .ci/run` on a clean clone of commit 5feeeca ("Datasheet generator: the DNL yield from each seeded model run's command.log"), on this machine. Corners: tt (1.20 V, 27 °C), ss_cold (1.08 V, 0 °C, slow devices, worst-case passives), ff_hot (1.32 V, 85 °C, fast devices, best-case passives). Seeds 1 and 2 draw the kit's mismatch models. All transistor figures are on schematic netlists with wire estimates, except the code group's extracted delay and input capacitance. The rows marked "model" are the real-number model's, fed by the block benches of the same corner and seed.

| Row | Limit | Worst | Where | Range over runs | Bench, devices | Status |
|---|---|---|---|---|---|---|
| Code errors, nominal devices (function_tt) | 0 | 0 | tt | 0 | adc deck 1, schematic | met |
| Code errors with mismatch (function) | 0 | 2 | ss_cold seed 2 | 0 to 2 | adc deck 1, schematic, seeds 1 and 2 | open |
| Calibration cycles, reset release to CAL_DONE | 72 | 72 | every run | 72 | adc deck 1, schematic, seeds 1 and 2 | met |
| Worst \|DNL\| after calibration | 0.7 LSB | 0.62 | ss_cold seed 2 | 0.41 to 0.62 | adc deck 2, schematic, seeds 1 and 2 | met |
| Missing codes after calibration | 0 | 0 | every run | 0 | adc deck 2, schematic, seeds 1 and 2 | met |
| Worst \|INL\| after calibration | 0.75 LSB | 0.605 | ss_cold seed 2 | 0.254 to 0.605 | adc deck 2, schematic, seeds 1 and 2 | met |
| Comparator delay at 5 mV, 0.6 V end | 1.0 ns | 1.603 ns | ss_cold | 0.417 to 1.603 ns | delay, schematic, nominal devices | open |
| The same, drawn code group, extracted | 1.0 ns | no decision | ss_cold | 0.797 ns at tt, 0.483 ns at ff_hot | delay, extracted code group, nominal devices | open |
| Input capacitance | 200 fF | 269.6 fF | ff_hot | 266.0 to 269.6 fF | cin, schematic, nominal devices | open |
| The same, every code group the drawn one, extracted | 200 fF | 275.9 fF | ss_cold | 274.2 to 275.9 fF | cin, extracted code group in all fifteen places, nominal devices | open |
| Power, analog plus encoder | 4 mW | 2.26 mW | tt | | power, schematic, nominal devices | met |
| SNDR at 47 MHz (model) | 22 dB | 23.60 dB | ss_cold seed 2 | 23.60 to 24.51 dB | model, block benches on the schematic, seeds 1 and 2 | met |
| SNDR at 190 MHz (model, stretch) | 22 dB | 24.66 dB | ss_cold | 24.66 to 25.11 dB on nominal devices, 23.63 to 24.34 dB on the seeds (printed) | model, block benches on the schematic, nominal devices | met |
| Model against transistors, calibrated DNL (model_dnl_error) | 0.2 LSB | 1.176 | ss_cold seed 2 | 0.140 to 1.176 | adc (model against deck 2), schematic, seeds 1 and 2 | open |
| Logic bench failures | 0 | 0 | | | logic, Icarus | met |
| Unknown output bits after reset | 0 | 0 | | | logic, Icarus | met |
| Flow: route violations, setup and hold slack | 0, ≥ 0 ns, ≥ 0 ns | no figure | | the flow bench is not in the configuration (signoff/pending) | flow, not run | open |
| Mean calibration shift (own row) | ±0.1 LSB | −0.036 | ff_hot seed 1 | −0.036 to 0.031 | adc, schematic, seeds 1 and 2 | met |
| CAL node error before a decision (own row) | 2.5 mV | 2.220 mV | ss_cold seed 1 | 1.606 to 2.220 mV | adc deck 1, schematic, seeds 1 and 2 | met |
| Ladder tap error, nominal devices (own row) | 0.01 LSB | 4.4e-6 | tt | 0.0073 to 0.0082 on the seeds (printed by the model bench) | ladder deck, schematic, tt | met |
| DRC errors, LVS of the drawn code group | 0, match | 0, match | | | signoff/code_group.toml, drawn group | met |

Planted faults: the engine's window slip fails the logic bench, the ladder's end cell drawn narrow fails ladder_error, and the layout fault fails the code group's LVS, so all three are caught. The comparator fault (a longer input pair) cannot be caught while the delay row it aims at already fails at ss_cold; it is listed in signoff/pending.

Figures printed but not judged: the model's DNL yield over 100 redrawn instances of each seeded run is 83 to 92% (median DNL 0.47 to 0.52 LSB); the comparator noise estimate is 1.62 to 2.62 mV rms; the kick of the group-mates is 0 to −1.0 mV; the sampling instant after CLK is 243 to 295 ps at ff_hot, 343 to 404 ps at tt and 543 to 623 ps at ss_cold; the offset σ of the 60 comparators is 0.76 to 1.01 LSB from the recorded taps; DNL before calibration (first comparator of each group) is 1 to 2 LSB.

Run times in that CI run, from each run folder's first and last file. Each run is one single-threaded ngspice or Icarus job with at most eight running at once, so its wall time is about its CPU time: adc 3,395 s on nominal devices and 3,898 to 4,213 s on the seeds (of which deck 1 is most), model 717 to 771 s on nominal devices and 847 to 946 s on the seeds, cin 507 to 654 s on the schematic and 722 to 809 s on the extracted groups, power 1,530 s, delay 97 to 148 s on the schematic and 112 to 166 s extracted, ladder 21 s, logic 50 s; the faults took 118 s after the rows, and the drawn group's DRC, LVS and extraction 12 s. The drawn group's configuration runs beside adc4's. The whole CI run took 5,380 s (90 minutes) of wall time and 39,767 s (663 minutes) of CPU time, make test included, over the 80 minutes that are its aim on 8 cores and far over the 240 CPU-minutes that are its aim: the seven adc runs alone take 28,006 s.
