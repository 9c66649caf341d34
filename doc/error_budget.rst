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
     - 0.005 LSB: each 10 x 0.25 µm rppd resistor has σ(R)/R of 1.5 %·µm / √2.5 µm² = 0.95%, and an LSB spans four of them
     - not measured yet (ladder bench not built)
   * - Tap resolution
     - in the rule's statistics
     - ±0.125 LSB on each recorded trip, uniform
     - adc bench: ``trips_outside_tap`` counts fine trips outside their recorded tap interval
   * - Reference-tap kickback
     - 0.03 LSB
     - taps decoupled by a 10 x 10 µm MIM behind about 50 Ω of ladder
     - not measured yet (kick bench not built)
   * - Calibration path: the group's CAL node against its tap, and the mean shift between calibration and conversion trips
     - 2.5 mV (0.1 LSB) on every node, 0.1 LSB on the mean
     - cal_path bench, nominal devices, group 3's window (taps 0 to 24): 1.74 mV at ss_cold and 1.69 mV at tt with 3 kΩ switches, 1.62 mV and 1.07 mV with 2 kΩ switches, both without the CAL node's MIM
     - adc bench: ``cal_path_error_mv`` and ``cal_shift_lsb``, rows of the project's own at every corner and seed
   * - Input-path mismatch, VIN against CAL switch
     - 0.01 LSB
     - the two TGs are exact copies
     - adc bench: recorded tap against fine trip
   * - Comparator noise
     - 0.04 LSB
     - at most 1 mV rms, to be estimated from .noise
     - not measured yet (noise bench not built)
   * - Aperture
     - no static share
     - moves the sampling instant, not the trip, so it costs SNDR rather than DNL
     - not measured yet (model bench not built)

A shift that is the same at every tap is not harmless, although it leaves the spacing of the thresholds alone. It moves every choice to one side, and threshold 1 (or 15) has no group beyond it to fill the gap. At σ = 0.7 LSB the chance that no comparator lies within 0.35 LSB of threshold 1 rises from 7% to 19% at a 0.5 LSB shift. That is why both the mean shift and every node's error have limits of their own.

With 3 kΩ switches the CAL node's error came from the comparators' kick, not from lag behind the ramp: it was always positive (the node above its tap), because the reset of the four comparators lifts the node by about 2.4 mV at ss_cold and not all of it decays by the next decision. The switches are now sized for 2 kΩ at ss_cold (19 µm at tap 0 down to about 1 µm at tap 64), and each CAL node has a 7 x 7 µm MIM against the kick during the decision (doc/failures.rst, "Calibration trips late").

The design has no feedback amplifier and no self-biased block. The comparator is a clocked StrongARM, the switches and the clock tree are plain CMOS, and the ladder is passive, so no stability or start-up analysis applies.
