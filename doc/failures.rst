Design failures
===============

Each entry is a failure met while building adc4, with its cause and the fix or the reason it is still open.

Comparator memory from the latch load
-------------------------------------

The first comparator drove the NAND latch straight from its regeneration nodes. The delay bench at tt found the trip 8.5 mV above the reference, and the ±5 mV alternating input never toggled the output. The NAND input capacitance depends on the latch state (the other stack device is on or off), so the held decision loaded one side of the race more than the other and the comparator favoured its previous answer.

Fix: each regeneration node drives a two-inverter buffer, and only the buffers see the latch. The delay bench at tt then gave a systematic offset of 0.05 mV and clean toggling.

Supplies lost on a long port list
---------------------------------

The first input-capacitance run drew no supply current: the whole core floated at about 0.32 V and ``cin_ff`` came out near 45 pF. ngspice 45 had left ``VDD`` and ``VSS`` unconnected without a message. They stood last on the 252-port line of ``adc4_core``, and the instance line also tied select and enable inputs to the supply node ``vdd``. Moving the supplies to the front of the port list cured it, and so did renaming the bench's supply node, while a 300-port test subcircuit of resistors was correct either way. We did not isolate the cause inside ngspice.

Fix: ``VDD`` and ``VSS`` lead the port lists of ``adc4_core`` and ``adc4_analog``, and the benches name their supply node ``vsupply``. The adc bench stops when TAP is not one-hot at a decision, and it prints how many comparators never tripped on the ramp.

Comparator delay at ss_cold
---------------------------

The delay bench gives 0.71 ns at tt but 1.53 ns at ss_cold (1.08 V, 0 °C, slow devices), against the specification's 1.0 ns. At 0.6 V the input pair has about 0.1 V of overdrive at the slow corner, so integration and regeneration take about 0.7 ns after the internal clock. The first output buffer then switched late on the slow fall and took another 0.5 ns. Skewing the buffers (a strong PMOS in the first inverter, a strong NMOS in the second) brought the figure to 1.43 ns. Trials with a wider, shorter input pair (0.9/0.13 µm, the same area) and a larger tail did not finish the decision inside the 1.25 ns clock-high phase at 5 mV, so the latch kept the previous answer.

The input switches were then narrowed from 1.0 to 0.6 µm to meet the input capacitance (245 fF at 0.6 V with 1.0 µm, 167 fF with 0.6 µm, cin bench at tt). At ss_cold the narrower switch has about 80 kΩ at 0.6 V, and the delay bench no longer sees the output toggle at ±5 mV: the trip found from below sits 3.7 mV above the tap and the alternating input never flips the latch. The comparator input node now recovers too slowly from its own kickback, and the decision is not complete inside the clock-high phase.

Still open: the delay row is listed in signoff/pending. The corner work has to trade the switch width (input capacitance) against ss_cold speed, for example with a faster comparator at 0.6 V or a bootstrapped or low-threshold input path.

Integration tolerance and millivolt trips
-----------------------------------------

With ngspice's default ``reltol`` of 1e-3 the delay bench moved the trip by 1.4 mV and the delay by 30 ps against ``reltol=1e-4``. Benches that resolve trips below a millivolt (delay and both staircases of the adc bench) run at ``reltol=1e-4``. The calibration deck runs at 1e-3, because its recorded taps are 6.25 mV apart and it is the longest run, and so do the input-capacitance and power decks, which average charge over several cycles.

CAL line kicked by sixty comparators
------------------------------------

The waveforms of the first adc run at tt (nominal devices) show the CAL line far from its tap during calibration. When the 60 comparators start to evaluate, the CAL line drops about 55 mV, and at reset it jumps about 60 mV above the tap. Behind about 4.4 kΩ of tap switch and some 450 fF of switch, comparator and wire load, it has not settled when the next decision starts (16 to 34 mV above the tap at the edge). The reference taps, behind their MIM capacitors, move by less than 4 mV. The recorded taps of that run still land at the nominal thresholds (tap 4j or 4j−1), so most of the disturbance is common to both inputs of a comparator, but how it splits between them has not been measured.

The adc bench then measured what it costs. With nominal devices at tt, every assigned comparator trips in conversion within 0.4 mV of its own group's threshold, but its recorded tap lies 1 to 2.5 taps (6 to 16 mV) lower, and the shift changes from threshold to threshold (all 15 fine trips fall outside their recorded tap intervals). Because the four comparators of a group are identical there, the shift decides the assignment: threshold 4 took a comparator of group 5, the choices moved up one group from there, and thresholds 8 and 9 both took comparators of group 9, so two trips coincide and the converter has a missing code and a DNL of 1 LSB on nominal devices. The function row (codes within one of the ideal quantizer) still passes.

Still open: this is the CAL-line entry of the error budget, and at ss_cold the tap switch has 30 kΩ at 0.6 V. The CAL-line bench (CAL voltage at each decision less its tap, at tt and ss_cold) is the next step, together with a stiffer CAL path or a calibration-only kickback barrier.

Bare slice inputs in the trip deck
----------------------------------

The coarse staircase of the adc bench's deck 2 stopped three of the seven CI runs (tt, ss_cold seed 1, ff_hot seed 1) with "timestep too small" at a slice input. Each assigned input was driven through 50 Ω with nothing but its own switch on the node, so the node's time constant was below a picosecond while the comparator kicked it every cycle. Replacing the ``floor()`` behavioural staircase with PWL sources of 50 ps steps did not cure it on its own. Each input now also carries 150 fF for the rest of the VIN bus, as the delay bench does, so the comparator sees the source impedance it has in deck 1. Two of the seven runs still stopped at ``reltol=1e-3`` at comparator 0's input near 0.6 V, so both passes of deck 2 now run at ``reltol=1e-4``, as the fine pass already did.

Log scan that never fired
-------------------------

The adc bench scanned each ngspice log for error lines with a pattern written as ``\b(Error|Fatal)``. In a Tcl regular expression ``\b`` is a backspace, not a word boundary, so the scan matched nothing and every run passed it. The logs of the first CI run carried 12 to 48 lines of the form ``Error: time reversal (1.00909e-07->1.009024395e-07) in Icarus Shim VPI!``. They come from d_cosim, which cannot roll Icarus back when ngspice rejects a time step, so the logic runs ahead of the analog time by the rejected step.

Fix: the scan is now ``simulator_log`` in the measurement package, with known-answer cases (a clean log, a log with lags of known size in both orders, an error line at the start of a line, a step that is too small, truncated and garbled reports). It takes the lag from each time-reversal report, and the bench fails when the lag exceeds 50 ps, a tenth of the 0.5 ns at which the logic's outputs leave the co-simulation. Any other error line fails the run. A deck 1 of the first cut at ss_cold (nominal devices) gave 44 time-reversal lines and 34 three-line reports, with a worst lag of 15.7 ps.
