* adc4 calibration path: the window muxes of groups 3, 13 and 15 following the tap ramp
.include $ROOT/spice/slice.spice
.include $ROOT/spice/code_group.spice
.include $ROOT/spice/end_cells.spice
.include $ROOT/build/spice/window_mux.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tper = 2.5n
* select change at the clock source, so that it reaches the switches 0.5 ns after the slice clock
.param tsel = 0.52n

* groups 3, 13 and 15 whole, calibrating: every slice enabled on its group's CAL node
Xg3 vdd 0 vin vin vin vin cal3 ck3 vdd vdd vdd vdd vdd q3_0 q3_1 q3_2 q3_3 lad8 lad9 lad10 lad11
+ lad12 code_group
Xg13 vdd 0 vin vin vin vin cal13 ck13 vdd vdd vdd vdd vdd q13_0 q13_1 q13_2 q13_3 lad48 lad49
+ lad50 lad51 lad52 code_group
Xg15 vdd 0 vin vin vin vin cal15 ck15 vdd vdd vdd vdd vdd q15_0 q15_1 q15_2 q15_3 lad56 lad57
+ lad58 lad59 lad60 code_group

* the rest of the ladder, each threshold tap with its MIM
Xl1 lad0 lad1 lad2 lad3 lad4 0 ladder_segment
Xc1 lad4 0 cap_cmim w=10e-6 l=10e-6 m=1
Xl2 lad4 lad5 lad6 lad7 lad8 0 ladder_segment
Xc2 lad8 0 cap_cmim w=10e-6 l=10e-6 m=1
Xl4 lad12 lad13 lad14 lad15 lad16 0 ladder_segment
Xc4 lad16 0 cap_cmim w=10e-6 l=10e-6 m=1
Xl5 lad16 lad17 lad18 lad19 lad20 0 ladder_segment
Xc5 lad20 0 cap_cmim w=10e-6 l=10e-6 m=1
Xl6 lad20 lad21 lad22 lad23 lad24 0 ladder_segment
Xc6 lad24 0 cap_cmim w=10e-6 l=10e-6 m=1
Xl7 lad24 lad25 lad26 lad27 lad28 0 ladder_segment
Xc7 lad28 0 cap_cmim w=10e-6 l=10e-6 m=1
Xl8 lad28 lad29 lad30 lad31 lad32 0 ladder_segment
Xc8 lad32 0 cap_cmim w=10e-6 l=10e-6 m=1
Xl9 lad32 lad33 lad34 lad35 lad36 0 ladder_segment
Xc9 lad36 0 cap_cmim w=10e-6 l=10e-6 m=1
Xl10 lad36 lad37 lad38 lad39 lad40 0 ladder_segment
Xc10 lad40 0 cap_cmim w=10e-6 l=10e-6 m=1
Xl11 lad40 lad41 lad42 lad43 lad44 0 ladder_segment
Xc11 lad44 0 cap_cmim w=10e-6 l=10e-6 m=1
Xl12 lad44 lad45 lad46 lad47 lad48 0 ladder_segment
Xc12 lad48 0 cap_cmim w=10e-6 l=10e-6 m=1
Xl14 lad52 lad53 lad54 lad55 lad56 0 ladder_segment
Xc14 lad56 0 cap_cmim w=10e-6 l=10e-6 m=1
Xtop 0 lad60 lad61 lad62 lad63 lad64 end_top

* window muxes of groups 3 (taps 0 to 24), 13 (taps 40 to 64) and 15 (taps 48 to 64)
Xw3 vdd 0 cal3 0 0 lad0 lad1 lad2 lad3 lad4 lad5 lad6 lad7 lad8 lad9 lad10 lad11 lad12
+ lad13 lad14 lad15 lad16 lad17 lad18 lad19 lad20 lad21 lad22 lad23 lad24 s0 0 0 0 0 0 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15 s16 0 0 0 0 0 0 0 0 window_mux_3
Xw13 vdd 0 cal13 park_lo13 0 lad40 lad41 lad42 lad43 lad44 lad45 lad46 lad47 lad48 lad49 lad50
+ lad51 lad52 lad53 lad54 lad55 lad56 lad57 lad58 lad59 lad60 lad61 lad62 lad63 lad64 0 0 0
+ 0 0 0 s46 s47 s48 s49 s50 s51 s52 s53 s54 s55 s56 0 0 0 0 0 0 0 0
+ window_mux_13
Xw15 vdd 0 cal15 park_lo15 0 lad48 lad49 lad50 lad51 lad52 lad53 lad54 lad55 lad56 lad57 lad58
+ lad59 lad60 lad61 lad62 lad63 lad64 0 0 0 0 0 0 r54 r55 r56 r57 r58 r59 r60 r61 r62
+ r63 r64 window_mux_15

