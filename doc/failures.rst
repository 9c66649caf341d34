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

Fix: the global CAL line is gone. Each code group has its own CAL node behind a window mux of the taps 4j−12 to 4j+12, with switch widths graded by level and the window's end switches held on by PARK_LO and PARK_HI while the ramp is outside it. The cal_path bench (group 3's window, taps 0 to 24, nominal devices) put the node 1.7 mV off its tap at ss_cold with 3 kΩ switches, and the first adc run of the new path at tt (nominal devices) put the worst node 3.1 mV off (group 8 at tap 44). The error grows towards the middle of the ladder, so the switches were made 2 kΩ at ss_cold, which took group 3's figure from 1.7 to 1.1 mV at tt. The recorded taps of that run were still about one tap (group 15 two taps) above the conversion trips, which points at the kick of the four slices on their shared CAL node during the decision, so the node also got a 7 x 7 µm MIM (see "Calibration trips late").

Bare slice inputs in the trip deck
----------------------------------

The coarse staircase of the adc bench's deck 2 stopped three of the seven CI runs (tt, ss_cold seed 1, ff_hot seed 1) with "timestep too small" at a slice input. Each assigned input was driven through 50 Ω with nothing but its own switch on the node, so the node's time constant was below a picosecond while the comparator kicked it every cycle. Replacing the ``floor()`` behavioural staircase with PWL sources of 50 ps steps did not cure it on its own. Each input now also carries 150 fF for the rest of the VIN bus, as the delay bench does, so the comparator sees the source impedance it has in deck 1. Two of the seven runs still stopped at ``reltol=1e-3`` at comparator 0's input near 0.6 V, so both passes of deck 2 now run at ``reltol=1e-4``, as the fine pass already did.

Log scan that never fired
-------------------------

The adc bench scanned each ngspice log for error lines with a pattern written as ``\b(Error|Fatal)``. In a Tcl regular expression ``\b`` is a backspace, not a word boundary, so the scan matched nothing and every run passed it. The logs of the first CI run carried 12 to 48 lines of the form ``Error: time reversal (1.00909e-07->1.009024395e-07) in Icarus Shim VPI!``. They come from d_cosim, which cannot roll Icarus back when ngspice rejects a time step, so the logic runs ahead of the analog time by the rejected step.

Fix: the scan is now ``simulator_log`` in the measurement package, with known-answer cases (a clean log, a log with lags of known size in both orders, an error line at the start of a line, a step that is too small, truncated and garbled reports). It takes the lag from each time-reversal report, and the bench fails when the lag exceeds 50 ps, a tenth of the 0.5 ns at which the logic's outputs leave the co-simulation. Any other error line fails the run. A deck 1 of the first cut at ss_cold (nominal devices) gave 44 time-reversal lines and 34 three-line reports, with a worst lag of 15.7 ps.

Calibration trips late
----------------------

The first adc run with the group CAL nodes (tt, nominal devices, 3 kΩ window switches) recorded every comparator about one tap (6.25 mV) above the point where it trips in conversion, and group 15 two taps above. The CAL nodes sat only 1 to 3 mV above their taps just before the decisions, so the error arises during the decision itself. In calibration the four slices of a group kick their shared CAL node, which has about 60 fF behind a 2 to 3 kΩ switch, while their reference inputs share the threshold tap with its 150 fF MIM. The input side therefore dips further than the reference side while the pair integrates, and the comparator needs a higher tap to trip. In conversion the input comes from the VIN bus and the 50 Ω source, which does not dip.

Fix: a 7 x 7 µm MIM (about 75 fF) on each CAL node. A 10 x 10 µm one matched the threshold tap but slowed the node, and the cal_path bench put group 3's node 2.4 mV behind its tap at ss_cold, so the smaller one was taken. The ``cal_shift`` row measures what is left.

Deck 1 outgrew its time
-----------------------

The window muxes added 1,264 transistors to the 4,834 of the core. A deck 1 at tt (nominal devices, other simulations sharing the machine) then took 3,962 s of analysis, where the first cut had taken about 1,800 s in CI, and the whole adc run hit the bench's 100-minute limit in deck 2. A 25 ns profile of both cores gave 446 s against 328 s with the same number of time points (1,808 and 1,763), so the cost follows the device count. Two changes gave time back. The reference copy of the input switch is now its on TG and the off devices that mirror the input side's junctions (5 transistors instead of 21, 960 fewer in the core). Deck 2 is one staircase of 1 mV steps over ±0.6 LSB around the recorded tap (32 cycles) instead of a coarse and a fine pass (44 cycles). The adc bench may now take 110 minutes.

Still open: sharing one select inverter for each tap line among the seven windows that use it would remove about 570 more transistors.

Ladder resistor shorter than the kit allows
-------------------------------------------

The ladder segment used rppd resistors 0.25 µm long and 10 µm wide. Drawing the code group showed that the kit's rppd is at least 0.5 µm long (Rppd.e), and Magic's generator refuses anything shorter, so the schematic could never match a layout. The resistors are now 14.8 x 0.5 µm, which gives the same 13.5 Ω a quarter LSB in an .op at tt.

Drawing the code group in Magic
-------------------------------

layout/code_group.tcl draws the group with Magic's IHP technology. Several of its steps work round the tools:

