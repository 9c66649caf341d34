* adc4 aperture: each end's sampling instant from ramps through its trip
.include $ROOT/spice/slice.spice
.include $ROOT/spice/code_group.spice
.include $ROOT/spice/end_cells.spice
.include $ROOT/spice/clock_tree.spice
.include $ROOT/build/spice/window_mux.spice

.param tper = 2.5n

* The ladder is shifted as a whole so that tap 4 sits at the 0.6 V end (shift 0) or at the 1.0 V
* end (shift = REFP - REFN), as in the kick bench.
.param shift = 0
.param lsb = {(vrefp - vrefn)/16}
Vdd vdd 0 {vdd}
Vlo lo 0 {vrefn - lsb + shift}
Vhi hi 0 {vrefp - lsb + shift}

* sample clock from 50 ohm with 50 ps edges into the converter's CLK pin and its whole tree
Vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {tper/2 - 50p} {tper})
Rclk clk_src clk 50
Xclk clk ck ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ckl vdd 0 clock_tree

* the other branches carry a group's clock load: 8 fF of wire and four comparator clock inputs
Cck2 ck2 0 16f
Cck3 ck3 0 16f
Cck4 ck4 0 16f
Cck5 ck5 0 16f
Cck6 ck6 0 16f
Cck7 ck7 0 16f
Cck8 ck8 0 16f
Cck9 ck9 0 16f
Cck10 ck10 0 16f
Cck11 ck11 0 16f
Cck12 ck12 0 16f
Cck13 ck13 0 16f
Cck14 ck14 0 16f
Cck15 ck15 0 16f
Cckl ckl 0 14f

* Slice 0's input: each cycle from the clock's fall to the next fall holds one ramp through
* vtrip, rising on even edges and falling on odd ones, so the plateaus join without a step. The
* crossing comes d_rise or d_fall after its source edge.
.param vtrip = 0.6 d_rise = 0 d_fall = 0 slope = 0.25e9 amp = 0.1 tb = 1.5n
.func cycle(t) {floor((t - tb)/tper) + 1}
.func falling(t) {cycle(t) - 2*floor(cycle(t)/2)}
.func crossing(t) {cycle(t)*tper + (1 - falling(t))*d_rise + falling(t)*d_fall}
Bin vin_src 0 V = vtrip + (1 - 2*falling(time))*amp*max(-1, min(1,
+ (time - crossing(time))*slope/amp))
Rin vin_src vin 50
Cbus vin 0 150f

* the group under test in conversion, slice 0 alone enabled
Xg vdd 0 vin vin vin vin cal ck vdd 0 0 0 0 q0 q1 q2 q3 lo t1 t2 t3 t4 code_group
Cq0 q0 0 2f
Cq1 q1 0 2f
Cq2 q2 0 2f
Cq3 q3 0 2f

* the rest of the ladder, each threshold tap with its MIM as in its own group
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
Xc2 t8 0 cap_cmim w=10e-6 l=10e-6 m=1
Xc3 t12 0 cap_cmim w=10e-6 l=10e-6 m=1
Xc4 t16 0 cap_cmim w=10e-6 l=10e-6 m=1
Xc5 t20 0 cap_cmim w=10e-6 l=10e-6 m=1
Xc6 t24 0 cap_cmim w=10e-6 l=10e-6 m=1
Xc7 t28 0 cap_cmim w=10e-6 l=10e-6 m=1
Xc8 t32 0 cap_cmim w=10e-6 l=10e-6 m=1
Xc9 t36 0 cap_cmim w=10e-6 l=10e-6 m=1
Xc10 t40 0 cap_cmim w=10e-6 l=10e-6 m=1
Xc11 t44 0 cap_cmim w=10e-6 l=10e-6 m=1
Xc12 t48 0 cap_cmim w=10e-6 l=10e-6 m=1
Xc13 t52 0 cap_cmim w=10e-6 l=10e-6 m=1
Xc14 t56 0 cap_cmim w=10e-6 l=10e-6 m=1
Xc15 t60 0 cap_cmim w=10e-6 l=10e-6 m=1

* the group's CAL node in conversion, parked at its window's highest tap
Xw vdd 0 cal 0 vdd lo t1 t2 t3 t4 u2a u2b u2c t8 u3a u3b u3c t12 u4a u4b u4c t16
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 window_mux_1


.option method=gear reltol=1e-4
.control
set num_threads=1
save q0 vin clk vdd t4
let tp = 2.5e-9
let lsb = 0.025
let slope = 0.25e9

* vectors that outlive one analysis live in the constant plot
let rise_low = 0
let rise_high = 0
let fall_low = 0
let fall_high = 0
let rise_start_low = 0
let rise_start_high = 0
let fall_start_low = 0
let fall_start_high = 0
let steps = 0
let step = 0
let wide = 0
let trip_shift = 0
let vtrip = 0
let d_rise = 0
let d_fall = 0
let pin_delay = 0
let lag = 0
let rise_instant = 0
let fall_instant = 0
let instant_low = 0
let aperture_low_ps = 0
let aperture_high_ps = 0

