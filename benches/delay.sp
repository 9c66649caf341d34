* adc4 comparator delay at 5 mV overdrive, reference at the 0.6 V end
.include $ROOT/spice/slice.spice
.include $ROOT/spice/code_group.spice
.include $ROOT/spice/end_cells.spice
.include $ROOT/build/spice/window_mux.spice

.param tper = 2.5n

* supplies and ladder ends, one LSB below the converter's so that tap 4 sits at 0.6 V
Vdd vdd 0 {vdd}
Vlo lo 0 {vrefn - 0.025}
Vhi hi 0 {vrefp - 0.025}

* sample clock: 50 ps edges, two tree stages before the group
Vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {tper/2 - 50p} {tper})
Rclk clk_src clk_in 50
Xb1 clk_in ckb vdd 0 clock_buffer
Xb2 ckb ck vdd 0 clock_buffer

* input from 50 ohm, the rest of the VIN bus as its estimated load
* staircase or alternating levels, stepped while the clock is low
.param vbase = 0.6 vunit = 0 valt = 0
Bin vin_src 0 V = {vbase} + {vunit}*(floor(time/{tper} - 0.6) + 1)
+ + {valt}*(1 - 2*((floor(time/{tper} - 0.6) + 1) - 2*floor((floor(time/{tper} - 0.6) + 1)/2)))
Rin vin_src vin 50
Cbus vin 0 150f

* the group under test: slice 0 active, its neighbours gated and grounded
Xg vdd 0 vin vin vin vin cal ck vdd 0 0 0 0 q0 q1 q2 q3 lo t1 t2 t3 t4 code_group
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
* logic input register
Cq0 q0 0 2f

.option method=gear reltol=1e-4
.control
set num_threads=1
let vhalf = 0.6
let tp = 2.5e-9

* coarse search: 4 mV a cycle over 96 mV, at a looser tolerance
option reltol=1e-3
let base = 0.552
let unit = 4e-3
alterparam vbase = $&base
alterparam vunit = $&unit
alterparam valt = 0
reset
tran 50p 65n
let vhalf = 0.5*v(vdd)[0]
let first = -1
let n = 1
while n <= 24
  let ts = n*tp + 2.2e-9
  meas tran qs find v(q0) at=$&ts
  if qs > vhalf
    if first < 0
      let first = n
    end
  end
  let n = n + 1
end
if first < 1
  echo "ERROR: no trip in the coarse search"
  quit 1
end
let coarse = base + unit*(first - 0.5)

* fine search: 0.2 mV a cycle over 4.8 mV
option reltol=1e-4
let base = coarse - 2.4e-3
let unit = 2e-4
alterparam vbase = $&base
alterparam vunit = $&unit
reset
tran 50p 65n
let first = -1
let n = 1
while n <= 24
  let ts = n*tp + 2.2e-9
  meas tran qs find v(q0) at=$&ts
  if qs > vhalf
    if first < 0
      let first = n
    end
  end
  let n = n + 1
end
if first < 1
  echo "ERROR: no trip in the fine search"
  quit 1
end
let trip = base + unit*(first - 0.5)
meas tran vref find v(t4) at=60n
let offset_mv = (trip - vref)*1000
echo "trip_v = $&trip"
echo "offset_mv = $&offset_mv"

* alternate 5 mV above and below the trip, each decision after the opposite one
alterparam vbase = $&trip
alterparam vunit = 0
alterparam valt = 5e-3
reset
tran 50p 27.5n
let worst = 0
let n = 3
while n <= 10
  let td = n*tp - 0.2e-9
  let dly = -1
  meas tran dly trig v(ck) val=$&vhalf rise=1 td=$&td targ v(q0) val=$&vhalf cross=1 td=$&td
  if dly < 0
    echo "ERROR: no decision at 5 mV within cycle $&n"
    quit 1
  end
  if dly > worst
    let worst = dly
  end
  let n = n + 1
end
let delay_ns = worst*1e9
echo "delay_ns = $&delay_ns"

* 200 mV overdrive: shortest clock to Q, for the hold constraint
alterparam valt = 0.2
reset
tran 50p 27.5n
let best = 1
let n = 3
while n <= 10
  let td = n*tp - 0.2e-9
  let dly = -1
  meas tran dly trig v(ck) val=$&vhalf rise=1 td=$&td targ v(q0) val=$&vhalf cross=1 td=$&td
  if dly < 0
    echo "ERROR: no decision at 200 mV within cycle $&n"
    quit 1
  end
  if dly < best
    let best = dly
  end
  let n = n + 1
end
let clk_to_q_min_ns = best*1e9
echo "clk_to_q_min_ns = $&clk_to_q_min_ns"
.endc
.end