- Magic writes no EXTBlock layer over rppd, so the script sets it with ``property MASKHINTS_EXTBLOCK``. The values must carry ``um``, because bare numbers are scaled wrongly.
- Magic's MOS generators add Metal2 stubs that break M2.d, so the transistors are drawn directly.
- Contacts are painted last, because a later diffusion or metal paint erases them.
- ``load`` reads a stale .mag and paints over it, so make runs Magic in an empty folder.
- The cap generator refuses MIMs under 2 µm, so small MIMs are drawn by hand with a TopMetal1 pad at least 1.64 µm wide (TM1.a) and Via4 kept 0.81 µm from any MIM.
- ``plot pnm`` without a display draws only contacts, so the picture is rendered by KLayout.

The group was drawn for a candidate slice (a comparator without output buffers, with a 6 µm pair and kick-cancelling MIMs, and a switch cell that holds both the input and reference switches). On that candidate's netlist it passed the kit's DRC, matched in LVS and gave 0.90 ns at ss_cold, 0.47 ns at tt and 0.28 ns at ff_hot in the delay bench on the extracted group, with a systematic offset of −5.6 mV at ss_cold against −0.4 mV on the schematic. With a 2 µm pair the extracted delay at ss_cold was 1.58 ns, because about 3 fF of fixed wiring on each regeneration node dominates small devices. The candidate slice did not reach the repository in this round (its input capacitance was not settled), and the drawing was then changed to the committed slice.

The script now draws the committed slice device for device, as netlisted (236 MOS, all single fingers, the four rppd between two dummies and the two MIMs). signoff/code_group.toml, which CI runs, finds no DRC error, and LVS matches 242 devices and 22 ports. The first drawing put the trip of the extracted group 39.5 mV below its tap at tt, against 0.1 mV on the schematic. The extraction showed 1.0 fF from the comparator's internal clock track to op and 0.16 fF to on, because the clock track ran beside op's track only. The second drawing shielded both regeneration tracks with supply tracks, which put the trip 0.3 mV from the tap at tt.

That drawing spread the comparator over two rows and gave 1.10 ns at tt on the extracted group. The delay bench was run on copies of its extracted netlist with the wiring capacitance of one node pair removed at a time. Removing it from on and op gave 0.76 ns, from bn and bp, xn and xp, or the internal clock about 1.01 ns each, from the outputs 1.06 ns and from the tail 1.07 ns. On that drawing a third shield between on and op had cost 50 ps, and a clock track cut back to its devices had gained only 6 ps.

The StrongARM core is now one mirror-symmetric column on the slice's axis (layout/comparator.tcl). Its gates run across the column, with the tail device at the bottom, the pair on the tail's diffusion, the cross-coupled NMOS on xn and xp, and the cross-coupled and precharge PMOS above the well edge. Each regeneration node reaches the far half's gates and its own first inverter on a metal3 level of its own, and the clock comes down the axis. The column alone gave 0.90 ns at tt. Moving the two cross links 1 µm apart, the bn and bp tracks away from them and the clock track in row 3 away from CLK gave 0.82 ns. Pads for the tail device right beside it took 0.9 fF off the internal clock but no measurable time, and drawing the inverters 1 µm higher in the row, next to the well edge, gave 0.80 ns. The extraction now puts 2.4 fF of wiring on each regeneration node, 3.2 fF on the internal clock, 1.0 fF on bn and bp, 0.95 fF on xn and xp, and almost none on the tail.

The extracted delay is 0.80 ns at tt and 0.48 ns at ff_hot (0.67 and 0.42 ns on the schematic), and the trip sits 0.1 mV from the tap at both. At ss_cold the comparator gives no decision at 5 mV, as on the schematic. No device was resized for the delay.

Co-simulation reports split mid-line
------------------------------------

In the whole CI run of the new calibration path, two of the seven adc runs (tt seed 1, ss_cold seed 2) stopped after deck 1 on "a co-simulation report without its XSPICE and Cosim times". ngspice's stdout and stderr were written to one file, and a d_cosim report on one stream was cut in the middle of a line by the Icarus shim's time-reversal lines on the other. The log scan rightly refused the garbled report.

Fix: the adc bench writes the two streams to separate files (NAME.log and NAME.err) and scans both. Deck 1 of both runs had completed, and its records, read with the bench's own code, gave 0 code errors at tt seed 1 and 1 at ss_cold seed 2, 70 calibration cycles in both, and CAL-node errors of 2.6 and 4.2 mV.

Power bench stopped at 14.7 ns
------------------------------

In every run the power bench stopped at 14.7 ns with "Timestep too small" at the core's clock node. Its partial average (2.39 mW) had been read as the result. The bench's adc4_analog instance tied TAP64 low and had its PARK lines shifted by one, so the CAL nodes of groups 12 to 14 floated and group 15's window had both ends on.

Fix: TAP and PARK are tied as the engine leaves them after its ramp (TAP64 high, PARK_HI1 to PARK_HI12 high), and the run covers 17 conversions, two periods of the sine. It now gives 2.28 mW at tt. The cin bench still ties every TAP and PARK line low, so its CAL nodes float too. The crossing run of cin at ff_hot_low stopped on a time step too small at the input node, and it has not been checked whether the two are linked.

