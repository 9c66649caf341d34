DNL error budget
================

The limit is 0.7 LSB on the worst code of one instance, after calibration. DNL is taken from the conversion-mode trip points of the 15 assigned comparators, with the ideal LSB of (REFP − REFN)/16 = 25 mV. Because the encoder counts ones, the code edges are the sorted trip points, so a code can only go missing when two trips coincide or an end code leaves the input range.

Most of the DNL is the distance from each threshold to the nearest free comparator, which no circuit improvement removes. The plan's Monte Carlo of the assignment rule ("adc4 architecture", section "Budgets": 60 Gaussian trips, quarter-LSB taps, 10,000 instances) puts 94.5% of instances within 0.7 LSB at σ = 0.7 LSB, and 92% once 0.05 LSB of other error is added on each threshold. Every other source therefore has to stay within the small shares below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 22 40

   * - Source
     - Budget
     - Estimate or figure
     - Measured by
   * - Offset after assignment (statistics of the rule)
     - most of 0.7 LSB
     - σ of the comparator offset about 16 mV (0.65 LSB) from the pair's 5.5 mV·µm on 0.12 µm²
     - adc bench: ``dnl_taps_lsb`` (recorded taps alone) beside ``dnl_lsb``
   * - Ladder mismatch
     - 0.01 LSB
     - ladder bench at tt: worst tap 4e-6 LSB on nominal devices, 0.0080 and 0.0075 LSB at seeds 1 and 2, worst threshold step 0.0049 and 0.0060 LSB; nominal 2e-6 LSB at ss_cold and 1.7e-4 LSB at ff_hot
     - ladder bench: the whole core's operating point with the clock low, ``ladder_error_lsb`` and ``ladder_step_error_lsb``, taps written to ``ladder_taps.txt``
   * - Tap resolution
     - in the rule's statistics
     - ±0.125 LSB on each recorded trip, uniform
     - adc bench: ``trips_outside_tap`` counts fine trips outside their recorded tap interval
   * - Reference-tap kickback
     - 0.03 LSB
     - kick bench, nominal devices, trip with the mates clocked less gated: −0.2 mV at the 0.6 V end and −0.6 mV at the 1.0 V end at tt, 0 and −0.4 mV at ss_cold, −0.6 and −0.8 mV (0.032 LSB) at ff_hot, in steps of 0.2 mV
     - kick bench: slice 0's trip with its three group-mates clocked on inputs at the threshold, then gated (``kick_low_mv``, ``kick_high_mv``)
   * - Calibration path: the group's CAL node against its tap, and the mean shift between calibration and conversion trips
     - 2.5 mV (0.1 LSB) on every node, 0.1 LSB on the mean
     - cal_path bench, nominal devices, groups 3, 13 and 15 with the fingered switches and the CAL node's MIM, read at taps 4j−4 to 4j+4: worst 1.12 mV at tt, 1.69 mV at ss_cold and 0.49 mV at ff_hot, signed mean 0.93, 0.20 and 0.09 mV at tt, 1.62, 0.44 and 0.19 mV at ss_cold and 0.34, 0.11 and 0.06 mV at ff_hot (``cal_error_g3_mv`` and so on)
     - adc bench: ``cal_path_error_mv`` and ``cal_shift_lsb``, rows of the project's own at every corner and seed
   * - Input-path mismatch, VIN against CAL switch
     - 0.01 LSB
     - the two TGs are exact copies
     - adc bench: recorded tap against fine trip
   * - Comparator noise
     - 0.04 LSB
     - noise bench, nominal devices: 1.84 mV rms at tt, 2.60 mV at ss_cold and 1.67 mV at ff_hot, an estimate at a held integration bias (see below); 1.64 to 1.70, 2.31 to 2.62 and 1.61 to 1.67 mV on seeds 1 and 2
     - noise bench: ``noise_uv_rms``, the input-referred density at the integration bias over 1/(2 T_int), with T_int timed in the same deck
   * - Aperture
     - no static share
     - moves the sampling instant, not the trip, so it costs SNDR rather than DNL. Aperture bench, nominal devices, from the CLK pin's edge: 393 ps at the 0.6 V end and 343 ps at the 1.0 V end at tt, 623 and 564 ps at ss_cold, 294 and 242 ps at ff_hot, so the spread is 59 ps at ss_cold against its 100 ps. Each figure is the mean of a rising and a falling ramp's instant, each bracketed to 20 ps
     - aperture bench: ramps of 0.25 V/ns through each end's tap, timed from the CLK pin through the clock tree