* supplies and ladder ends
Vdd vdd 0 {vdd}
Vrefn lad0 0 {vrefn}
Vrefp lad64 0 {vrefp}

* slice inputs idle at mid-scale from 50 ohm, the logic's input register on each Q
Vin vin_src 0 {(vrefp + vrefn)/2}
Rin vin_src vin 50
Cq3_0 q3_0 0 2f
Cq3_1 q3_1 0 2f
Cq3_2 q3_2 0 2f
Cq3_3 q3_3 0 2f
Cq13_0 q13_0 0 2f
Cq13_1 q13_1 0 2f
Cq13_2 q13_2 0 2f
Cq13_3 q13_3 0 2f
Cq15_0 q15_0 0 2f
Cq15_1 q15_1 0 2f
Cq15_2 q15_2 0 2f
Cq15_3 q15_3 0 2f

* sample clock from 50 ohm with 50 ps edges, two tree stages before each group
Vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {tper/2 - 50p} {tper})
Rclk clk_src clk 50
Xb1 clk ckb vdd 0 clock_buffer
Xb3 ckb ck3 vdd 0 clock_buffer
Xb13 ckb ck13 vdd 0 clock_buffer
Xb15 ckb ck15 vdd 0 clock_buffer

* Tap ramps as the engine drives them, over taps 4j-6 to 4j+4 of each group only, the three
* groups at once: tap k is selected tsel after the edge before its decision. Before its ramp each
* group is parked at its window's lowest tap, and the first two taps of a ramp let the CAL node
* settle from that jump before any error is read. Window 15 has select lines of its own, so that
* it can ramp beside window 13, and every select that moves comes from a kit buffer, as from the
* logic's output register. Selects that never move are tied.

