* adc4 comparator input-referred noise, an estimate from .noise
.include $ROOT/spice/slice.spice
.include $ROOT/spice/code_group.spice
.include $ROOT/spice/end_cells.spice
.include $ROOT/build/spice/window_mux.spice

.param lsb = {(vrefp - vrefn)/16}
Vdd vdd 0 {vdd}
Vlo lo 0 {vrefn - lsb}
Vhi hi 0 {vrefp - lsb} ac 0

* The clock is a DC level for the operating point and a pulse, added in series, for the
* transient that times the integration. The pulse sits at 0 V in the operating point.
.param vclock = 0
Vck ck_dc 0 {vclock}
Vclk clk_src ck_dc pulse(0 {vdd} 1n 50p 50p {tper/2 - 50p} {tper})
Rclk clk_src ck 50
.param tper = 2.5n

* slice 0's input at the threshold tap from 50 ohm, with the rest of the VIN bus
.param vbias = 0.6
Vin vin_src 0 dc {vbias} ac 1
Rin vin_src vin 50
Cbus vin 0 150f

* the group under test, slice 0 active in conversion, its mates gated
Xg vdd 0 vin vin vin vin cal ck vdd 0 0 0 0 q0 q1 q2 q3 lo t1 t2 t3 t4 code_group
Cq0 q0 0 2f
Cq1 q1 0 2f
Cq2 q2 0 2f
Cq3 q3 0 2f

* the rest of the ladder
Xl2 t4 u2a u2b u2c t8 0 ladder_segment
Xl3 t8 u3a u3b u3c t12 0 ladder_segment
Xl4 t12 u4a u4b u4c t16 0 ladder_segment
Xl5 t16 u5a u5b u5c t20 0 ladder_segment
Xl6 t20 u6a u6b u6c t24 0 ladder_segment
Xl7 t24 u7a u7b u7c t28 0 ladder_segment
Xl8 t28 u8a u8b u8c t32 0 ladder_segment
Xl9 t32 u9a u9b u9c t36 0 ladder_segment
Xl10 t36 u10a u10b u10c t40 0 ladder_segment
Xl11 t40 u11a u11b u11c t44 0 ladder_segment
Xl12 t44 u12a u12b u12c t48 0 ladder_segment
Xl13 t48 u13a u13b u13c t52 0 ladder_segment
Xl14 t52 u14a u14b u14c t56 0 ladder_segment
Xl15 t56 u15a u15b u15c t60 0 ladder_segment
Xl16 t60 u16a u16b u16c hi 0 ladder_segment
* the group's CAL node in conversion, parked at its window's highest tap
Xw vdd 0 cal 0 vdd lo t1 t2 t3 t4 u2a u2b u2c t8 u3a u3b u3c t12 u4a u4b u4c t16
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 window_mux_1


* No KLU here, since it breaks .noise. The operating points of this deck went on to gmin
* stepping after the direct iteration, so noopiter skips it.
.option method=gear reltol=1e-4 itl1=500 noopiter
.control
set num_threads=1
* every vector that outlives one analysis is made here, in the constant plot
let vsupply = 0
let target = 0
let round = 0
let step = 0
let bias = 0
let clock = 0
let high = 0
let low = 0
let clock_low = 0
let clock_high = 0
let clock_steps = 0
let bias_low = 0
let bias_high = 0
let bias_span = 0
let bias_steps = 0
let t_int = 0

* integration time: from the internal clock's rise to the moment the first regeneration node
* leaves its precharge (10% of VDD down), with the input 5 mV above the tap
alterparam vclock = 0
alterparam vbias = 0.605
reset
tran 5p 3.5n
let vsupply = v(vdd)[0]
let vmid = 0.5*vsupply
let vstart = 0.9*vsupply
meas tran tck when v(xg.xs0.xcmp.ck)=vmid rise=1
meas tran ton when v(xg.xs0.xcmp.on)=vstart fall=1
meas tran top when v(xg.xs0.xcmp.op)=vstart fall=1
let t_int = min(ton, top) - tck
if t_int < 20e-12
  echo "ERROR: no integration phase found"
  quit 1
