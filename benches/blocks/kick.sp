* adc4 reference-tap kickback: slice 0's trip with its group-mates clocked and gated
.include $ROOT/spice/slice.spice
.include $ROOT/spice/code_group.spice
.include $ROOT/spice/end_cells.spice
.include $ROOT/build/spice/window_mux.spice

.param tper = 2.5n

* The ladder is shifted as a whole so that tap 4 sits at the 0.6 V end (shift 0) or at the 1.0 V
* end (shift = REFP - REFN). Tap 4 and tap 60 see the same ladder on either side, mirrored, so the
* group's reference has the impedance it has at either end of the converter.
.param shift = 0
.param lsb = {(vrefp - vrefn)/16}
Vdd vdd 0 {vdd}
Vlo lo 0 {vrefn - lsb + shift}
Vhi hi 0 {vrefp - lsb + shift}

* sample clock: 50 ps edges, two tree stages before the group
Vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {tper/2 - 50p} {tper})
Rclk clk_src clk_in 50
Xb1 clk_in ckb vdd 0 clock_buffer
Xb2 ckb ck vdd 0 clock_buffer

* Slice 0's input: two cycles well below the first level, so that the latch starts low, then one
* level a cycle, stepped while the clock is low
.param vbase = 0.6 vunit = 0 vpre = 0.02
Bin vin_src 0 V = (floor(time/{tper} - 0.6) + 1 < 2) ? {vbase - vpre}
+ : {vbase} + {vunit}*(floor(time/{tper} - 0.6) - 1)
Rin vin_src vin 50
Cbus vin 0 150f

* the group-mates' inputs held at the threshold from their own 50 ohm source
Vmate mate_src 0 {vrefn + shift}
Rmate mate_src vmate 50
Cmate vmate 0 150f

* mates gated (0) or enabled and clocked (1)
.param mates = 0
Ven en_mates 0 {mates*vdd}

* the group under test, in conversion
Xg vdd 0 vin vmate vmate vmate cal ck vdd en_mates en_mates en_mates 0 q0 q1 q2 q3 lo t1 t2 t3
+ t4 code_group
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
save q0 vin t4 vdd
let tp = 2.5e-9
let lsb = 0.025

* Each end takes a coarse pass and a middle one with the mates gated, at the looser tolerance,
* then a fine one with them gated and one with them clocked. A pass reads slice 0 at the end of
* each level's cycle, and its trip is the middle of the step at which it first reads high.
* Every pass spans little more than the bracket it starts from (the coarse one 24 mV around the
* tap), so a pass whose first level already reads high (or whose latch is high before the
* staircase starts), or whose last still reads low, is moved by its span and run again, up to
* three times, before the search fails. The high end's middle
* pass starts 4 mV below the low end's offset and skips the coarse pass, which it runs after all
* when that middle pass does not bracket.
compose units values 4e-3 1e-3 2e-4 2e-4
compose counts values 7 5 7 8
compose clocked values 0 0 0 1
compose tolerances values 1e-3 1e-3 1e-4 1e-4

* results carried from one pass to the next live in the constant plot, since each tran
* starts a plot of its own
let lastlow = 0
let trip_gated = 0
let trip_clocked = 0
let offset_low = 0
let base = 0
let unit = 0
let count = 0
let tries = 0
let wide = 0
let side = 0
while side < 2
  let shift = 16*lsb*side
  let vth = 0.6 + shift
  alterparam shift = $&shift
  let pass = 0
  if side = 1
    let pass = 1
  end
  let tries = 0
  let wide = 0
  while pass < 4
    let unit = units[pass]
    let count = counts[pass]
    let mates = clocked[pass]
    let tol = tolerances[pass]
    if tries = 0
      if pass = 0
        let base = vth - 14e-3
      end
      if pass = 1
        let base = lastlow
        if side = 1 and wide = 0
          let base = vth + offset_low - 4e-3
          let count = 9
        end
      end
      if pass = 2
        let base = lastlow - 0.2e-3
      end
      if pass = 3
        let base = trip_gated - 1.1e-3
      end
    end
    option reltol=$&tol
    alterparam vbase = $&base
    alterparam vunit = $&unit
    alterparam mates = $&mates
    reset
    let tstop = (count + 2)*tp
    tran 50p $&tstop
    let vhalf = 0.5*v(vdd)[0]
    meas tran qpre find v(q0) at=4.7e-9
    let first = -1
    if qpre > vhalf
      echo "slice 0 reads high before the staircase, side $&side pass $&pass"
      let first = 0
    end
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
    let moved = 0
    if first < 1
      if first = 0
        echo "the first level already reads high, side $&side pass $&pass"
        let step_by = -1
      else
        echo "the last level still reads low, side $&side pass $&pass"
        let step_by = 1
      end
      if side = 1 and pass = 1 and wide = 0
        let pass = 0
        let wide = 1
      else
        if tries = 3
          echo "ERROR: the search did not bracket the trip, side $&side pass $&pass"
          quit 1
        end
        let base = base + step_by*unit*(count - 1)
        let tries = tries + 1
      end
      let moved = 1
    end
    if moved = 0
      let lastlow = base + unit*(first - 1)
      let trip = base + unit*(first - 0.5)
      if pass = 2
        let trip_gated = trip
      end
      if pass = 3
        let trip_clocked = trip
      end
      let pass = pass + 1
      let tries = 0
    end
  end
  meas tran vref find v(t4) at=10n
  let kick = (trip_clocked - trip_gated)*1000
  let offset = (trip_gated - vref)*1000
  if side = 0
    let offset_low = trip_gated - vth
    let kick_low_mv = kick
    let offset_low_mv = offset
    echo "kick_low_mv = $&kick_low_mv"
    echo "offset_low_mv = $&offset_low_mv"
  else
    let kick_high_mv = kick
    let offset_high_mv = offset
    echo "kick_high_mv = $&kick_high_mv"
    echo "offset_high_mv = $&offset_high_mv"
  end
  let side = side + 1
end
.endc
.end
