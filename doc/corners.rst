Crossing corners
================

The specification's rows are judged at tt, ss_cold and ff_hot. Each block's shortest bench also ran once at the crossings, by ``make crossings`` (benches/crossings.toml), on the committed schematic slice of this round: the first-cut comparator, the window muxes graded for 2 kΩ at ss_cold and the 7 x 7 µm CAL MIM.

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

Nominal devices, one run each. The delay column is from the first ``make crossings`` (18 minutes of wall time on five cores, 79 CPU-minutes for all three benches); the comparator and the delay bench have not changed since. The cin and CAL-path columns are from a second run of those two benches, after the cin bench was corrected (doc/failures.rst, "Input capacitance read from kick spikes") and the CAL-path bench took in group 13's window, with ``signoff sim benches/crossings.toml BENCH --corner C`` as ``make crossings`` calls it.

===========  ========  ==============  ==========  ===================================
Corner       delay     clock to Q min  cin         CAL-node error (groups 3, 13, 15)
===========  ========  ==============  ==========  ===================================
ss_hot       1.146 ns  0.587 ns        165 fF      1.16, 2.91, 2.56 mV
ff_cold      0.424 ns  0.256 ns        168 fF      0.81, 0.86, 0.62 mV
ff_hot_low   0.547 ns  0.346 ns        170 fF      1.11, 0.91, 0.66 mV
ss_cold_bcs  1.602 ns  0.614 ns        165 fF      2.23, 2.45, 2.05 mV
ff_hot_wcs   0.421 ns  0.263 ns        169 fF      0.68, 1.09, 0.82 mV
===========  ========  ==============  ==========  ===================================

The limits are 1.0 ns for delay, 200 fF for input capacitance and 2.5 mV for the CAL node. The CAL-node figure comes from benches/cal_path.sp, which clocks three groups only, so it reads lower than the whole converter's ``cal_path_error_mv`` (4.4 mV at ss_cold in the CI run). At tt and ss_cold the same bench gives 1.58 and 2.58 mV.

What fails
----------

- Delay misses at both slow crossings (1.15 ns at ss_hot, 1.60 ns at ss_cold_bcs), as it does at ss_cold. The cause is the first-cut comparator's regeneration and output buffers. A reworked slice met the delay row but did not land (doc/failures.rst).
- The CAL node of group 13 sits 2.91 mV above its tap at ss_hot (tap 58), and group 15's 2.56 mV, against 2.5 mV. At ss_cold the same bench gives 2.58 mV at the same tap, so slow devices at 1.08 V are the common factor; the cause was not read from the waveforms in this round. It is listed with the whole converter's ``cal_path_error`` row, which misses at ss_cold for the same cause.
- Input capacitance is met at all five (at most 170 fF, at ff_hot_low). The first run's 246 and 253 fF at ff_cold and ff_hot_wcs, and its failed run at ff_hot_low, came from the bench's faults, not the circuit's (the corrected bench reads the bus capacitor right and gives 165 to 169 fF at the three main corners). The corrected bench, which also ties TAP and PARK as the engine leaves them, runs to its end at ff_hot_low; which fault stopped the first run there was not isolated.

The shortest clock-to-Q is 0.256 ns at ff_cold (1.32 V, 0 °C), the figure that the logic's hold constraint needs.
