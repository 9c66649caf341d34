* adc4 input capacitance at VIN, converting under a fixed one-per-threshold mask
.include $ROOT/spice/slice.spice
.include $ROOT/spice/code_group.spice
.include $ROOT/spice/end_cells.spice
.include $ROOT/spice/clock_tree.spice
.include $ROOT/spice/adc4_core.spice
.include $ROOT/spice/adc4_analog.spice

.param tper = 2.5n
.param vstart = 0.6 vstep = 0.02

* the instance first, so that a seed draws the same devices as in the adc bench
Xadc vsupply 0 vin refp refn clk
+ vsupply 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0
+ 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 clkl adc4_analog

Vdd vsupply 0 {vdd}
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}
Vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {tper/2 - 50p} {tper})
Rclk clk_src clk 50

* 50 ohm source, stepped by 20 mV while the clock is low after 8 cycles
Vin vin_src 0 pwl(0 {vstart} {8*tper + 1.5n} {vstart} {8*tper + 1.55n} {vstart + vstep})
Vmeter vin_src vin_m 0
Rin vin_m vin 50

.option method=gear klu
.control
set num_threads=1
let worst = 0
foreach level 0.6 1.0
  if $level > 0.8
    alterparam vstart = 1.0
    alterparam vstep = -0.02
  else
    alterparam vstart = 0.6
    alterparam vstep = 0.02
  end
  reset
  tran 0.1n 35n
  * charge over six cycles before and six after the step, edge to edge
  meas tran qbefore integ i(vmeter) from=5n to=20n
  meas tran qafter integ i(vmeter) from=20n to=35n
  let cin = abs(qafter - qbefore)/0.02
  echo "cin_ff_at_$level = $&cin"
  if cin > worst
    let worst = cin
  end
end
let cin_ff = worst*1e15
echo "cin_ff = $&cin_ff"
.endc
.end
