* adc4 ladder: every tap of the converter's own ladder at its operating point
.include $ROOT/spice/slice.spice
.include $ROOT/spice/code_group.spice
.include $ROOT/spice/end_cells.spice
.include $ROOT/spice/clock_tree.spice
.include $ROOT/spice/adc4_core.spice

* the core whole and first, so that a seed draws the same devices as in the adc bench
* one comparator per threshold, TAP and PARK as the engine leaves them after its ramp
Xcore vsupply 0 vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin
+ vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin vin refp refn clk 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 vsupply 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vsupply vsupply vsupply vsupply vsupply
+ vsupply vsupply vsupply vsupply vsupply vsupply vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0
+ vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0
+ 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 vsupply 0 0 0 0 q0 q1 q2
+ q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28
+ q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52
+ q53 q54 q55 q56 q57 q58 q59 clkl adc4_core

Vdd vsupply 0 {vdd}
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}

* clock held low from 50 ohm, so every comparator sits in reset
Vclk clk_src 0 0
Rclk clk_src clk 50

* inputs at mid-scale from 50 ohm, with the VIN wiring outside the groups as in adc4_analog
Vin vin_src 0 {(vrefp + vrefn)/2}
Rin vin_src vin 50
Cbus vin 0 10f

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
* tap voltages are kept in the constant plot, so that the file can be written from a plot
* of its own
let volts = vector(65)
op

* A failed op silently turns into a transient one. Nothing but the ladder draws current from
* REFP and REFN, so the two currents must agree, else the taps are taken from a short transient.
* The SR latches may sit between the rails in the op, which does not touch the ladder.
let imbalance = abs(i(vrefp) + i(vrefn))/abs(i(vrefp))
echo "ladder current imbalance: $&imbalance"
let from_tran = 0
if imbalance > 1e-4
  echo "op not trusted, taking a 5 ns transient"
  tran 10p 5n
  let from_tran = 1
end

* taps against REFN + k (REFP - REFN)/64, in LSB of (REFP - REFN)/16
if from_tran
  let last = length(v(refn)) - 1
  let vlow = v(refn)[last]
  let vhigh = v(refp)[last]
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
+ 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    let node = v(xcore.lad$k)
    let volts[$k] = node[last]
  end
else
  let vlow = v(refn)
  let vhigh = v(refp)
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
+ 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    let volts[$k] = v(xcore.lad$k)
  end
end
let volts[0] = vlow
let volts[64] = vhigh
let lsb = (vhigh - vlow)/16

let ladder_error_lsb = 0
let k = 0
while k <= 64
  let ideal = vlow + k*(vhigh - vlow)/64
  let error = abs(volts[k] - ideal)/lsb
  if error > ladder_error_lsb
    let ladder_error_lsb = error
  end
  let k = k + 1
end
let ladder_step_error_lsb = 0
let j = 0
while j < 16
  let error = abs((volts[4*j + 4] - volts[4*j])/lsb - 1)
  if error > ladder_step_error_lsb
    let ladder_step_error_lsb = error
  end
  let j = j + 1
end

echo "ladder_error_lsb = $&ladder_error_lsb"
echo "ladder_step_error_lsb = $&ladder_step_error_lsb"

* ladder_taps.txt: a header, then tap index and volts
setplot new
let tap_index = vector(65)
let tap_volts = const.volts
setscale tap_index
set wr_vecnames
set wr_singlescale
set numdgt=9
wrdata ladder_taps.txt tap_volts

.endc
.end