Reworked slice: the pair's channel charge on the CAL node
---------------------------------------------------------

A reworked slice was built to meet the delay row at ss_cold: a comparator without output buffers (the SR latch's stacks see the regeneration nodes directly), a 6/0.13 µm pair in two fingers with a tail as wide, a 2.2 fF MIM from each input to the internal clock against the pair's kick, 1.5 µm TGs in one input switch cell for VIN, CAL and the reference copy, and CALMODE buffers shared by the four slices of a group (about 1,080 fewer transistors in the core). Its code group was drawn and passed the kit's DRC and LVS. In the delay bench it gave 0.375, 0.778 and 0.232 ns at tt, ss_cold and ff_hot on the schematic, and 0.466, 0.900 and 0.275 ns on the extracted group, all nominal devices; with the tail drawn 1.3 µm long instead of 0.13 µm it gave 1.19 ns at ss_cold, and with the pair drawn 1.3 µm long 0.934 ns, which the delay row would not catch.

It did not land, because the calibration no longer matched the conversion:

- adc bench at tt, nominal devices: the recorded taps fell below the thresholds from group 8 upwards, by four taps at group 15, the CAL node of group 15 sat 25.9 mV above its tap before a decision, deck 1 had 1 code error and deck 2 stopped because comparator 48 did not trip within ±0.6 LSB of its recorded tap. The runs at tt with seeds 1 and 2 stopped on a co-simulation lag of 51.5 ps against the bench's 50 ps bound; ss_cold seed 2 and ff_hot seed 1 reported CAL-node errors of 15.9 and 18.9 mV before they were stopped.
- cal_path bench (groups 3, 13 and 15, every slice calibrating): 19.8 mV at tt and 23.8 mV at ss_cold, at taps 62 to 64; the committed slice gives 1.6 and 2.6 mV in the same bench.

Cause, from the waveforms of group 15 at tt: while the clock is low the tail floats up to about 0.58 V as the pair follows its gate, and the pair's channel charge (about 12 fF of gate, switched off from 1 V of gate-source voltage) returns to the gate. The four slices lift the CAL node about 30 mV above its tap, and 1.25 ns behind the window switch leaves 19 mV at the next decision. The charge grows with the input level, so the error is largest at the top of the ladder. In conversion the 50 Ω source absorbs the same charge. Without the kick MIMs the cal_path error was 22 mV at tt and the delay 0.989 ns at ss_cold, so the MIMs are not the cause.

The same slice also raised the input capacitance: 17.8 fF an active slice and 1.8 fF an idle one, 402 fF in all at tt and 389 fF at ff_hot (the corrected cin bench below, nominal devices), against 5.3 fF, 1.0 fF and 166 fF for the committed slice.

A trial with the window switches of taps 40 to 64 sized for 0.6 kΩ at ss_cold instead of 2 kΩ (cal_path bench, tt) took group 13's error from 19.8 to 5.9 mV and group 15's to 5.5 mV, so the error follows the switch resistance nearly in proportion.

Still open: the reworked slice needs a CAL node that stays within 2.5 mV of its tap against this charge (window switches of about 0.25 kΩ at the top taps by that proportion, or a pair that releases less charge) and an input path that fits 200 fF, before it can replace the committed slice. The delay row stays listed in signoff/pending.

Input capacitance read from kick spikes
---------------------------------------

The cin bench stepped the input from 0.6 to 0.62 V and from 1.0 to 0.98 V, and took the charge from its meter with a trapezoid over the saved points, in windows that began and ended on a rising clock edge. Each step ended 5 mV from threshold 1 or 15, so with the comparator's systematic offset of about 5 mV the comparator there could change its decision across the step. The split added to the bench showed the error plainly: the 45 fF bus capacitor, whose charge is exactly 45 fF times the step, read anything from 15 to 163 fF. At the window ends the input carries the kick of the edge, and a trapezoid over sharp kick currents does not cancel them the way the simulator's own integration does.

Fix: the step goes outward from each end of the range (0.6 to 0.58 V, 1.0 to 1.02 V), 45 mV from the nearest threshold; the windows run from 0.2 ns before one rising edge to 0.2 ns before another, where the input is quiet (it then shows a 20.07 mV step for 20 mV); and each meter's current is integrated on 1 pF by a behavioural source, so that the kick charges cancel as they do in the circuit. The bench also ties TAP and PARK as the engine leaves them, as the power bench does, so that no CAL node floats.

On the committed slice the corrected bench gives 166, 165 and 169 fF at tt, ss_cold and ff_hot (nominal devices), with 5.3 fF an active slice and 1.0 fF an idle one at ff_hot, and the split adds up to the whole (45 + 15 × 5.4 + 45 × 0.97 = 169 fF). The 254 fF read earlier at ff_hot was the bench's error, not the circuit's. The row was met then on a VIN bus estimate of 35 fF, which drawing the group showed to be too low ("VIN bus in the drawn code group").

CAL nodes off their taps at the top and the bottom of the ladder
----------------------------------------------------------------

The whole converter's ``cal_path_error`` misses 2.5 mV at ss_cold (4.4 mV, group 13 at tap 62, seed 1) and at tt (2.6 mV, group 11 at tap 55, seed 1), and the cal_path bench, once it followed group 13's window too, missed at the ss_hot crossing (2.9 mV at tap 58). The worst taps sit high on the ladder, where the comparators give back the most charge while the clock is low (see "Reworked slice: the pair's channel charge on the CAL node"), and the error follows the window switch's resistance.

Trial: the switches of taps 40 to 64 sized for 0.8 kΩ at ss_cold instead of 2 kΩ (spice/window_mux.tcl, 3.9 to 6.2 µm). The cal_path bench then gave at most 2.31 mV at tt, ss_cold and all five crossings, groups 13 and 15 at most 1.0 mV. The adc bench gave, with seeds 1 and 2 at tt and seed 1 and nominal devices at ss_cold and ff_hot: ``cal_path_error`` 1.34 and 1.36 mV at tt, 1.31 mV at ff_hot, but 3.60 mV at ss_cold seed 1 (3.51 mV nominal), now at tap 1 at the bottom of the ladder; no code errors, DNL at most 0.49 LSB and INL at most 0.36 LSB. The nominal run at ff_hot put ``cal_shift`` at −0.100 LSB, on the row's limit (that row judges seeds 1 and 2 only, where it was −0.015 at ff_hot seed 1). The second seeds at ss_cold and ff_hot had not finished when this round closed, so the trial did not land.

The second seeds gave 3.56 mV at ss_cold (again at tap 1) and 1.31 mV at ff_hot, with 1 code error at ss_cold seed 2 as before. The stiffer top switches then landed together with the fix in "Wide PMOS in one finger", which cured the bottom taps. The mean shift on nominal devices at ff_hot is −0.127 LSB with both changes, and the judged seeds stay within ±0.04 LSB.

Input pair width against delay, input capacitance and kick at ss_cold
----------------------------------------------------------------------

The delay row at ss_cold was taken apart once more on the candidate comparator of "Reworked slice" (no output buffers, 1.5 µm TGs), with only the pair, the tail, the latch and the kick MIMs changed, in the delay bench (``signoff sim signoff/adc4.toml delay``, nominal devices). The last two rows are the candidate's own runs.

========================================================  ================  ===============
Pair, tail, latch                                         delay at ss_cold  tt, ff_hot
========================================================  ================  ===============
1.2/0.13 µm pair, 2 µm tail, NAND latch                   no decision
2/0.13 µm pair, 2 µm tail, NAND latch                     1.192 ns
2/0.13 µm pair, 3 µm tail, NAND latch                     1.189 ns
2/0.13 µm pair, 3 µm tail, direct-drive latch, kick MIMs  0.946 ns
3/0.13 µm pair, 3 µm tail, direct-drive latch, kick MIMs  0.905 ns
4/0.13 µm pair, 3 µm tail, direct-drive latch             0.974 ns          0.376, 0.208 ns
6/0.13 µm pair, 6 µm tail, NAND latch                     0.989 ns
the same with the kick MIMs (the candidate)               0.778 ns          0.375, 0.232 ns
========================================================  ================  ===============

A transient of the 2 µm case, cycle by cycle, put the regeneration nodes at mid-rail 0.61 to 0.66 ns after the group clock and the latch output 0.42 to 0.54 ns later. At 1.08 V and slow devices the cross-coupled pair's gates sit near threshold while the nodes pass mid-rail, so they fall slowly, and the NAND latch switches only once its input is well below mid-rail. A direct-drive latch (the set input's PMOS pulls Q up, an inverter of the reset input drives Q's NMOS down, a weak keeper holds the state) took 90 ps off. The tail size made no difference. What sets the time is the pair's current at 0.6 V, so the delay falls only as the pair widens. The candidate's kick MIMs helped because the clock edge lifts both inputs through them, which adds overdrive while the pair integrates.

Every sizing that met 1.0 ns on the schematic did so by less than 0.1 ns, and the candidate's group lost 16 % between schematic and extracted netlist, so none of them would hold once drawn. Each also adds input capacitance and channel charge on the CAL node over the committed slice's 0.6/0.2 µm pair: a 6 µm pair gave 402 fF and CAL nodes 20 to 26 mV off their taps, against 200 fF and 2.5 mV, and the MIMs add their own 2 fF on each input. We found no sizing of an NMOS StrongARM that sees its input through a switch at 0.6 V, at 1.08 V and slow devices, that meets the three rows together. A preamplifier and a level-shifted input would change the plan, and neither was tried. The delay row and the comparator fault that depends on it stay in signoff/pending.

Wide PMOS in one finger
-----------------------

With the top taps stiffened, the whole converter's CAL node still sat 3.5 to 3.6 mV off its tap at ss_cold, at tap 1 on the first step of the ramp, and groups 1 to 3 lagged their taps by up to 2.6 mV across their windows (adc bench, nominal devices and seeds 1 and 2). The node recovered from each clock edge's kick with a time constant near 1 ns where the switch and its load predicted about 0.3 ns.

Cause: the kit's sg13_lv_pmos model loses current when one finger is wider than about 14 µm. An .op of a PMOS passing 0.6 V at tt with 1 mV across gives 19.2 kΩ·µm from 1 to 12 µm, 22.7 kΩ·µm at 16 µm and 158 kΩ·µm at 24.4 µm, while the same 24.4 µm in two or more fingers gives the expected 0.78 kΩ. The NMOS scales as it should. The tap switches at the bottom of the ladder were 13 to 19 µm in one finger, so their PMOS was modelled several times weaker than drawn. It went unnoticed at tt because the NMOS carried the low taps there, but at 1.08 V and slow devices the NMOS has over 900 kΩ·µm from 0.6 V up and only loads the node.

Fix: every tap switch's PMOS is in four fingers (at most 6.1 µm each), and its NMOS is a minimum 0.3 µm device, which carries nothing at ss_cold and no longer loads CAL with the full width. The PMOS widths follow the PMOS alone (48.8 kΩ·µm at 0.6 V, ss, 1.08 V, 0 °C). The cal_path bench then gives 1.49, 1.75 and 1.78 mV at tt, ss_cold and ss_hot for groups 3, 13 and 15 together (``signoff sim benches/crossings.toml cal_path``), where one finger and the full NMOS gave at most 2.31 mV. No other PMOS in the design is wider than 2 µm. The adc bench (``signoff sim signoff/adc4.toml adc --samples 2``) then gave ``cal_path_error`` of 1.79 and 1.82 mV at tt, 2.22 and 2.14 mV at ss_cold and 1.61 and 1.66 mV at ff_hot (seeds 1 and 2), so the row is met.

Power bench stopped on a time step at the input
-----------------------------------------------

In the CI run after the tap switches were fingered, the power bench stopped at 3.01 ns with "Timestep too small" at the input node ``vin``, so the power row had no value. The same deck without KLU stopped at the same instant. The bench had run at ngspice's default relative tolerance, while every other transistor bench uses 1e-4, as the kit's devices often need.

Fix: the power bench runs with ``reltol=1e-4`` as well. It then ran to its end and gave 2.26 mW at tt (``signoff sim signoff/adc4.toml power --corner tt``). Why the tap switches moved the failure into this deck was not traced; they stay static in it, with TAP64 and the PARK lines tied as the engine leaves them.

Block benches: search results lost between analyses
---------------------------------------------------

The first kick run stopped its last fine pass with ``RHS "fine_base" invalid``. The middle pass had set the fine pass's base after its own transient, so the vector lived in that transient's plot, and two analyses later ngspice no longer found it. The pass before had used it while its plot was still current, which hid the fault.

Fix: every vector that a search carries from one analysis to the next (bases, trips, the noise bias and its bisection counters) is made in the constant plot before the first analysis, and later ``let`` lines only change it. The kick, aperture and noise decks follow that rule.

Block benches: a comparison in a let line
-----------------------------------------

The first aperture run never found the flip of its rising ramps, although the latch read high for the first eight offsets and low after them. The readout was written as ``let late = qs < vhalf``, and in an ngspice control line ``<`` and ``>`` redirect input and output, so the line never compared anything. Comparisons now stand only in ``if`` lines, as in the other benches.

Block benches: .noise spectra
-----------------------------

The noise bench first gave 43.5 µV/√Hz at tap 32 of the ladder. ngspice already gives ``onoise_spectrum`` in V/√Hz, and the deck took its square root once more. Without it the tap reads 1.89 nV/√Hz at tt, which is 4kTR of the two ladder halves in parallel.

Noise bias with the clock high
------------------------------

The first noise estimate held the comparator's clock high with the input at the tap. The operating point is then the balanced latch, with xn and xp 47 mV above ground, the input pair in triode and a gain of only 0.17 from the input to the regeneration nodes, so .noise referred 7.5 mV rms to the input. That state does not occur in a conversion. The bench now holds the internal clock partly on, with xn and xp 0.35 V below VDD and the pair in saturation. Its figure (3.0 mV at tt) is an upper estimate, because the pair carries much less than its integration current there ("DNL error budget"). Still open: a transient check of the noise with a seeded source sized from this density.

The partly clocked bias then moved with the mismatch draw: 4.7 mV at ss_cold on nominal devices, but 8.1 and 9.0 mV on seeds 1 and 2, where the pair carried still less current. The model drew that noise, and at ss_cold seed 2 its SNDR at 47 MHz came out at 20.64 dB (`signoff sim signoff/adc4.toml model --corner ss_cold --samples 2`), while the same parameters with the noise set to 3 mV or less gave 23.0 to 23.7 dB. Fix: the bench holds the integration phase instead (clock high, the pair's drains held at the latch's start level through ammeters, the regeneration nodes at VDD) and refers the differential drain current to the input. It gives 1.84, 2.60 and 1.67 mV at tt, ss_cold and ff_hot on nominal devices and 1.61 to 2.62 mV on seeds 1 and 2 (`signoff sim` at the three corners of a configuration, not committed, that runs the noise deck alone); the figures no longer move with the draw by more than 0.3 mV.

Ladder operating point with latches between the rails
-----------------------------------------------------

The ladder bench first trusted its operating point only when every SR latch sat at a rail, since a failed op turns into a transient one that leaves latches in between. With the clock low, 36 of the 60 latches sat between the rails in an op that converged by gmin stepping, because a held SR latch has a balanced DC solution. The check now asks that the currents at REFP and REFN agree to 1e-4 (nothing else draws current from the ladder), and the deck takes its taps from a 5 ns transient when they do not. At tt they agree to 1.5e-6.

Aperture search at ss_cold
--------------------------

The first aperture run at ss_cold (nominal devices) stopped at the 0.6 V end because its fine pass of falling ramps, 10 ps steps over ±60 ps around the coarse flip, read low throughout. The coarse pass of 100 ps steps had put the falling flip between 0.50 and 0.60 ns after the source edge, and the wider fine pass found it at 0.61 to 0.63 ns, outside that bracket. Neighbouring decisions differ far more in the coarse pass, which seems to move its flip, but we did not trace it further.

Fix: the fine pass runs in 20 ps steps over ±120 ps. It then bracketed every flip at tt, ss_cold and ff_hot, and the rising and falling instants agreed within the step.

Trip search of all 60 comparators through d_cosim
-------------------------------------------------

The first trip bench of the model ran a successive-approximation search in Icarus through d_cosim, with eight bits a comparator on 480 outputs. ngspice stopped with a segmentation fault before the first time point. A deck with a bare Icarus module showed the limit: 1 input and 12 output ports of 32 bits ran, and 13 output ports failed ("realloc: can't allocate -2147483648 bytes"). A second d_cosim instance in the same deck is refused by the Icarus shim ("This VVP simulation has already run and can not be reused").

Fix: the search moved into the deck itself. Each input follows a 1 pF integrator that a current pulse moves up or down 2.0 ns after each decision edge, with the sign of that comparator's latch output, and the bench replays every search from the latch outputs and checks each level. With no XSPICE device in the deck, ngspice keeps its default truncation tolerance. At tt the 60 trips take 468 s of analysis.

The same deck at reltol 1e-3 stopped with "Timestep too small" at 23 ns on a CALMODE inverter of group 3, so it stays at 1e-4.

Shortened block benches
-----------------------

Two of the shortened searches went wrong before they held. The noise bench first found its bias with chains of DC sweeps, in which each point starts from the last. At ss_cold the fifth clock sweep (2.5 µV steps) found no crossing of the target level, although it spanned the interval that the sweep before had bracketed. The level falls by more than 1 V within 20 mV of the clock pin (at tt), and each sweep's first point is an operating point of its own, which can land on the other side of that edge. The bench now bisects operating points again, from 0.3 to 0.7 of VDD for the clock and ±50 mV for the input, then ±0.5 mV and ±0.2 mV in the second round, and skips the direct iteration (``noopiter``), since every operating point in the logs we read went on to gmin stepping after it.

The aperture bisection first read its falling ramp on edge 1 and its rising one on edge 2, three cycles a step. At ss_cold the 0.6 V end came out at 568 ps, with the falling instant 107 ps before the rising one. Read on edge 3, the falling instant came 20 ps after the rising one, as a trip 2.5 mV above the tap makes it, and the end came out at 623 ps. The same run's first bracket, 0 to 0.64 ns, did not hold the flip at ss_cold and was widened as the deck provides. The bench now reads edges 2 and 3 and starts from 0.16 to 0.80 ns.

Calibration engine slower than the clock
----------------------------------------

The first run of the flow bench (the kit's stock OpenROAD flow, slow and fast Liberty corners, 5% derate, 2.5 ns clock) synthesised the logic into 15,367 cells, 1,499 of them registers, and placed 21,208 after clock tree and repair. After global routing the worst setup slack was -5.18 ns at the slow corner and -0.68 ns at the fast one, and 1,510 endpoints failed before repair. The worst paths end on the engine's step state (``takers_prev``, ``upper_side``, ``head_base``, ``stack_size``) and on EN. Each ramp step adds up the previous step's first highs, takes the smaller of that count and the pending thresholds, moves the head, compares the head's mirror tap with all 60 trip taps and derives the next takers, all in one cycle. That chain is about 25 gate levels, while a cycle at the slow corner holds about eight after clock-to-Q and setup. TAP[64] and EN also missed their 0.5 ns output budget by 0.72 and 0.41 ns, because the port registers feed the engine's own logic as well. Hold was met (0.22 ns at slow, 0.12 ns at fast).

The run was stopped in detailed routing. Its first pass took 6 minutes on 3 threads and left 6,385 violations, so the flow does not fit its time with this netlist either.

The engine was then rebuilt around one decision per tap (rtl/cal_engine.sv). Q goes straight into the engine's own arrival registers, masked by the group windows, and the first highs of a tap are counted in two pipeline stages. The groups whose windows hold a tap, six at most, have different numbers modulo 6, so their counts are ORed into six slots before they are added. The decision stage handles one tap per cycle. It keeps the pending thresholds (binary and one-hot), the head's mirror base 8h + 1 − tap and a stack of free taps with their free counts, the top two in registers and the rest in a ring of 16. The head takes the stack top when its mirror base equals the top's tap, a match that is registered one tap ahead, and otherwise every pending threshold takes a first high of the tap. A placement stage keeps each stacked comparator's place counted from the stack bottom, so the thresholds still pending after tap 64 take the top places together. TAP, PARK_LO, PARK_HI, EN and CALMODE come from registers that drive only their ports, and the encoder has its own copies of EN and CAL_DONE. The count and placement stages move CAL_DONE, EN and CALMODE from edge 70 to edge 72 after reset release, which is the specification's limit. The engine testbench (2,415 cases against the reference rule), the sequence and encoder tests and the logic bench pass, and the window fault still fails the logic bench.

Each version went through the flow bench's flow on 3 threads. None of these runs reached its end, so the table gives the last stage that each one finished.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - Attempt
     - Structure
     - Worst setup slack, slow corner
     - Detailed routing
   * - 1
     - The pipeline above, with each comparator's stack position moved by an adder on every tap and the mirror compared inside the decision cycle. Core utilisation 40%.
     - -0.62 ns after the clock-tree repair, -0.71 ns when it was stopped in the repair after global routing
     - not reached
   * - 2
     - Mirror match registered a tap ahead, pending thresholds also one-hot, the count also as a thermometer. Core utilisation 50%.
     - -0.45 ns after the clock-tree repair, -0.61 ns after global routing (997 endpoints, worst on the encoder's first stage)
     - 4,660 violations after the first pass (2.5 minutes), mostly Metal2 spacing and shorts. Stopped at 3,167 in the second pass.
   * - 3
     - Places counted from the stack bottom instead of per-tap adders, the tie side registered, Q masked before the encoder's register. The kit's own tracks and global-route settings.
     - -0.58 ns after the clock-tree repair, -0.89 ns when it was stopped in the repair after global routing
     - not reached
   * - 4
     - The pop applied in the placement stage, otherwise as attempt 3.
     - -0.50 ns after the clock-tree repair, -0.67 ns after global routing (742 endpoints, worst into the EN port registers)
     - Pin access on the kit's tracks took about 3 minutes. 10,094 violations after the first pass (4.7 minutes), mostly Metal2. Stopped.
   * - 5
     - Attempt 4 on the project's tracks, which is the committed version.
     - -0.56 ns after the clock-tree repair, -0.68 ns after global routing (829 endpoints, worst into the placement stage's used flags). With placement parasitics on that netlist, -0.53 ns at slow and +0.23 ns at fast, hold +0.20 and +0.08 ns
     - Reached after 5.3 minutes. 4,605 violations after the first pass (3.9 minutes, 10.9 minutes of CPU time), mostly Metal2 spacing and shorts, 2,278 after the second (3.1 minutes) and 2,079 after the third (3.2 minutes). Stopped there, 15.5 minutes into the run.

A sixth version registered each comparator's top and reach flags a tap ahead, so that EN would see no compare. It was only synthesised, because its netlist was slower than attempt 4's before placement (-0.83 ns against -0.12 ns on the same estimate, no wires).

Still open: the worst paths now run from the placement stage's broadcast registers through a 6-bit place compare into the EN port registers, which sit at the pins, and from the count stages through the pending compare into the stack registers. The clock tree costs another 0.2 ns of setup skew. Global routing puts Metal2 and Metal3 at 39 and 33% of their capacity in attempt 5, with no overflow, yet the detailed router leaves thousands of Metal2 spacing violations and shorts on its first pass, which points at pin access in the cell rows rather than at congestion. With 5.3 minutes to reach detailed routing on 3 threads and about 3 minutes a pass, the flow does not finish within its 10 minutes. The three flow rows stay listed in signoff/pending with the figures of attempt 5.

The model's calibration against the transistors'
------------------------------------------------

model_dnl_error missed its 0.2 LSB in the whole CI run on a clean clone of the commit "adc bench: first conversion on edge 73 after CAL_DONE moved to edge 72": 0.227 and 0.113 LSB at tt (seeds 1 and 2), 0.654 and 0.838 at ff_hot, 0.411 at ss_cold seed 2 (seed 1 stopped in the kick bench, since fixed). The model took 9 to 11 of the engine's 15 picks, and each other pick moves two codes' DNL. The model's conversion trips agree with deck 2's fine trips within about 1 mV, so the error lies in calibration. There the model places each comparator's first high with its conversion trip and one CAL error a group, the signed mean of the CAL node less its tap at the decision edges of deck 1. Against deck 1's recorded taps, 16 of 60 comparators at tt seed 1 need another shift than their group's, from 13 mV below it to 7 mV above it, and the assigned comparators' fine trips of deck 2 fall outside their recorded tap intervals for 3 to 5 of 15 in each seeded run. Neither the number of group-mates already high nor the slice's place in its group orders the shifts, so they follow each comparator's own devices: the comparator sees another source behind its input in calibration (CAL node, window mux, ladder) than in conversion (the VIN bus), and its own kick mismatch then gives it another offset.

A bound, from the same run folders with the model run again in Icarus: a CAL error a group fitted to deck 1's records themselves (which the row does not allow, as the model would then take figures from the run it is compared with) still leaves 0.398 LSB at ff_hot seed 1 and 0.411 LSB at ss_cold seed 2. No group-wide figure reaches the row. What would: a trip in calibration for each comparator from a block bench of its own. With four comparators on one CAL node a binary search cannot run on each of them, and a staircase fine enough over the windows takes about 120 cycles, against the trip search's 18. Not built yet; model_dnl_error stays listed in signoff/pending. The same scatter costs the converter DNL on its own account, since calibration chooses by a trip that conversion does not keep.

Kick bench stopped at ss_cold seed 1
------------------------------------

In the CI run of the commit "adc bench: first conversion on edge 73 after CAL_DONE moved to edge 72", the adc and model runs at ss_cold seed 1 stopped in the kick bench with "slice 0 reads high before the staircase, side 1 pass 1": the 1.0 V end's middle pass starts 4 mV below the low end's offset, and at that seed slice 0's latch already read high before the staircase began, so that start lay at or above the trip (the waveform was not examined further). The bench treated this as a broken run, although it is the same case as a pass whose first level reads high. Fix: a latch high before the staircase counts as a first level read high, and the pass is moved down by its span as the search already does, at most three times before it fails. At ss_cold seed 1 the moved pass then bracketed the trip (kick −1.0 mV at the 1.0 V end), and the other runs are unchanged.

VIN bus in the drawn code group
-------------------------------

With every group of adc4_analog the extracted drawn group, the cin bench gave 378 fF at tt (nominal devices), against 166 fF on the schematic. Each slice's VIN was a Metal3 track across the whole slice, on row 1's track between CAL, REF and the input switch's select lines, ending 0.3 µm short of the slice's edges so that the level above could join the tracks into the bus. It carried 3.4 fF of wiring a slice (0.7 fF to CAL, 1.0 fF to the select lines, 0.5 fF to the threshold tap, the rest to the supplies), 205 fF in all, while the schematic estimated the whole bus at 35 fF (plus 10 fF for the tap lines crossing it) and put nothing on a slice's VIN. The idle slices' devices were as the schematic has them (about 1.0 fF each), so the wiring was the whole difference.

Three drawings of the input route, each with the cin bench on the extracted group at tt (signoff sim, nominal devices):

1. The track cut to the input switch's strap, with a via stack to a Metal5 landing pad and the bus left to the level above on its 45 fF estimate: 1.2 fF a slice, 254 fF.
2. The bus drawn in the group on Metal5 at minimum width, a length in each slice over its landing pad, and the level above estimating only the bridges between groups and the tap-line crossings (10 fF): 2.55 fF a slice, 291 fF.
3. As 2, with the input TG turned round so that VIN sits at the row's end and the select tracks, which start at their gates, no longer run beside it: 2.3 fF a slice, 276 fF at tt, 276 fF at ss_cold and 273 fF at ff_hot.

The third landed. The first is lower only because its 45 fF estimate is too low for the bus it leaves to the level above: the kit's extraction rules give a minimum-width Metal5 line 56 aF/µm to the substrate alone, and the bus passes 60 slices of 17 µm, about 1 mm, so it costs at least 57 fF wherever it runs; over row 1 it extracts at 1.3 fF a slice. The schematic now carries the same route (2.3 fF on each slice's VIN, 10 fF on the bus) and gives 269, 264 and 269 fF at tt, ss_cold and ff_hot.

Still open: the input capacitance misses the specification's 200 fF by about a third, on the schematic and on the drawn group alike. The split at tt is about 10 fF outside the groups, 78 fF of bus, 60 fF of straps and vias down to the switches, 43 fF of idle switches and 86 fF of active slices. Under 200 fF the bus would have to be about half as long, with slices stacked in mirrored pairs so that two input switches share a length of bus, and each drop would have to fall well below 0.5 fF, which the row's 3.7 µm strap between the TG's n and p diffusions cannot give. That is a new drawing of the slice, not done here. Both cin rows are listed in signoff/pending.

Input-capacitance bench stopped on its time step
------------------------------------------------

With the drawn group in every place, the cin bench stopped at tt on "timestep too small" at the inner node of an idle slice's SR latch, 28 ns into the 1.0 V pass, and the crossing run at ff_hot_low stopped the same way at the schematic's input node. Fix: the transient's step is held to 20 ps. Both runs then finish, and at tt the figure agrees within 0.1% with a run at ``reltol=1e-4``, which took 1.7 times as long (858 s against 519 s).

Trip search read a late decision
--------------------------------

In the CI run after the VIN bus was drawn, the trip search of the model and adc benches stopped at ss_cold on both seeds ("comparator 31, step 6: its level moved −0.698 mV the way of its decision, less than half of 0.700 mV"), and at ss_cold on nominal devices ngspice stopped on "timestep too small" in the same deck. The search read each latch output 2.05 ns after its decision edge and charged the integrator from 2.1 ns. At ss_cold, decisions within a millivolt of the trip reached the latch output as late as 2.06 ns, so the level was read one way and moved the other. Across that run's trip decks, a latch output changed between 0.28 and 2.06 ns after its edge (ff_hot and ss_cold). Fix: the pulse starts 2.3 ns after the edge and the decision is read at its end, 2.6 ns, before the next edge's decision reaches the latch (0.41 ns after that edge at the earliest, at ff_hot). The three model runs at ss_cold then finished, with SNDR at 47 MHz of 24.4 and 23.6 dB on seeds 1 and 2 (signoff sim).

In the next CI run, the same deck stopped at ff_hot on seed 1, in the model and adc benches alike, on "timestep too small" at 45.44 ns at a group's CAL node (trouble with node xcore.cal1). That is 0.44 ns into the decision at the edge after the last step, which the search never reads: the last level is read 0.1 ns before that edge. Fix: the deck stops at that edge.