The figures in the table are the block benches' printed figures from the model bench (nominal devices at each corner, and at tt the seeds for the ladder) in the CI run of commit 118df7e ("Noise bench at a held integration bias", `bash .ci/run` on a clean clone). The comparator's offset σ is the plan's estimate; the adc bench measures 0.76 to 0.95 LSB from the recorded taps of the seeded runs.

A shift that is the same at every tap is not harmless, although it leaves the spacing of the thresholds alone. It moves every choice to one side, and threshold 1 (or 15) has no group beyond it to fill the gap. At σ = 0.7 LSB the chance that no comparator lies within 0.35 LSB of threshold 1 rises from 7% to 19% at a 0.5 LSB shift. That is why both the mean shift and every node's error have limits of their own.

With 3 kΩ switches the CAL node's error came from the comparators' kick, not from lag behind the ramp: it was always positive (the node above its tap), because the reset of the four comparators lifts the node by about 2.4 mV at ss_cold and not all of it decays by the next decision. The switches are now sized for 2 kΩ at ss_cold (19 µm at tap 0 down to about 1 µm at tap 64), and each CAL node has a 7 x 7 µm MIM against the kick during the decision (doc/failures.rst, "Calibration trips late").

The kick lowers the trip, as it would if the clocked mates pulled the shared threshold tap down while slice 0 integrates. The tap's waveform has not been examined. The kick is larger at the 1.0 V end, and at ff_hot it exceeds its 0.03 LSB share by 0.002 LSB. The search steps are 0.2 mV, so each figure carries ±0.2 mV.

The noise figure is an estimate, and it is about twice its share. ngspice has no periodic noise analysis, and the StrongARM has no free-running DC state that matches its integration phase. With the clock high and nothing held, the operating point is the balanced latch with the input pair in triode about 50 mV above ground, which describes no phase of a conversion. The bench therefore holds the integration phase: the clock high, so that the tail carries its full current, the pair's drains held 0.35 V below VDD (about where the latch starts) by sources through 0 V ammeters, and the regeneration nodes held at VDD as precharged. The differential current into the held drains is the current that integrates on their capacitance, so its density, referred to the input by the pair's transconductance and integrated over 1/(2 T_int), is the noise of an ideal integrator of length T_int. The pair carries 15.8 µA a side at tt, 7.8 at ss_cold and 26.7 at ff_hot there. Per .noise's list of generators, the pair's channels and the input and reference switches' channels (thermal noise reaching the gates through the switches' resistance) give most of it. The figure leaves out the noise of the regeneration phase, which the integration's gain divides, and it takes a brick-wall bandwidth for the integrator's sinc. A transient with a seeded noise source sized from this density, which ngspice can run, would check it; it is not built. The integration time comes from the same deck, from the internal clock's rise to the first regeneration node leaving its precharge, and is 140 ps at tt, 398 ps at ss_cold and 74 ps at ff_hot, so the short integration at ff_hot leaves a wide noise bandwidth.

The noise bench's .noise at tap 32 of its ladder gives 1.89 nV/√Hz at tt, which is 4kTR of the ladder's two halves in parallel (216 Ω), so the kit's rppd model makes thermal noise in .noise.

The design has no feedback amplifier and no self-biased block. The comparator is a clocked StrongARM, the switches and the clock tree are plain CMOS, and the ladder is passive, so no stability or start-up analysis applies.

Run time of the block benches
-----------------------------

The model bench runs every block bench once for each corner and sample, nine times in a CI run, so the searches are kept short. The kick and aperture searches start narrow and move or widen their brackets when a pass does not bracket, and fail only when that does not help either. The aperture bench bisects on the ramps' time offsets and takes the mean of the rising and the falling instant, so it needs no static trip. The noise bench bisects from narrow brackets in its second round. The cal_path bench ramps the three groups at once over taps 4j−6 to 4j+4 only and reads 4j−4 to 4j+4, so the worst node at the ends of a window (group 3 near tap 24, for example) is left to the adc bench's ``cal_path_error_mv`` row. Its signed means are now centred on each threshold, which moves group 15's (window 48 to 64) from 0.28 to 0.19 mV at ss_cold.

CPU time of one run on one thread, nominal devices, with the kit's models loaded, against the earlier searches at tt:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Earlier, tt
   * - kick
     - 59 s
     - 52 s
     - 64 s
     - 104 to 132 s
   * - aperture
     - 51 s
     - 43 s
     - 56 s
     - 310 to 346 s
   * - noise
     - 18 s
     - 16 s
     - 19 s
     - 19 to 103 s
   * - cal_path
     - 74 s
     - 70 s
     - 77 s
     - 294 to 373 s

The kick bench is over its 40 s. Its two fine passes at each end (0.2 mV steps at the tight tolerance) take about 38 of its 65 clock cycles, and a cycle costs about 0.8 s.
