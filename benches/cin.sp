* adc4 input capacitance at VIN, converting under a fixed one-per-threshold mask
.include $ROOT/spice/slice.spice
.include $ROOT/spice/code_group.spice
.include $ROOT/spice/end_cells.spice
.include $ROOT/spice/clock_tree.spice
.include $ROOT/spice/adc4_core.spice
.include $ROOT/spice/adc4_analog.spice

.param tper = 2.5n
.param vstart = 0.6 vstep = -0.02

* the instance first, so that a seed draws the same devices as in the adc bench
* one comparator per threshold, and TAP and PARK as the engine leaves them after its ramp
Xadc vsupply 0 vin refp refn clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vsupply 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vsupply vsupply vsupply vsupply vsupply vsupply vsupply vsupply vsupply vsupply vsupply vsupply
+ 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply
+ 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply
+ 0 0 0 vsupply 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44
+ q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 clkl adc4_analog

* the logic's input register on each Q; an unloaded Q of the drawn group, which carries no
* wire estimate, stopped a run on 'timestep too small'
Cq0 q0 0 2f
Cq1 q1 0 2f
Cq2 q2 0 2f
Cq3 q3 0 2f
Cq4 q4 0 2f
Cq5 q5 0 2f
Cq6 q6 0 2f
Cq7 q7 0 2f
Cq8 q8 0 2f
Cq9 q9 0 2f
Cq10 q10 0 2f
Cq11 q11 0 2f
Cq12 q12 0 2f
Cq13 q13 0 2f
Cq14 q14 0 2f
Cq15 q15 0 2f
Cq16 q16 0 2f
Cq17 q17 0 2f
Cq18 q18 0 2f
Cq19 q19 0 2f
Cq20 q20 0 2f
Cq21 q21 0 2f
Cq22 q22 0 2f
Cq23 q23 0 2f
Cq24 q24 0 2f
Cq25 q25 0 2f
Cq26 q26 0 2f
Cq27 q27 0 2f
Cq28 q28 0 2f
Cq29 q29 0 2f
Cq30 q30 0 2f
Cq31 q31 0 2f
Cq32 q32 0 2f
Cq33 q33 0 2f
Cq34 q34 0 2f
Cq35 q35 0 2f
Cq36 q36 0 2f
Cq37 q37 0 2f
Cq38 q38 0 2f
Cq39 q39 0 2f
Cq40 q40 0 2f
Cq41 q41 0 2f
Cq42 q42 0 2f
Cq43 q43 0 2f
Cq44 q44 0 2f
Cq45 q45 0 2f
Cq46 q46 0 2f
Cq47 q47 0 2f
Cq48 q48 0 2f
Cq49 q49 0 2f
Cq50 q50 0 2f
Cq51 q51 0 2f
Cq52 q52 0 2f
Cq53 q53 0 2f
Cq54 q54 0 2f
Cq55 q55 0 2f
Cq56 q56 0 2f
Cq57 q57 0 2f
Cq58 q58 0 2f
Cq59 q59 0 2f

Vdd vsupply 0 {vdd}
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}
Vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {tper/2 - 50p} {tper})
Rclk clk_src clk 50

* 50 ohm source, stepped by 20 mV while the clock is low after 8 cycles. The step goes outward
* from each end of the range (0.6 to 0.58 V, 1.0 to 1.02 V), 45 mV from the nearest threshold,
* so that no comparator changes its decision across it and only capacitance is read.
Vin vin_src 0 pwl(0 {vstart} {8*tper + 1.5n} {vstart} {8*tper + 1.55n} {vstart + vstep})
Vmeter vin_src vin_m 0
Rin vin_m vin 50

* split: a group of its own with slice 0 active and slice 1 idle, each on its own meter,
* with its threshold at mid-range, far from both input levels
Vclk2 clk2_src 0 pulse(0 {vdd} 0 50p 50p {tper/2 - 50p} {tper})
Rclk2 clk2_src clk2_in 50
Xb1 clk2_in clk2b vsupply 0 clock_buffer
Xb2 clk2b clk2 vsupply 0 clock_buffer
Vin2 vin2_src 0 pwl(0 {vstart} {8*tper + 1.5n} {vstart} {8*tper + 1.55n} {vstart + vstep})
Rin2 vin2_src vin2 50
Vactive vin2 vin_active 0
Vidle vin2 vin_idle 0
Vbot bot2 0 0.775
Vtop top2 0 0.8
Vcal cal2 0 0.8
Xg2 vsupply 0 vin_active vin_idle vin2 vin2 cal2 clk2 vsupply 0 0 0 0 p0 p1 p2 p3
+ bot2 m1 m2 m3 top2 code_group
Cp0 p0 0 2f
Cp1 p1 0 2f
Cp2 p2 0 2f
Cp3 p3 0 2f

