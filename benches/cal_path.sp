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
Xw3 vdd 0 cal3 0 park_hi3 lad0 lad1 lad2 lad3 lad4 lad5 lad6 lad7 lad8 lad9 lad10 lad11 lad12
+ lad13 lad14 lad15 lad16 lad17 lad18 lad19 lad20 lad21 lad22 lad23 lad24 s0 s1 s2 s3 s4 s5 s6 s7
+ s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 window_mux_3
Xw13 vdd 0 cal13 park_lo13 0 lad40 lad41 lad42 lad43 lad44 lad45 lad46 lad47 lad48 lad49 lad50
+ lad51 lad52 lad53 lad54 lad55 lad56 lad57 lad58 lad59 lad60 lad61 lad62 lad63 lad64 s40 s41 s42
+ s43 s44 s45 s46 s47 s48 s49 s50 s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62 s63 s64
+ window_mux_13
Xw15 vdd 0 cal15 park_lo15 0 lad48 lad49 lad50 lad51 lad52 lad53 lad54 lad55 lad56 lad57 lad58
+ lad59 lad60 lad61 lad62 lad63 lad64 s48 s49 s50 s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62
+ s63 s64 window_mux_15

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

* One-hot tap ramp as the engine drives it: tap k is selected tsel after the edge before its
* decision. Taps 25 to 39 reach none of the three windows, so the ramp runs tap 40 right after
* tap 24. Each select comes from a kit buffer, as from the logic's output register.
Vs0 s0_src 0 pulse({vdd} 0 {3*tper + tsel - 50p} 100p 100p 1 2)
Rs0 s0_src s0_in 200
Xs0 s0 s0_in vdd 0 sg13g2_buf_4
Vs1 s1_src 0 pulse(0 {vdd} {3*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs1 s1_src s1_in 200
Xs1 s1 s1_in vdd 0 sg13g2_buf_4
Vs2 s2_src 0 pulse(0 {vdd} {4*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs2 s2_src s2_in 200
Xs2 s2 s2_in vdd 0 sg13g2_buf_4
Vs3 s3_src 0 pulse(0 {vdd} {5*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs3 s3_src s3_in 200
Xs3 s3 s3_in vdd 0 sg13g2_buf_4
Vs4 s4_src 0 pulse(0 {vdd} {6*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs4 s4_src s4_in 200
Xs4 s4 s4_in vdd 0 sg13g2_buf_4
Vs5 s5_src 0 pulse(0 {vdd} {7*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs5 s5_src s5_in 200
Xs5 s5 s5_in vdd 0 sg13g2_buf_4
Vs6 s6_src 0 pulse(0 {vdd} {8*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs6 s6_src s6_in 200
Xs6 s6 s6_in vdd 0 sg13g2_buf_4
Vs7 s7_src 0 pulse(0 {vdd} {9*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs7 s7_src s7_in 200
Xs7 s7 s7_in vdd 0 sg13g2_buf_4
Vs8 s8_src 0 pulse(0 {vdd} {10*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs8 s8_src s8_in 200
Xs8 s8 s8_in vdd 0 sg13g2_buf_4
Vs9 s9_src 0 pulse(0 {vdd} {11*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs9 s9_src s9_in 200
Xs9 s9 s9_in vdd 0 sg13g2_buf_4
Vs10 s10_src 0 pulse(0 {vdd} {12*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs10 s10_src s10_in 200
Xs10 s10 s10_in vdd 0 sg13g2_buf_4
Vs11 s11_src 0 pulse(0 {vdd} {13*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs11 s11_src s11_in 200
Xs11 s11 s11_in vdd 0 sg13g2_buf_4
Vs12 s12_src 0 pulse(0 {vdd} {14*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs12 s12_src s12_in 200
Xs12 s12 s12_in vdd 0 sg13g2_buf_4
Vs13 s13_src 0 pulse(0 {vdd} {15*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs13 s13_src s13_in 200
Xs13 s13 s13_in vdd 0 sg13g2_buf_4
Vs14 s14_src 0 pulse(0 {vdd} {16*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs14 s14_src s14_in 200
Xs14 s14 s14_in vdd 0 sg13g2_buf_4
Vs15 s15_src 0 pulse(0 {vdd} {17*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs15 s15_src s15_in 200
Xs15 s15 s15_in vdd 0 sg13g2_buf_4
Vs16 s16_src 0 pulse(0 {vdd} {18*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs16 s16_src s16_in 200
Xs16 s16 s16_in vdd 0 sg13g2_buf_4
Vs17 s17_src 0 pulse(0 {vdd} {19*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs17 s17_src s17_in 200
Xs17 s17 s17_in vdd 0 sg13g2_buf_4
Vs18 s18_src 0 pulse(0 {vdd} {20*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs18 s18_src s18_in 200
Xs18 s18 s18_in vdd 0 sg13g2_buf_4
Vs19 s19_src 0 pulse(0 {vdd} {21*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs19 s19_src s19_in 200
Xs19 s19 s19_in vdd 0 sg13g2_buf_4
Vs20 s20_src 0 pulse(0 {vdd} {22*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs20 s20_src s20_in 200
Xs20 s20 s20_in vdd 0 sg13g2_buf_4
Vs21 s21_src 0 pulse(0 {vdd} {23*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs21 s21_src s21_in 200
Xs21 s21 s21_in vdd 0 sg13g2_buf_4
Vs22 s22_src 0 pulse(0 {vdd} {24*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs22 s22_src s22_in 200
Xs22 s22 s22_in vdd 0 sg13g2_buf_4
Vs23 s23_src 0 pulse(0 {vdd} {25*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs23 s23_src s23_in 200
Xs23 s23 s23_in vdd 0 sg13g2_buf_4
Vs24 s24_src 0 pulse(0 {vdd} {26*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs24 s24_src s24_in 200
Xs24 s24 s24_in vdd 0 sg13g2_buf_4
Vs40 s40_src 0 pulse(0 {vdd} {27*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs40 s40_src s40_in 200
Xs40 s40 s40_in vdd 0 sg13g2_buf_4
Vs41 s41_src 0 pulse(0 {vdd} {28*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs41 s41_src s41_in 200
Xs41 s41 s41_in vdd 0 sg13g2_buf_4
Vs42 s42_src 0 pulse(0 {vdd} {29*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs42 s42_src s42_in 200
Xs42 s42 s42_in vdd 0 sg13g2_buf_4
Vs43 s43_src 0 pulse(0 {vdd} {30*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs43 s43_src s43_in 200
Xs43 s43 s43_in vdd 0 sg13g2_buf_4
Vs44 s44_src 0 pulse(0 {vdd} {31*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs44 s44_src s44_in 200
Xs44 s44 s44_in vdd 0 sg13g2_buf_4
Vs45 s45_src 0 pulse(0 {vdd} {32*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs45 s45_src s45_in 200
Xs45 s45 s45_in vdd 0 sg13g2_buf_4
Vs46 s46_src 0 pulse(0 {vdd} {33*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs46 s46_src s46_in 200
Xs46 s46 s46_in vdd 0 sg13g2_buf_4
Vs47 s47_src 0 pulse(0 {vdd} {34*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs47 s47_src s47_in 200
Xs47 s47 s47_in vdd 0 sg13g2_buf_4
Vs48 s48_src 0 pulse(0 {vdd} {35*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs48 s48_src s48_in 200
Xs48 s48 s48_in vdd 0 sg13g2_buf_4
Vs49 s49_src 0 pulse(0 {vdd} {36*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs49 s49_src s49_in 200
Xs49 s49 s49_in vdd 0 sg13g2_buf_4
Vs50 s50_src 0 pulse(0 {vdd} {37*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs50 s50_src s50_in 200
Xs50 s50 s50_in vdd 0 sg13g2_buf_4
Vs51 s51_src 0 pulse(0 {vdd} {38*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs51 s51_src s51_in 200
Xs51 s51 s51_in vdd 0 sg13g2_buf_4
Vs52 s52_src 0 pulse(0 {vdd} {39*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs52 s52_src s52_in 200
Xs52 s52 s52_in vdd 0 sg13g2_buf_4
Vs53 s53_src 0 pulse(0 {vdd} {40*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs53 s53_src s53_in 200
Xs53 s53 s53_in vdd 0 sg13g2_buf_4
Vs54 s54_src 0 pulse(0 {vdd} {41*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs54 s54_src s54_in 200
Xs54 s54 s54_in vdd 0 sg13g2_buf_4
Vs55 s55_src 0 pulse(0 {vdd} {42*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs55 s55_src s55_in 200
Xs55 s55 s55_in vdd 0 sg13g2_buf_4
Vs56 s56_src 0 pulse(0 {vdd} {43*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs56 s56_src s56_in 200
Xs56 s56 s56_in vdd 0 sg13g2_buf_4
Vs57 s57_src 0 pulse(0 {vdd} {44*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs57 s57_src s57_in 200
Xs57 s57 s57_in vdd 0 sg13g2_buf_4
Vs58 s58_src 0 pulse(0 {vdd} {45*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs58 s58_src s58_in 200
Xs58 s58 s58_in vdd 0 sg13g2_buf_4
Vs59 s59_src 0 pulse(0 {vdd} {46*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs59 s59_src s59_in 200
Xs59 s59 s59_in vdd 0 sg13g2_buf_4
Vs60 s60_src 0 pulse(0 {vdd} {47*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs60 s60_src s60_in 200
Xs60 s60 s60_in vdd 0 sg13g2_buf_4
Vs61 s61_src 0 pulse(0 {vdd} {48*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs61 s61_src s61_in 200
Xs61 s61 s61_in vdd 0 sg13g2_buf_4
Vs62 s62_src 0 pulse(0 {vdd} {49*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs62 s62_src s62_in 200
Xs62 s62 s62_in vdd 0 sg13g2_buf_4
Vs63 s63_src 0 pulse(0 {vdd} {50*tper + tsel - 50p} 100p 100p {tper - 100p} 1)
Rs63 s63_src s63_in 200
Xs63 s63 s63_in vdd 0 sg13g2_buf_4
Vs64 s64_src 0 pulse(0 {vdd} {51*tper + tsel - 50p} 100p 100p 1 2)
Rs64 s64_src s64_in 200
Xs64 s64 s64_in vdd 0 sg13g2_buf_4

* park lines: group 3 parks at tap 24 once the ramp leaves it, groups 13 and 15 leave their lowest
* tap when the ramp reaches it
Vpark_hi3 park_hi3_src 0 pulse(0 {vdd} {27*tper + tsel - 50p} 100p 100p 1 2)
Rpark_hi3 park_hi3_src park_hi3_in 200
Xpark_hi3 park_hi3 park_hi3_in vdd 0 sg13g2_buf_4
Vpark_lo13 park_lo13_src 0 pulse({vdd} 0 {27*tper + tsel - 50p} 100p 100p 1 2)
Rpark_lo13 park_lo13_src park_lo13_in 200
Xpark_lo13 park_lo13 park_lo13_in vdd 0 sg13g2_buf_4
Vpark_lo15 park_lo15_src 0 pulse({vdd} 0 {35*tper + tsel - 50p} 100p 100p 1 2)
Rpark_lo15 park_lo15_src park_lo15_in 200
Xpark_lo15 park_lo15 park_lo15_in vdd 0 sg13g2_buf_4

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd clk ck3 ck13 s1 s12 cal3 cal13 cal15 lad0 lad1 lad2 lad3 lad4 lad5 lad6 lad7 lad8 lad9
+ lad10 lad11 lad12 lad13 lad14 lad15 lad16 lad17 lad18 lad19 lad20 lad21 lad22 lad23 lad24 lad40
+ lad41 lad42 lad43 lad44 lad45 lad46 lad47 lad48 lad49 lad50 lad51 lad52 lad53 lad54 lad55 lad56
+ lad57 lad58 lad59 lad60 lad61 lad62 lad63 lad64
tran 50p 132.5n
let vhalf = 0.5*v(vdd)[0]
let tper = 2.5e-9

* select arrival: tap 12 rises after edge 14
meas tran tedge when v(ck3)=vhalf rise=1 td=34.7n
meas tran tarrive when v(s12)=vhalf rise=1
let select_arrival_ns = (tarrive - tedge)*1e9
echo "select_arrival_ns = $&select_arrival_ns"

* select edge into the widest switch, tap 1
let low = 0.2*vhalf
let high = 1.8*vhalf
meas tran trise trig v(s1) val=$&low rise=1 targ v(s1) val=$&high rise=1
let select_rise_ps = trise*1e12
echo "select_rise_ps = $&select_rise_ps"

* Each CAL node less its selected tap at the clock source's edge, just before the slices decide,
* as the adc bench takes it, worst and signed mean over the window: tap k is decided on edge k + 3
* up to tap 24 and on edge k - 12 from tap 40. A failed meas keeps its old value, so each one
* starts from -1.
let worst3 = 0
let signed3 = 0
let sum3 = 0
let count3 = 0
let worst_tap3 = -1
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let tdecide = ($tap + 3)*tper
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
foreach tap 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64
  let tdecide = ($tap - 12)*tper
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
foreach tap 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64
  let tdecide = ($tap - 12)*tper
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