* Each end is a bisection on the ramps' time offsets, one transient a step: a rising ramp is
* decided on edge 2 and a falling one on edge 3, each with its own bracket. Edge 1 is not used,
* because at ss_cold its falling ramp came out 107 ps before the rising one on edge 2, and the
* falling ramp on edge 3 came out 20 ps after it. The ramps cross the tap plus the trip shift
* found so far rather than a static trip, because an error there moves the rising and the
* falling instant by the same amount in opposite directions and drops out of their mean. The
* low end starts from 640 ps brackets and the high end from 160 ps brackets around the low end's
* instant. A bisection that never moved one end of a bracket may not have bracketed its flip, so
* it is run again from 1.28 ns brackets, and fails if that happens again.
let side = 0
while side < 2
  let shift = 16*lsb*side
  let vth = 0.6 + shift
  alterparam shift = $&shift
  if wide = 1
    let rise_low = -0.32e-9
    let rise_high = 0.96e-9
    let steps = 6
  else
    if side = 0
      let rise_low = 0.16e-9
      let rise_high = 0.8e-9
      let steps = 5
    else
      let rise_low = instant_low - 0.12e-9
      let rise_high = instant_low + 0.04e-9
      let steps = 3
    end
  end
  let fall_low = rise_low
  let fall_high = rise_high
  let rise_start_low = rise_low
  let rise_start_high = rise_high
  let fall_start_low = fall_low
  let fall_start_high = fall_high
  let vtrip = vth + trip_shift
  alterparam vtrip = $&vtrip
  let step = 0
  while step < steps
    let d_rise = 0.5*(rise_low + rise_high)
    let d_fall = 0.5*(fall_low + fall_high)
    alterparam d_rise = $&d_rise
    alterparam d_fall = $&d_fall
    reset
    tran 50p 10n
    let vhalf = 0.5*v(vdd)[0]

    * a rising ramp reads high when its crossing came before the sampling instant, a falling
    * one reads low
    meas tran qrise find v(q0) at=7.2e-9
    meas tran qfall find v(q0) at=9.7e-9
    if qrise > vhalf
      let rise_low = d_rise
    else
      let rise_high = d_rise
    end
    if qfall < vhalf
      let fall_low = d_fall
    else
      let fall_high = d_fall
    end
    let step = step + 1
  end

  * a bracket end that never moved may not bracket the flip
  let stuck = 0
  if rise_low = rise_start_low or rise_high = rise_start_high
    let stuck = 1
  end
  if fall_low = fall_start_low or fall_high = fall_start_high
    let stuck = 1
  end
  if stuck = 1
    if wide = 0
      echo "the bisection did not bracket its flip on side $&side, widening"
      let wide = 1
    else
      echo "ERROR: the ramp bisection did not bracket the flip, side $&side"
      quit 1
    end
  else
    let rise_instant = 0.5*(rise_low + rise_high)
    let fall_instant = 0.5*(fall_low + fall_high)
    let resolution_ps = max(rise_high - rise_low, fall_high - fall_low)*1e12

    * clock pin against its source edge, and VIN pin against the source's rising crossing, both
    * on edge 2 of the last step
    meas tran tpin when v(clk)=vhalf rise=3
    let pin_delay = tpin - 2*tp
    let tcross = 2*tp + d_rise - 0.2e-9
    let tlate = tcross + 0.4e-9
    meas tran tvin when v(vin)=vtrip rise=1 from=$&tcross to=$&tlate
    let lag = tvin - 2*tp - d_rise

    * the trip lies above the ramps' level when the rising instant comes out earlier
    let trip_shift = trip_shift + 0.5*(fall_instant - rise_instant)*slope
    let mean_ps = (0.5*(rise_instant + fall_instant) + lag - pin_delay)*1e12
    let trip_mv = (vtrip + 0.5*(fall_instant - rise_instant)*slope - vth)*1000
    if side = 0
      let instant_low = 0.5*(rise_instant + fall_instant)
      let aperture_low_ps = mean_ps
      echo "aperture_low_trip_mv = $&trip_mv"
      echo "aperture_low_resolution_ps = $&resolution_ps"
      echo "aperture_low_ps = $&aperture_low_ps"
    else
      let aperture_high_ps = mean_ps
      echo "aperture_high_trip_mv = $&trip_mv"
      echo "aperture_high_resolution_ps = $&resolution_ps"
      echo "aperture_high_ps = $&aperture_high_ps"
    end
    let side = side + 1
    let wide = 0
  end
end
let aperture_spread_ps = abs(aperture_high_ps - aperture_low_ps)
echo "aperture_spread_ps = $&aperture_spread_ps"
.endc
.end
