Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, given only the requirements and the plan. They worked concrete cases through it by hand and reported faults with their failing cases. The table keeps each finding, what the plan does about it, and the test or run that covers it now. "Not yet" means no test or run covers it at this stage.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - DNL is mostly assignment statistics, and the same two seeds are judged at every corner. With σ = 1 LSB and lowest-index ties the dnl row passes with a probability near 0.7.
     - fatal
     - Comparator σ sized to 0.6 to 0.7 LSB; ties go to the candidate nearest 4 taps above the previous choice; other errors held to the DNL budget.
     - Engine testbench against a reference model of the rule on random trip sets with ties (tests/logic). The adc bench prints each seed's DNL from the recorded taps (``dnl_taps_lsb``) beside the transistor DNL.
   * - 2
     - Reference taps sag under kickback: four comparators kick a tap in calibration, none to four in conversion, moving trips by 0.05 to 0.16 LSB.
     - serious
     - Each threshold tap carries a 10 x 10 µm MIM; the ladder is 13.5 Ω a quarter LSB.
     - Kick bench (benches/blocks/kick.sp: one comparator's trip with its three group-mates clocked, then gated), run by the model bench at every corner and seed and by the adc bench for its own instance; the model takes the difference between conversion and calibration from it, and ``model_dnl_error`` compares the result with deck 2.
   * - 3
     - The CAL line is slow at the low taps at ss_cold, and a capacitor on it makes that worse.
     - serious
     - No capacitor on the CAL line; TAP comes straight from registers within 0.5 ns. The switch on-resistance was measured before sizing (see the table below).
     - switch_op bench at tt and ss_cold; the adc bench's ``trips_outside_tap`` and recorded taps against fine trips, which show the CAL line 6 to 16 mV off at tt (see the design failures). The CAL-line bench is not built yet.
   * - 4
     - Unequal source impedance on the two comparator inputs gives a systematic offset of 9 to 16 mV through kickback.
     - serious
     - The reference enters through an always-on copy of the input switch; the CAL switch is an exact copy of the VIN switch; the delay bench finds the trip first.
     - delay bench (``offset_mv``, 0.10 mV at tt and ff_hot, 3.7 mV at ss_cold where the comparator does not resolve 5 mV); adc bench (``trips_outside_tap``).
   * - 5
     - Input capacitance was under-budgeted (about 7.4 fF an active slice).
     - serious
     - 6.5 fF active and 1.2 fF idle a slice, 35 fF of bus wiring.
     - cin bench at 0.6 and 1.0 V, every corner.
   * - 6
     - Level-dependent aperture at ss_cold, worth 18 dB of SNDR at 190 MHz.
     - moderate
     - Per-threshold sampling instant measured and used by the model.
     - Aperture bench (benches/blocks/aperture.sp: ramps through the trip at the 0.6 V and 1.0 V ends, timed from the CLK pin), run by the model bench at every corner and seed; the model interpolates each group's instant between the two ends, and ``sndr_190_db`` shows its effect. The transistor run of a 190 MHz sine at ss_cold against the model is not done.
   * - 7
     - Hold race where Q enters the logic at ff, 1.32 V, 0 °C.
     - serious
     - Minimum input delay on Q from the shortest clock-to-Q less the branch skew.
     - delay bench prints ``clk_to_q_min_ns``. The ff, 1.32 V, 0 °C run and the flow's hold check are not done yet.
   * - 8
     - The d_cosim boundary moves TAP at an instant the timing constraints do not promise.
     - serious
     - TAP, EN and CALMODE leave the cosimulation 0.5 ns after the edge through 75 ps bridges.
     - adc bench, every corner (the bridges are in deck 1).
   * - 9
     - Reset released asynchronously or pulsed mid-ramp loses the one-hot token.
     - serious
     - Two-flop reset synchroniser; RST_N low for at least 2 cycles; CAL_DONE on edge 72.
     - Logic testbench (reset at several phases, short pulse mid-ramp, TAP one-hot each cycle). The adc bench checks TAP one-hot on every calibration edge. The ss_cold short-reset adc case is not run yet.
   * - 10
     - CAL_DONE rises before D is valid.
     - moderate
     - D held at 0 until the first conversion reaches it.
     - Logic testbench; the adc bench counts code errors from the first valid conversion.
   * - 11
     - CI time was under-counted.
     - serious
     - Three corners; deck 2 drives only the 15 assigned inputs; faults on the delay bench.
     - Run times are recorded in the README.

Review of the first cut and of the revised calibration path
-----------------------------------------------------------

The first cut was read again after it ran, and the revised calibration path was reviewed before it was built. A second reading of the plan added one case of its own (the last row).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The global CAL line cannot follow the ramp at ss_cold. Sixty-five tap switches and sixty comparators load it with about 450 fF behind switches of up to 48 kΩ, so it sat more than 32 mV off its tap at the decisions and the recorded taps misled the assignment.
     - fatal
     - Each code group has its own CAL node behind a window mux of taps 4j−12 to 4j+12, with switch widths graded by level. PARK_LO and PARK_HI hold the window's end switch on while the ramp is outside it. Each tap switch's PMOS is in four fingers and its NMOS is minimum, and the taps from 40 up are sized for 0.8 kΩ against the comparators' kick.
     - cal_path bench (the windows of groups 3, 13 and 15, every slice calibrating: 1.49 mV at tt and 1.75 mV at ss_cold, nominal devices, at most 1.99 mV at the crossings); the adc bench's ``cal_path_error_mv`` and ``cal_shift_lsb`` rows at every corner and seed.
   * - 13
     - A shift common to all thresholds is not harmless: threshold 1 has no group below it, so a 0.5 LSB shift raises the chance of no comparator within 0.35 LSB of it from 7% to 19% at σ = 0.7 LSB.
     - serious
     - The mean shift between calibration and conversion trips is held to 0.1 LSB at every corner.
     - ``cal_shift`` row (adc bench, samples 2, three corners).
   * - 14
     - The comparator misses 1.0 ns at ss_cold. Regeneration and the first output buffer take two thirds of the time, and the 48 kΩ input switch slows the kick recovery on top.
     - serious
     - Not fixed. A reworked slice (no output buffers, a 6 µm pair, kick MIMs) gave 0.778 ns at ss_cold on the schematic and 0.900 ns on its extracted group, but its pair's channel charge lifted the CAL nodes 20 to 26 mV off their taps and its input capacitance was 402 fF, so it did not land. A sweep of pair, tail and latch found no sizing that meets delay, input capacitance and the CAL path together (doc/failures.rst, "Input pair width against delay, input capacitance and kick at ss_cold").
     - ``delay`` row at every corner; it still fails at ss_cold and is listed in signoff/pending.
   * - 15
     - Input capacitance is 244 fF at ff_hot against 200 fF, and the plan's split cannot explain it.
     - serious
     - The cin bench splits the figure (the bus estimate, one active and one idle slice on meters of their own). The split showed the bench itself wrong: it read the charge of kick spikes and stepped to 5 mV from a threshold. Corrected, it gives 166, 165 and 169 fF at tt, ss_cold and ff_hot, and the split adds up to the whole (doc/failures.rst, "Input capacitance read from kick spikes").
     - ``cin`` row at every corner, with the split printed.
   * - 16
     - A placed estimate puts the engine's worst path at 8.3 ns at the slow corner, against a 2.5 ns clock.
     - serious
     - The flow bench's first run confirmed the finding (-5.18 ns of setup slack at the slow corner after global routing). The engine was then restructured into two count stages, a decision stage that handles one tap per cycle and a placement stage, with the outputs to the core in registers of their own, which moves CAL_DONE to edge 72. Its flow runs brought the slow corner's setup slack after global routing to -0.68 ns (the fast corner's is +0.23 ns with placement parasitics), but none has finished detailed routing within the flow's time (Design failures, "Calibration engine slower than the clock").
     - The flow bench's ``flow_setup`` row, still listed in signoff/pending.
   * - 17
     - The cell schematics placed every device on a grid joined by labels, so they showed no circuit.
     - moderate
     - Each cell is drawn as its topology. The comparator is its StrongARM stacked from tail to precharge, with the clock gate on its left and the two output buffers on its right. The input and reference switches show their transmission gates side by side with the idle ground, the input switch its select logic as a row of gates, and the latch its two NAND stacks as mirrored halves. The redraw left every netlist as it was. ``make schematics-png`` exports the comparator's schematic to doc/comparator.png.
     - Rendered schematics, read by eye; nothing in CI.
   * - 18
     - A ±2 LSB window drops a comparator just past it that would have been the closest choice for threshold j±2 in about 8% of instances.
     - moderate
     - Windows of ±3 LSB (taps 4j−12 to 4j+12); the engine and the reference rule both apply them.
     - Engine testbench against the reference rule with windows, including comparators at and past the window ends (tests/logic).
   * - 19
     - One drawn group cannot stand for fifteen graded window muxes, and a CAL track through abutting groups would join every CAL node into one.
     - serious
     - The drawn group is the same in all fifteen places, the window mux is a schematic cell per group, and the CAL node is a port of the group.
     - LVS of the drawn group (signoff/code_group.toml); ``cal_path_error_mv`` on the core.
   * - 20
     - A limit on the mean shift does not protect threshold 1 from a lag that grows towards REFN.
     - moderate
     - Every local CAL node is held to 2.5 mV from its tap just before each decision in its window.
     - ``cal_path_error`` row (adc bench, samples 2, three corners).
   * - 21
     - The input-capacitance budget sums to 186.5 fF while 244 fF was measured, and the windows add tap lines across the VIN bus.
     - serious
     - The tap lines join the 10 fF estimate of wiring outside the groups. At ff_hot an active slice is 7.7 fF and an idle one 3.2 fF with its share of the VIN bus, 270 fF in all (open, finding 31).
     - ``cin`` row at every corner.
   * - 22
     - The adc bench's log scan used ``\b``, which is a backspace in a Tcl regular expression, so it never caught an error line, and every deck 1 carried d_cosim time-reversal messages.
     - serious
     - The scan moved into the measurement package with known-answer cases. It parses the co-simulation lag, bounds it and refuses every other error line.
     - Measurement tests (tests/meas/log_test.tcl); the adc bench prints ``cosim_lag_max_ps`` on every run.
   * - plan
     - In calibration all comparators kick the CAL line together while VIN, from 50 Ω, does not sag, so recorded taps are late by a common amount that no row limited. That starves threshold 1.
     - serious
     - The same fix and rows as findings 13 and 20, measured with every comparator of the core clocked in deck 1.
     - ``cal_shift`` and ``cal_path_error`` rows.

Switch on-resistance
--------------------

From the switch_op bench (0.1 µA drawn through one conducting TG, nominal devices). The input switch uses 1.0/0.13 µm devices, the tap switch 1.5/0.13 µm.

.. list-table::
   :header-rows: 1

   * - Level
     - Input TG, tt
     - Input TG, ss_cold
     - Tap TG, tt
     - Tap TG, ss_cold
   * - 0.6 V
     - 7.0 kΩ
     - 47.8 kΩ
     - 4.4 kΩ
     - 29.9 kΩ
   * - 0.7 V
     - 7.3 kΩ
     - 12.5 kΩ
     - 4.8 kΩ
     - 8.2 kΩ
   * - 0.8 V
     - 4.8 kΩ
     - 6.2 kΩ
     - 3.2 kΩ
     - 4.1 kΩ
   * - 1.0 V
     - 2.6 kΩ
     - 3.0 kΩ
     - 1.8 kΩ
     - 2.0 kΩ

At ss_cold the 0.6 V end is about three times the review's estimate for a TG of this size, because both devices are near cut-off there. The CAL line's lag between thresholds 1 and 2 at ss_cold is therefore the figure to watch when the corners are closed.

Review of the corners and the drawn code group
----------------------------------------------

The landed tree was rerun on a clean clone, the comparator was timed stage by stage at ss_cold, and one reviewer read the benches against their rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The delay row at ss_cold is not shown out of reach: the losing side discharges only through the input pair, whose gates sit at 0.6 V, and the four records only varied the sizes of one uniform slice.
     - serious
     - Open: a pull-down off the pair once the latch has tipped, the clock gate off the evaluation edge, and sizes graded by level are still to be tried.
     - Not yet. The ``delay`` row fails at ss_cold and stays in signoff/pending.
   * - 24
     - The delay bench's fine search accepts a trip that it never found: at ss_cold every fine level read high and the bench took the first.
     - serious
     - Open: the search is to fail when its first level reads high or its last low, and to start each pass well below the bracket.
     - Not yet.
   * - 25
     - The extracted delay row drives less load on Q than the schematic row, because the LVS netlist drops the slice's Q wire estimate.
     - serious
     - Open: the Q wire estimate is to move to the level above the slice.
     - Not yet.
   * - 26
     - The whole converter is never simulated on the drawn group, so every adc4 row is judged on schematic netlists with wire estimates.
     - serious
     - Open: the drawn group is to get its layout key in adc4.toml.
     - Partly: the cin bench runs adc4_analog with all fifteen groups drawn (signoff/code_group.toml). Every other adc4 bench is on schematics, listed in signoff/pending as ``drawn_core``.
   * - 27
     - cal_path_error is read at the source clock edge, before the group's own kick during the decision.
     - moderate
     - Open: the adc bench is to print the worst mean shift of any one group.
     - Not yet.
   * - 28
     - The crossings' CAL-path figures come from a bench that clocks three groups and reads 16% to 27% below the adc bench.
     - moderate
     - Open: one deck 1 at ss_cold_bcs and ss_hot, or the crossing listed as not shown.
     - Not yet.
   * - 29
     - The tap switches' four-finger PMOS carries the junction areas of one wide finger.
     - moderate
     - Open: the kit's even-finger formulas.
     - Not yet.
   * - 30
     - A seed's calibration outcome depends on decisions within a fraction of a millivolt of a tap, so the two seeds are two samples of a distribution with little margin at ss_cold seed 2.
     - moderate
     - Deck 1 keeps ngspice's default tolerance. The model bench calibrates the model on 100 instances of its corner, every comparator redrawn with the mean and spread of the seed's offsets, and prints the share within the DNL limit beside the seed's figures.
     - Model bench: ``model_dnl_yield_pct`` and ``model_dnl_median_lsb`` at every corner and seed, printed and not judged.
   * - 31
     - The drawn group's VIN tracks carried 3.4 fF a slice, and the 45 fF bus estimate was below any 1 mm bus.
     - serious
     - Bus on Metal5 inside the groups, estimated alike on the schematic; still about 270 fF.
     - ``cin`` rows of both configurations.
