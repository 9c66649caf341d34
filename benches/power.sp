* adc4 power: the analog core converting a 47 MHz sine, encoder as kit gates
.include $ROOT/spice/slice.spice
.include $ROOT/spice/code_group.spice
.include $ROOT/spice/end_cells.spice
.include $ROOT/spice/clock_tree.spice
.include $ROOT/spice/adc4_core.spice
.include $ROOT/spice/adc4_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/spice/encoder_gates.spice

.param tper = 2.5n

* the instance first, so that a seed draws the same devices as in the adc bench
* one comparator per threshold, and TAP and PARK as the engine leaves them after its ramp:
* TAP64 high, groups 1 to 12 parked above their windows, groups 13 to 15 on tap 64
Xadc vsupply 0 vin refp refn clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vsupply 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vsupply vsupply vsupply vsupply vsupply vsupply vsupply vsupply vsupply vsupply vsupply vsupply
+ 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply
+ 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply
+ 0 0 0 vsupply 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44
+ q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 clkl adc4_analog

* conversion datapath of the logic, synthesised to the kit's cells, on the same supply
Xenc clkl vsupply q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22
+ q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46
+ q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0
+ vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0
+ vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply d0 d1 d2 d3 vsupply
+ 0 encoder_gates
Cd0 d0 0 5f
Cd1 d1 0 5f
Cd2 d2 0 5f
Cd3 d3 0 5f

* supplies and clock
Vdd vsupply 0 {vdd}
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}
Vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {tper/2 - 50p} {tper})
Rclk clk_src clk 50

* 47 MHz full-scale sine from 50 ohm
Vsin vin_src 0 sin({(vrefp + vrefn)/2} {(vrefp - vrefn)/2} 47e6 0)
Rin vin_src vin 50

.option method=gear klu reltol=1e-4
.control
set num_threads=1
tran 0.25n 52.5n
* 17 conversions, edge to edge, after four cycles of start-up: two periods of the sine
let delivered_vdd = -v(vsupply)*i(vdd)
let delivered_refp = -v(refp)*i(vrefp)
let delivered_refn = -v(refn)*i(vrefn)
meas tran p_vdd avg delivered_vdd from=10n to=52.5n
meas tran p_refp avg delivered_refp from=10n to=52.5n
meas tran p_refn avg delivered_refn from=10n to=52.5n
let power_mw = (p_vdd + p_refp + p_refn)*1e3
let power_vdd_mw = p_vdd*1e3
let power_ladder_mw = (p_refp + p_refn)*1e3
echo "power_mw = $&power_mw"
echo "power_vdd_mw = $&power_vdd_mw"
echo "power_ladder_mw = $&power_ladder_mw"
.endc
.end