end

* Bias: ngspice has no periodic noise analysis, so the integrating comparator is held at a DC
* point that resembles its integration phase. The clock pin is set so that the internal clock
* only partly turns on the tail and the precharge devices, which hold xn and xp 0.35 V below VDD
* (about where the latch starts) with the input pair in saturation. The pair then
* carries less than its integration current and the precharge devices add their own noise, so
* the figure errs high. The input is then moved to the DC trip, where xn equals xp. The second
* round starts from brackets of 5 mV either side of the first round's result, wide enough for a
* mismatch seed's shift between the rounds, and a bisection that never moved one end of its
* bracket fails.
alterparam vbias = 0.6
reset
op
let bias = v(vin_src)
let target = vsupply - 0.35
let clock_low = 0.3*vsupply
let clock_high = 0.7*vsupply
let clock_steps = 22
let bias_span = 0.05
let bias_steps = 17
let round = 0
while round < 2
  let low = clock_low
  let high = clock_high
  let step = 0
  while step < clock_steps
    let clock = 0.5*(low + high)
    alter vck = $&clock
    op
    if 0.5*(v(xg.xs0.xcmp.xn) + v(xg.xs0.xcmp.xp)) > target
      let low = clock
    else
      let high = clock
    end
    let step = step + 1
  end
  if low = clock_low or high = clock_high
    echo "ERROR: the clock bisection did not bracket the level, round $&round"
    quit 1
  end
  let low = bias - bias_span
  let high = bias + bias_span
  let bias_low = low
  let bias_high = high
  let step = 0
  while step < bias_steps
    let bias = 0.5*(low + high)
    alter vin = $&bias
    op
    if v(xg.xs0.xcmp.xn) > v(xg.xs0.xcmp.xp)
      let low = bias
    else
      let high = bias
    end
    let step = step + 1
  end
  if low = bias_low or high = bias_high
    echo "ERROR: the input bisection did not bracket the trip, round $&round"
    quit 1
  end
  let clock_low = clock - 5e-3
  let clock_high = clock + 5e-3
  let clock_steps = 17
  let bias_span = 5e-3
  let bias_steps = 15
  let round = round + 1
end
let imbalance_mv = (v(xg.xs0.xcmp.xn) - v(xg.xs0.xcmp.xp))*1000
let level = 0.5*(v(xg.xs0.xcmp.xn) + v(xg.xs0.xcmp.xp))
if abs(imbalance_mv) > 1 or abs(level - target) > 0.02
  echo "ERROR: the integration bias was not reached"
  quit 1
end

* input-referred density over the integration window's noise bandwidth, 1/(2 T_int)
let bandwidth = 1/(2*t_int)
noise v(xg.xs0.xcmp.xn, xg.xs0.xcmp.xp) vin dec 20 1e3 $&bandwidth
let noise_uv_rms = inoise_total*1e6
let t_int_ps = t_int*1e12
let trip_mv = (bias - 0.6)*1000
echo "t_int_ps = $&t_int_ps"
echo "noise_bias_trip_mv = $&trip_mv"
echo "noise_uv_rms = $&noise_uv_rms"

* the ladder's own noise at tap 32, against 4kTR of its two halves in parallel
noise v(t32) vhi lin 1 1e6 1e6
let density = onoise_spectrum
let ladder_noise_nv_rthz = density*1e9
echo "ladder_noise_nv_rthz = $&ladder_noise_nv_rthz"
let sensible = 0
if ladder_noise_nv_rthz > 0
  if ladder_noise_nv_rthz < 1000
    let sensible = 1
  end
end
if sensible = 0
  echo "ERROR: the ladder's noise at tap 32 is not a positive number"
  quit 1
end
.endc
.end
