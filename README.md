# adc4

adc4 is a 4-bit, 400 MS/s flash ADC hard IP on IHP SG13G2 (sg13_lv MOS, 1.08 to 1.32 V, 0 to 85 °C) for the impulse-radio UWB receiver of a wearable patient monitor. It converts 0.6 to 1.0 V (25 mV LSB) from a 50 Ω source with no sample-and-hold and no offset cancellation. Instead it uses pruning calibration: each of the 15 thresholds has four small comparators, and at start-up a calibration engine ramps the reference ladder onto a shared CAL line, records where each comparator trips and keeps, for each threshold, the free comparator that trips closest to it. The other 45 are clock-gated with their inputs grounded, and the code is the ones-count of the 60 latched outputs under the enable mask.

```
REFP ──┬─ ladder: 64 rppd resistors of 1/4 LSB, taps 0..64 ── REFN
       │        tap 4j (MIM decoupled) ─► always-on switch copy ─► REF of the 4 slices of group j
       └─ tap mux (one TG per tap, one-hot TAP) ──► CAL line
                                                       │
VIN ──► VIN bus ──► slice k: input switch ──► StrongARM ──► SR latch ──► Q[k]   (k = 0..59)
                    (VIN, CAL or ground)     (power-down)
CLK ──► inverter clock tree ──► 15 group clocks (gated by EN[k] in each comparator), logic branch
adc4_logic: reset synchroniser, calibration engine (TAP, EN, CALMODE, CAL_DONE, CAL_ERR), D = popcount(Q & EN)
```

## Building and testing

The project needs the tools of this machine's image: ngspice 45 with its Icarus bridge, xschem, Icarus Verilog, Yosys, Tcl 8.6, Magic, Netgen, KLayout and the IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk). It also needs `signoff`, the sign-off command installed on the machine, which runs the benches at every corner and judges each figure against the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in signoff/pending.

| Command | What it does |
|---|---|
| `make test` | the test command: builds the netlists and the logic, then runs the measurement known-answer tests and the logic testbenches (last line `N passed, N failed`) |
| `bash .ci/run` | CI: installs what is missing, runs `make test`, prints signoff/pending, then `signoff run` on every configuration in signoff/ |
| `make run` | the whole converter at tt with the logic, one adc bench run |
| `make crossings` | the delay, input-capacitance and CAL-path benches at the crossing corners, outside CI (results in doc/corners.rst) |

## Results

All figures are from the schematic netlists (no layout is drawn yet). Corners: tt (1.20 V, 27 °C), ss_cold (1.08 V, 0 °C, slow devices, worst-case passives), ff_hot (1.32 V, 85 °C, fast devices, best-case passives). Seeds 1 and 2 draw the kit's mismatch models, and "nominal" means no mismatch. The delay, cin, power and adc deck 1 figures come from `signoff run signoff/adc4.toml` in a CI run on a clean clone, which was stopped once those benches had finished. The DNL, INL and missing-code figures come from deck 2 of the adc bench, rerun in its final form on the deck 1 records of that same run, because deck 2 was changed after it (see doc/failures.rst).

| Figure | Limit | tt | ss_cold | ff_hot | Bench, devices | Status |
|---|---|---|---|---|---|---|
| Code errors, 16 conversions of a 47 MHz sine after calibration | 0 | 0 (nominal, seeds 1 and 2) | 0 (seed 1), 2 (seed 2) | 0 (seeds 1 and 2) | adc deck 1 | met at tt, open |
| Calibration cycles from reset release to CAL_DONE | 72 | 70 | 70 | 70 | adc deck 1, nominal and seeds 1, 2 | met |
| Worst \|DNL\| after calibration | 0.7 LSB | 0.48, 0.46 LSB | 0.72, 1.02 LSB | 0.97, 0.67 LSB | adc deck 2, seeds 1, 2 | met at tt, open |
| Missing codes after calibration | 0 | 0, 0 | 0, 0 | 0, 0 | adc deck 2, seeds 1, 2 | met |
| Worst \|INL\| after calibration (independently based) | 0.75 LSB | 0.30, 0.32 LSB | 0.58, 1.09 LSB | 0.77, 0.62 LSB | adc deck 2, seeds 1, 2 | met at tt, open |
| Comparator delay at 5 mV overdrive, 0.6 V end | 1.0 ns | 0.67 ns | no decision inside the clock-high phase | 0.41 ns | delay, nominal | open |
| Input capacitance (worse of 0.6 and 1.0 V) | 200 fF | 167 fF | 151 fF | 244 fF | cin, nominal | open |
| Analog plus encoder power at 400 MS/s | 4 mW | 2.28 mW | | | power, nominal (encoder as kit gates) | met |
| SNDR at 47 MHz, on the model | 22 dB | | | | model not built | open |

Figures printed beside them and not judged, from the same runs: systematic comparator offset 0.10 mV at tt (delay bench), shortest clock-to-Q at 200 mV 0.38 ns at tt and 0.26 ns at ff_hot, offset σ from the recorded taps 0.87 and 0.73 LSB at tt (seeds 1 and 2, quarter-LSB resolution). The power splits into 2.10 mW from VDD and 0.19 mW in the ladder. On nominal devices at tt, where the four comparators of a group are identical, the misled assignment gives two coinciding trips (DNL 1.0 LSB, one missing code); that run is judged only for code errors. The recorded taps lie outside the tap interval of the fine trip for 10 to 15 of the 15 assigned comparators in every run (``trips_outside_tap``), which is the CAL-line error described in doc/failures.rst.

Run times (CPU, with all eight cores busy): adc deck 1 (reset, calibration and 16 conversions, 232 ns of the whole converter) 29 to 30 minutes at every corner, deck 2 (coarse and fine staircase, 60 cycles at reltol 1e-4) about 19 minutes with seven runs sharing the cores; delay about 2 minutes; cin about 10 minutes; power about 18 minutes. The first whole CI run took 66 minutes of wall time on 8 cores (its deck 1 runs took 40 to 42 minutes, with more runs sharing the cores). Deck 1 is at or over the plan's budget of 30 CPU-minutes a run, and nearly all of it is device evaluation: the core has about 4,900 PSP transistors and 17,000 circuit equations, ngspice needs about 5 Newton iterations a time point and 24 time points a nanosecond, and 93% of the time is spent loading the matrix. The record itself is already the shortest the specification allows (3.5 cycles of reset, 70 of calibration, 16 conversions and the 3-cycle latency).
