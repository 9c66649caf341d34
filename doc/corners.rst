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

Nominal devices, one run each (``make crossings``, 18 minutes of wall time on five cores, 79 CPU-minutes).

===========  ========  ==============  ==========  ==========================
Corner       delay     clock to Q min  cin         CAL-node error (groups 3, 15)
===========  ========  ==============  ==========  ==========================
ss_hot       1.146 ns  0.587 ns        172 fF      0.88, 1.60 mV
ff_cold      0.424 ns  0.256 ns        246 fF      0.57, 0.35 mV
ff_hot_low   0.547 ns  0.346 ns        no value    0.83, 0.34 mV
ss_cold_bcs  1.602 ns  0.614 ns        164 fF      1.99, 1.21 mV
ff_hot_wcs   0.421 ns  0.263 ns        253 fF      0.48, 0.49 mV
===========  ========  ==============  ==========  ==========================

The limits are 1.0 ns for delay and 200 fF for input capacitance. The CAL-node figure comes from benches/cal_path.sp, which clocks two groups only, so it reads lower than the whole converter's ``cal_path_error_mv`` (4.4 mV at ss_cold in the CI run).

What fails
----------

- Delay misses at both slow crossings (1.15 ns at ss_hot, 1.60 ns at ss_cold_bcs), as it does at ss_cold. The cause is the first-cut comparator's regeneration and output buffers, and the cure is the reworked slice, which is not in the committed cells yet.
- Input capacitance misses at both fast crossings (246 fF at ff_cold, 253 fF at ff_hot_wcs), as at ff_hot.
- The cin bench gave no value at ff_hot_low: ngspice stopped at 0.50 ns with "Timestep too small" on the input node ``vin``. This was not investigated yet and is listed as open.

The shortest clock-to-Q is 0.256 ns at ff_cold (1.32 V, 0 °C), the figure that the logic's hold constraint needs.
