adc4 datasheet
==============

adc4 is a 4-bit, 400 MS/s flash ADC hard IP on IHP SG13G2 for the impulse-radio UWB receiver of a wearable patient monitor. It converts 0.6 to 1.0 V (25 mV LSB) from a 50 Ω source, with no sample-and-hold and no offset cancellation. Each of the 15 thresholds has four small comparators. At start-up the calibration engine ramps the reference ladder a quarter LSB a cycle, records where each comparator trips, and keeps, for each threshold, the free comparator that trips closest to it. The other 45 are clock-gated with their inputs grounded, and the code is the ones-count of the 60 latched outputs under the enable mask. The technique is that of "A 'Digital' 6-bit ADC in 0.25 μm CMOS" (sections "Architecture" and "Circuit Blocks").

.. image:: comparator.png
   :width: 600

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 22 50

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, 0 V
     - analog and logic supply, sg13_lv devices, 0 to 85 °C
   * - VIN
     - input
     - 0.6 to 1.0 V
     - signal, from a 50 Ω source; its capacitance is in the cin rows below, over the specification's 200 fF
   * - REFP, REFN
     - input
     - 1.0 V, 0.6 V
     - ladder ends
   * - CLK
     - input
     - CMOS, 400 MHz
     - sample clock, through the inverter tree
   * - RST_N
     - input
     - CMOS, low for at least 2 cycles
     - low holds the converter in reset; its release starts calibration
   * - D[3:0]
     - output
     - CMOS
     - code, three cycles after its decision; 0 until the first conversion reaches it
   * - CAL_DONE
     - output
     - CMOS
     - high once the assignment is applied, 72 cycles after reset release
   * - CAL_ERR
     - output
     - CMOS
     - high when a threshold found no free comparator; the converter runs with the thresholds it has

Operation
---------

While RST_N is low the engine holds every comparator enabled on its group's CAL node and selects tap 0. RST_N is released through a two-flop synchroniser. From then on, each cycle every comparator decides on the tap selected the cycle before and the engine selects the next tap, one quarter LSB higher. A comparator of group j sees only taps 4j−12 to 4j+12 through its window multiplexer, and one that is already high at its window's lowest tap, or still low at its highest, is no candidate. Each threshold takes the free comparator whose first high lies closest to it, and ties go to the candidate nearest four taps above the previous threshold's choice. After tap 64, EN, CALMODE and CAL_DONE change together on the 72nd edge after release. In conversion the 15 assigned comparators sample VIN on each rising CLK edge and D follows three cycles later. Asserting RST_N restarts calibration. The assignment holds only at the temperature and supply at which it was made, and the converter does not calibrate again by itself, so RST_N is asserted to calibrate again after either has changed.

Figures
-------

Each row below is a limit of the specification or of the project's own, with every figure that @RUN@ made for it. The place is the corner (tt: 1.20 V, 27 °C; ss_cold: 1.08 V, 0 °C, slow devices and passives; ff_hot: 1.32 V, 85 °C, fast devices and passives) and, where mismatch matters, the seed of the kit's mismatch models. "schematic" means the schematic netlists with estimated wire loads, "extracted" the drawn code group after capacitance extraction, and "model" the real-number model fed by that run's block benches.

@FIGURES@

The DNL, INL and missing-code figures above are those of the two seeded instances. For a part, what holds is a yield: the model, calibrated by the engine on 100 instances redrawn with the offset spread of each seeded run, keeps @DNL_YIELD@ of them within the specification's 0.7 LSB and with no missing code (model bench, ``model_dnl_yield_pct``, in @RUN@).

The comparator's input-referred noise is an estimate. ngspice has no periodic noise analysis, so the model bench integrates the .noise density of the comparator biased at its integration phase over the integration window's noise bandwidth (benches/blocks/noise.sp), and the model draws that noise on each decision; its figures at each corner are in the row "Comparator noise" of the DNL error budget, about twice that budget's 1 mV. The transistor benches run without noise, because the devices are silent in a transient.

Curves
------

.. image:: plots/linearity.png
   :width: 600

DNL and INL after calibration, from the fine trip points of the assigned comparators (adc bench, deck 2), at each corner and seed.

.. image:: plots/calibration.png
   :width: 700

Offsets of all 60 comparators before calibration (from the recorded trip taps) and of the 15 assigned ones after it, and DNL before calibration (the first comparator of each group) and after it.

.. image:: plots/spectrum_47.png
   :width: 600

The model's output spectrum for 4,096 conversions of a full-scale sine at 46.97 MHz, typical corner.

.. image:: code_group.png
   :width: 600

The drawn code group: four slices, their ladder segment and the threshold tap's decoupling capacitor.

Not met
-------

@OPEN@
