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

* Slice 0's input. With ramp = 0 it is a staircase as in the kick bench. With ramp = 1, each
* cycle from the clock's fall to the next fall holds one ramp through vtrip, rising on even edges
* and falling on odd ones, so the plateaus join without a step. The crossing comes d_rise or
* d_fall after its source edge and moves by dstep every second cycle.
.param ramp = 0 vbase = 0.6 vunit = 0 vpre = 0.02
.param vtrip = 0.6 d_rise = 0 d_fall = 0 dstep = 0.1n slope = 0.25e9 amp = 0.1 tb = 1.5n
.func cycle(t) {floor((t - tb)/tper) + 1}
.func falling(t) {cycle(t) - 2*floor(cycle(t)/2)}
.func crossing(t) {cycle(t)*tper + (1 - falling(t))*d_rise + falling(t)*d_fall
+ + (floor(cycle(t)/2) - 1)*dstep}
.func level(t) {floor(t/tper - 0.6) + 1}
Bin vin_src 0 V = ramp ? vtrip + (1 - 2*falling(time))*amp*max(-1, min(1,
+ (time - crossing(time))*slope/amp)) : (level(time) < 2 ? vbase - vpre
+ : vbase + vunit*(level(time) - 2))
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
let amp = 0.1

* vectors that outlive one analysis live in the constant plot
let base = 0
let unit = 0
let count = 0
let d_rise = 0
let d_fall = 0
let dstep = 0
let lastlow = 0
let trip = 0
let pin_delay = 0
let lag = 0
let instant = 0
let rise_instant = 0
let fall_instant = 0
let aperture_low_ps = 0
let aperture_high_ps = 0

let side = 0
while side < 2
  let shift = 16*lsb*side
  let vth = 0.6 + shift
  alterparam shift = $&shift

  * static trip: a coarse staircase of 6 mV and a middle one of 1 mV, which puts the ramp's
  * crossing within 2 ps of the trip
  alterparam ramp = 0
  let pass = 0
  while pass < 2
    if pass = 0
      let base = vth - 0.048
      let unit = 6e-3
      let count = 16
      option reltol=1e-3
    else
      let base = lastlow - 1e-3
      let unit = 1e-3
      let count = 9
      option reltol=1e-4
    end
    alterparam vbase = $&base
    alterparam vunit = $&unit
    reset
    let tstop = (count + 2)*tp
    tran 50p $&tstop
    let vhalf = 0.5*v(vdd)[0]
    let first = -1
    let n = 0
    while n < count
      let ts = (n + 3)*tp - 0.3e-9
      meas tran qs find v(q0) at=$&ts
      if qs > vhalf
        if first < 0
          let first = n
        end
      end
      let n = n + 1
    end
    if first < 1
      echo "ERROR: the static trip search did not bracket, side $&side pass $&pass"
      quit 1
    end
    let lastlow = base + unit*(first - 1)
    let trip = base + unit*(first - 0.5)
    let pass = pass + 1
  end

  * Ramps: a coarse pass of 100 ps steps, then a fine one of 20 ps around each flip. The fine
  * pass reaches 120 ps to either side, because at ss_cold it found the falling flip 70 ps from
  * the middle of the coarse bracket, outside it.
  alterparam ramp = 1
  alterparam vtrip = $&trip
  let d_rise = -0.3e-9
  let d_fall = -0.3e-9
  let pass = 0
  while pass < 2
    if pass = 0
      let dstep = 100e-12
      let count = 13
    else
      let d_rise = rise_instant - 120e-12
      let d_fall = fall_instant - 120e-12
      let dstep = 20e-12
      let count = 13
    end
    alterparam d_rise = $&d_rise
    alterparam d_fall = $&d_fall
    alterparam dstep = $&dstep
    reset
    let tstop = (2*count + 3)*tp
    tran 50p $&tstop
    let vhalf = 0.5*v(vdd)[0]

    * clock pin against its source edge, and VIN pin against the source's crossing
    meas tran tpin when v(clk)=vhalf rise=3
    let pin_delay = tpin - 2*tp
    let tcross = 2*tp + d_rise - 0.2e-9
    let tlate = tcross + 0.4e-9
    meas tran tvin when v(vin)=trip rise=1 from=$&tcross to=$&tlate
    let lag = tvin - 2*tp - d_rise

    * rising ramps read high until the crossing passes the sampling instant, falling ones the
    * other way round
    let direction = 0
    while direction < 2
      let flip = -1
      let m = 0
      while m < count
        let edge = 2*m + 2 + direction
        let ts = (edge + 1)*tp - 0.3e-9
        meas tran qs find v(q0) at=$&ts
        let late = 0
        if direction = 0 and qs < vhalf
          let late = 1
        end
        if direction = 1 and qs > vhalf
          let late = 1
        end
        if late = 1
          if flip < 0
            let flip = m
          end
        end
        let m = m + 1
      end
      if flip < 1
        echo "ERROR: the ramp search did not bracket the flip, side $&side pass $&pass direction $&direction"
        quit 1
      end
      if direction = 0
        let rise_instant = d_rise + dstep*(flip - 0.5)
      else
        let fall_instant = d_fall + dstep*(flip - 0.5)
      end
      let direction = direction + 1
    end
    let pass = pass + 1
  end

  * instants from the clock pin's edge to the VIN pin's crossing
  let rise_ps = (rise_instant + lag - pin_delay)*1e12
  let fall_ps = (fall_instant + lag - pin_delay)*1e12
  let mean_ps = 0.5*(rise_ps + fall_ps)
  if side = 0
    let aperture_low_ps = mean_ps
    echo "aperture_low_rise_ps = $&rise_ps"
    echo "aperture_low_fall_ps = $&fall_ps"
    echo "aperture_low_ps = $&aperture_low_ps"
  else
    let aperture_high_ps = mean_ps
    echo "aperture_high_rise_ps = $&rise_ps"
    echo "aperture_high_fall_ps = $&fall_ps"
    echo "aperture_high_ps = $&aperture_high_ps"
  end
  let side = side + 1
end
let aperture_spread_ps = abs(aperture_high_ps - aperture_low_ps)
echo "aperture_spread_ps = $&aperture_spread_ps"
.endc
.end