* Charge meters: each integrates its meter's current on 1 pF with the simulator's own
* integration, so the comparators' kick spikes cancel as they do in the circuit. A trapezoid
* over the saved points does not cancel them, and read a 45 fF capacitor as 15 to 163 fF.
* 1 Meg makes the DC operating point defined; its 1 us time constant costs 1.5% over a window.
Bqin 0 qin I=i(Vmeter)
Cqin qin 0 1p
Rqin qin 0 1meg
Bqact 0 qact I=i(Vactive)
Cqact qact 0 1p
Rqact qact 0 1meg
Bqidle 0 qidle I=i(Vidle)
Cqidle qidle 0 1p
Rqidle qidle 0 1meg

.option method=gear klu
.control
set num_threads=1
let worst = 0
foreach level 0.6 1.0
  if $level > 0.8
    alterparam vstart = 1.0
    alterparam vstep = 0.02
  else
    alterparam vstart = 0.6
    alterparam vstep = -0.02
  end
  reset
  save vin qin qact qidle

  * The step is held to 20 ps. At the default, the drawn group stopped on 'timestep too small'
  * at a latch's inner node at tt, and the schematic at its input at ff_hot_low.
  tran 0.1n 35n 0 20p

  * Charge over six cycles before and six after the step, each from 0.2 ns before a rising
  * clock edge to 0.2 ns before another, where the kicks of both edges have died out.
  * A failed meas keeps an old value, so each sample starts from one that it cannot take.
  let qin_a = -1e3
  meas tran qin_a find v(qin) at=4.8n
  let qin_b = -1e3
  meas tran qin_b find v(qin) at=19.8n
  let qin_c = -1e3
  meas tran qin_c find v(qin) at=34.8n
  let qact_a = -1e3
  meas tran qact_a find v(qact) at=4.8n
  let qact_b = -1e3
  meas tran qact_b find v(qact) at=19.8n
  let qact_c = -1e3
  meas tran qact_c find v(qact) at=34.8n
  let qidle_a = -1e3
  meas tran qidle_a find v(qidle) at=4.8n
  let qidle_b = -1e3
  meas tran qidle_b find v(qidle) at=19.8n
  let qidle_c = -1e3
  meas tran qidle_c find v(qidle) at=34.8n
  let vin_a = -1e3
  meas tran vin_a find v(vin) at=4.8n
  let vin_b = -1e3
  meas tran vin_b find v(vin) at=19.8n
  let vin_c = -1e3
  meas tran vin_c find v(vin) at=34.8n
  if qin_a < -1e2 or qin_b < -1e2 or qin_c < -1e2 or qact_a < -1e2 or qact_b < -1e2 or qact_c < -1e2
    echo "ERROR: a charge sample is missing"
    quit 1
  end
  if qidle_a < -1e2 or qidle_b < -1e2 or qidle_c < -1e2 or vin_a < -1e2 or vin_b < -1e2 or vin_c < -1e2
    echo "ERROR: a charge or input sample is missing"
    quit 1
  end
  let qbefore = 1e-12*(qin_b - qin_a)
  let qafter = 1e-12*(qin_c - qin_b)
  let cin = abs(qafter - qbefore)/0.02
  echo "cin_ff_at_$level = $&cin"
  if cin > worst
    let worst = cin
  end

  * the step that the input node itself shows between the window ends (20 mV when quiet)
  let vin_step = 1e3*abs(vin_c - vin_a)
  echo "cin_vin_step_mv_at_$level = $&vin_step"

  * split: one active and one idle slice of the separate group, each with its length of the
  * VIN bus
  let active = 1e3*abs((qact_c - qact_b) - (qact_b - qact_a))/0.02
  let idle = 1e3*abs((qidle_c - qidle_b) - (qidle_b - qidle_a))/0.02
  echo "cin_active_slice_ff_at_$level = $&active"
  echo "cin_idle_slice_ff_at_$level = $&idle"
end
let cin_ff = worst*1e15
echo "cin_ff = $&cin_ff"
.endc
.end