* group 3: parked at tap 0, then taps 6 to 16
Vs0 s0_src 0 pulse({vdd} 0 {2*tper + tsel - 50p} 100p 100p 1 2)
Rs0 s0_src s0_in 200
Xs0 s0 s0_in vdd 0 sg13g2_buf_4
Vs6 s6_src 0 pulse(0 {vdd} {2*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs6 s6_src s6_in 200
Xs6 s6 s6_in vdd 0 sg13g2_buf_4
Vs7 s7_src 0 pulse(0 {vdd} {3*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs7 s7_src s7_in 200
Xs7 s7 s7_in vdd 0 sg13g2_buf_4
Vs8 s8_src 0 pulse(0 {vdd} {4*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs8 s8_src s8_in 200
Xs8 s8 s8_in vdd 0 sg13g2_buf_4
Vs9 s9_src 0 pulse(0 {vdd} {5*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs9 s9_src s9_in 200
Xs9 s9 s9_in vdd 0 sg13g2_buf_4
Vs10 s10_src 0 pulse(0 {vdd} {6*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs10 s10_src s10_in 200
Xs10 s10 s10_in vdd 0 sg13g2_buf_4
Vs11 s11_src 0 pulse(0 {vdd} {7*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs11 s11_src s11_in 200
Xs11 s11 s11_in vdd 0 sg13g2_buf_4
Vs12 s12_src 0 pulse(0 {vdd} {8*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs12 s12_src s12_in 200
Xs12 s12 s12_in vdd 0 sg13g2_buf_4
Vs13 s13_src 0 pulse(0 {vdd} {9*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs13 s13_src s13_in 200
Xs13 s13 s13_in vdd 0 sg13g2_buf_4
Vs14 s14_src 0 pulse(0 {vdd} {10*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs14 s14_src s14_in 200
Xs14 s14 s14_in vdd 0 sg13g2_buf_4
Vs15 s15_src 0 pulse(0 {vdd} {11*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs15 s15_src s15_in 200
Xs15 s15 s15_in vdd 0 sg13g2_buf_4
Vs16 s16_src 0 pulse(0 {vdd} {12*tper + tsel - 50p} 100p 100p 1 2)
Rs16 s16_src s16_in 200
Xs16 s16 s16_in vdd 0 sg13g2_buf_4

* group 13: parked at tap 40, then taps 46 to 56
Vpark_lo13 park_lo13_src 0 pulse({vdd} 0 {2*tper + tsel - 50p} 100p 100p 1 2)
Rpark_lo13 park_lo13_src park_lo13_in 200
Xpark_lo13 park_lo13 park_lo13_in vdd 0 sg13g2_buf_4
Vs46 s46_src 0 pulse(0 {vdd} {2*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs46 s46_src s46_in 200
Xs46 s46 s46_in vdd 0 sg13g2_buf_4
Vs47 s47_src 0 pulse(0 {vdd} {3*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs47 s47_src s47_in 200
Xs47 s47 s47_in vdd 0 sg13g2_buf_4
Vs48 s48_src 0 pulse(0 {vdd} {4*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs48 s48_src s48_in 200
Xs48 s48 s48_in vdd 0 sg13g2_buf_4
Vs49 s49_src 0 pulse(0 {vdd} {5*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs49 s49_src s49_in 200
Xs49 s49 s49_in vdd 0 sg13g2_buf_4
Vs50 s50_src 0 pulse(0 {vdd} {6*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs50 s50_src s50_in 200
Xs50 s50 s50_in vdd 0 sg13g2_buf_4
Vs51 s51_src 0 pulse(0 {vdd} {7*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs51 s51_src s51_in 200
Xs51 s51 s51_in vdd 0 sg13g2_buf_4
Vs52 s52_src 0 pulse(0 {vdd} {8*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs52 s52_src s52_in 200
Xs52 s52 s52_in vdd 0 sg13g2_buf_4
Vs53 s53_src 0 pulse(0 {vdd} {9*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs53 s53_src s53_in 200
Xs53 s53 s53_in vdd 0 sg13g2_buf_4
Vs54 s54_src 0 pulse(0 {vdd} {10*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs54 s54_src s54_in 200
Xs54 s54 s54_in vdd 0 sg13g2_buf_4
Vs55 s55_src 0 pulse(0 {vdd} {11*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs55 s55_src s55_in 200
Xs55 s55 s55_in vdd 0 sg13g2_buf_4
Vs56 s56_src 0 pulse(0 {vdd} {12*tper + tsel - 50p} 100p 100p 1 2)
Rs56 s56_src s56_in 200
Xs56 s56 s56_in vdd 0 sg13g2_buf_4

* group 15: parked at tap 48, then taps 54 to 64
Vpark_lo15 park_lo15_src 0 pulse({vdd} 0 {2*tper + tsel - 50p} 100p 100p 1 2)
Rpark_lo15 park_lo15_src park_lo15_in 200
Xpark_lo15 park_lo15 park_lo15_in vdd 0 sg13g2_buf_4
Vr54 r54_src 0 pulse(0 {vdd} {2*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rr54 r54_src r54_in 200
Xr54 r54 r54_in vdd 0 sg13g2_buf_4
Vr55 r55_src 0 pulse(0 {vdd} {3*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rr55 r55_src r55_in 200
Xr55 r55 r55_in vdd 0 sg13g2_buf_4
Vr56 r56_src 0 pulse(0 {vdd} {4*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rr56 r56_src r56_in 200
Xr56 r56 r56_in vdd 0 sg13g2_buf_4
Vr57 r57_src 0 pulse(0 {vdd} {5*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rr57 r57_src r57_in 200
Xr57 r57 r57_in vdd 0 sg13g2_buf_4
Vr58 r58_src 0 pulse(0 {vdd} {6*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rr58 r58_src r58_in 200
Xr58 r58 r58_in vdd 0 sg13g2_buf_4
Vr59 r59_src 0 pulse(0 {vdd} {7*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rr59 r59_src r59_in 200
Xr59 r59 r59_in vdd 0 sg13g2_buf_4
Vr60 r60_src 0 pulse(0 {vdd} {8*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rr60 r60_src r60_in 200
Xr60 r60 r60_in vdd 0 sg13g2_buf_4
Vr61 r61_src 0 pulse(0 {vdd} {9*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rr61 r61_src r61_in 200
Xr61 r61 r61_in vdd 0 sg13g2_buf_4
Vr62 r62_src 0 pulse(0 {vdd} {10*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rr62 r62_src r62_in 200
Xr62 r62 r62_in vdd 0 sg13g2_buf_4
Vr63 r63_src 0 pulse(0 {vdd} {11*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rr63 r63_src r63_in 200
Xr63 r63 r63_in vdd 0 sg13g2_buf_4
Vr64 r64_src 0 pulse(0 {vdd} {12*tper + tsel - 50p} 100p 100p 1 2)
Rr64 r64_src r64_in 200
Xr64 r64 r64_in vdd 0 sg13g2_buf_4

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd ck3 s6 s12 cal3 cal13 cal15 lad8 lad9 lad10 lad11 lad12 lad13 lad14 lad15 lad16 lad48
+ lad49 lad50 lad51 lad52 lad53 lad54 lad55 lad56 lad57 lad58 lad59 lad60 lad61 lad62 lad63 lad64
tran 50p 35n
let vhalf = 0.5*v(vdd)[0]
let tper = 2.5e-9

* select arrival: tap 12 rises after edge 8
meas tran tedge when v(ck3)=vhalf rise=1 td=19.7n
meas tran tarrive when v(s12)=vhalf rise=1
let select_arrival_ns = (tarrive - tedge)*1e9
echo "select_arrival_ns = $&select_arrival_ns"

* select edge into the widest switch that moves, tap 6
let low = 0.2*vhalf
let high = 1.8*vhalf
meas tran trise trig v(s6) val=$&low rise=1 targ v(s6) val=$&high rise=1
let select_rise_ps = trise*1e12
echo "select_rise_ps = $&select_rise_ps"

* Each CAL node less its selected tap at the clock source's edge, just before the slices decide,
* as the adc bench takes it, worst and signed mean over taps 4j-4 to 4j+4: the ramp's tap k is
* decided on edge k - 3 in group 3, k - 43 in group 13 and k - 51 in group 15. A failed meas keeps
* its old value, so each one starts from -1.
let worst3 = 0
let signed3 = 0
let sum3 = 0
let count3 = 0
let worst_tap3 = -1
foreach tap 8 9 10 11 12 13 14 15 16
  let tdecide = ($tap - 3)*tper
  let vcal = -1
  let vtap = -1
  meas tran vcal find v(cal3) at=$&tdecide
  meas tran vtap find v(lad$tap) at=$&tdecide
  if vcal < 0 or vtap < 0
    echo "ERROR: no sample of group 3 at tap $tap"
    quit 1
  end
  let error_mv = (vcal - vtap)*1000
  echo "group 3 tap $tap: $&error_mv mV"
  let sum3 = sum3 + error_mv
  let count3 = count3 + 1
  if abs(error_mv) > worst3
    let worst3 = abs(error_mv)
    let signed3 = error_mv
    let worst_tap3 = $tap
  end
end
let cal_path_error_3_mv = worst3
echo "cal_path_error_3_mv = $&cal_path_error_3_mv"
echo "cal_path_error_3_signed_mv = $&signed3"
echo "cal_path_error_3_tap = $&worst_tap3"
let cal_error_g3_mv = sum3/count3
echo "cal_error_g3_mv = $&cal_error_g3_mv"
let worst13 = 0
let signed13 = 0
let sum13 = 0
let count13 = 0
let worst_tap13 = -1
foreach tap 48 49 50 51 52 53 54 55 56
  let tdecide = ($tap - 43)*tper
  let vcal = -1
  let vtap = -1
  meas tran vcal find v(cal13) at=$&tdecide
  meas tran vtap find v(lad$tap) at=$&tdecide
  if vcal < 0 or vtap < 0
    echo "ERROR: no sample of group 13 at tap $tap"
    quit 1
  end
  let error_mv = (vcal - vtap)*1000
  echo "group 13 tap $tap: $&error_mv mV"
  let sum13 = sum13 + error_mv
  let count13 = count13 + 1
  if abs(error_mv) > worst13
    let worst13 = abs(error_mv)
    let signed13 = error_mv
    let worst_tap13 = $tap
  end
end
let cal_path_error_13_mv = worst13
echo "cal_path_error_13_mv = $&cal_path_error_13_mv"
echo "cal_path_error_13_signed_mv = $&signed13"
echo "cal_path_error_13_tap = $&worst_tap13"
let cal_error_g13_mv = sum13/count13
echo "cal_error_g13_mv = $&cal_error_g13_mv"
let worst15 = 0
let signed15 = 0
let sum15 = 0
let count15 = 0
let worst_tap15 = -1
foreach tap 56 57 58 59 60 61 62 63 64
  let tdecide = ($tap - 51)*tper
  let vcal = -1
  let vtap = -1
  meas tran vcal find v(cal15) at=$&tdecide
  meas tran vtap find v(lad$tap) at=$&tdecide
  if vcal < 0 or vtap < 0
    echo "ERROR: no sample of group 15 at tap $tap"
    quit 1
  end
  let error_mv = (vcal - vtap)*1000
  echo "group 15 tap $tap: $&error_mv mV"
  let sum15 = sum15 + error_mv
  let count15 = count15 + 1
  if abs(error_mv) > worst15
    let worst15 = abs(error_mv)
    let signed15 = error_mv
    let worst_tap15 = $tap
  end
end
let cal_path_error_15_mv = worst15
echo "cal_path_error_15_mv = $&cal_path_error_15_mv"
echo "cal_path_error_15_signed_mv = $&signed15"
echo "cal_path_error_15_tap = $&worst_tap15"
let cal_error_g15_mv = sum15/count15
echo "cal_error_g15_mv = $&cal_error_g15_mv"
let cal_path_error_mv = max(worst3, max(worst13, worst15))
echo "cal_path_error_mv = $&cal_path_error_mv"
rusage time
.endc
.end
