Crossing corners
================

The specification's rows are judged at tt, ss_cold and ff_hot. Each block's shortest bench also ran once at the crossings, by ``make crossings`` (benches/crossings.toml), on the schematic netlists: the first-cut comparator, the window muxes graded by level and the 7 x 7 µm CAL MIM.

========================  ======  =====  ====  ====  =======
Corner                    Supply  Temp   MOS   R/C   Name
========================  ======  =====  ====  ====  =======
slow, hot                 1.08 V  85 °C  ss    wcs   ss_hot
fast, cold                1.32 V  0 °C   ff    bcs   ff_cold
fast, hot, low supply     1.08 V  85 °C  ff    bcs   ff_hot_low
slow, fast passives       1.08 V  0 °C   ss    bcs   ss_cold_bcs
fast, slow passives       1.32 V  85 °C  ff    wcs   ff_hot_wcs
========================  ======  =====  ====  ====  =======

Results
-------

Nominal devices, one run each. The delay column is from the first ``make crossings`` (18 minutes of wall time on five cores, 79 CPU-minutes for all three benches). The comparator has not changed since, but the tap switches have, and they reach that bench through the parked CAL node and its off switch. At ss_cold that change moved the delay bench from no decision to 1.60 ns, so the slow crossings may have moved as well. They were not rerun. The cin column is from a run after the VIN bus was drawn on Metal5 and each slice's VIN estimated at 2.3 fF on the schematic (doc/failures.rst, "VIN bus in the drawn code group"), by ``signoff sim benches/crossings.toml cin --corner C``. The CAL-path column is from a third run with the present tap switches (PMOS in four fingers, minimum NMOS, taps 40 to 64 sized for 0.8 kΩ), by ``signoff sim benches/crossings.toml cal_path --corner C`` as ``make crossings`` calls it.

===========  ========  ==============  ==========  ===================================
Corner       delay     clock to Q min  cin         CAL-node error (groups 3, 13, 15)
===========  ========  ==============  ==========  ===================================
ss_hot       1.146 ns  0.587 ns        267 fF      1.78, 0.63, 0.47 mV
ff_cold      0.424 ns  0.256 ns        269 fF      1.01, 0.18, 0.13 mV
ff_hot_low   0.547 ns  0.346 ns        272 fF      0.92, 0.20, 0.15 mV
ss_cold_bcs  1.602 ns  0.614 ns        266 fF      1.99, 0.52, 0.36 mV
ff_hot_wcs   0.421 ns  0.263 ns        270 fF      1.00, 0.25, 0.19 mV
===========  ========  ==============  ==========  ===================================

The limits are 1.0 ns for delay, 200 fF for input capacitance and 2.5 mV for the CAL node. The CAL-node figure comes from benches/cal_path.sp as it was then, when it clocked three groups only and ramped their whole windows. At tt and ss_cold it gave 1.49 and 1.75 mV. The bench now reads taps 4j−4 to 4j+4 alone ("DNL error budget", section "Run time of the block benches"), so a new crossing run would not see the ends of the windows.

What fails
----------

- Delay misses at both slow crossings (1.15 ns at ss_hot, 1.60 ns at ss_cold_bcs), as it does at ss_cold. The pair's current at 0.6 V and 1.08 V sets it, and no sizing tried met delay, input capacitance and the CAL path together (doc/failures.rst, "Input pair width against delay, input capacitance and kick at ss_cold").
- The CAL node met 2.5 mV at all five (at most 1.99 mV, group 3 at tap 23, ss_cold_bcs). The earlier run missed at ss_hot, 2.91 mV at group 13's tap 58, with one-finger tap switches sized for 2 kΩ everywhere. The taps from 40 up now have 0.8 kΩ against the comparators' kick, and the PMOS of every tap switch is in four fingers (doc/failures.rst, "Wide PMOS in one finger").
- Input capacitance misses at all five (266 to 272 fF), as at the three main corners, because of the VIN bus and its drops to the 60 input switches (doc/failures.rst, "VIN bus in the drawn code group").

The shortest clock-to-Q is 0.256 ns at ff_cold (1.32 V, 0 °C), the figure that the logic's hold constraint needs.
