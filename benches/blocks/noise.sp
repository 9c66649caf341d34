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


* holds of the integration phase for the noise analysis, open (1 Tohm) in the transient
.param vheld = {vdd - 0.35}
Vhn xnh 0 {vheld}
Vhp xph 0 {vheld}
Vamn xnh xna 0
Vamp xph xpa 0
Rhold_n xna xg.xs0.xcmp.xn 1e12 noisy=0
Rhold_p xpa xg.xs0.xcmp.xp 1e12 noisy=0
Rhold_on vdd xg.xs0.xcmp.on 1e12 noisy=0
Rhold_op vdd xg.xs0.xcmp.op 1e12 noisy=0
* differential current into the held drains, as a voltage for .noise (10 kohm scale)
Bd hout 0 V = 1e4*(i(Vamn) - i(Vamp))

* No KLU here, since it breaks .noise. The operating points of this deck went on to gmin
* stepping after the direct iteration, so noopiter skips it.
.option method=gear reltol=1e-4 itl1=500 noopiter
.control
set num_threads=1
* every vector that outlives one analysis is made here, in the constant plot
let vsupply = 0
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

* Bias: ngspice has no periodic noise analysis, so the comparator is held at a DC point of its
* integration phase. The clock is high, so the tail carries its full current, and the pair's
* drains xn and xp are held 0.35 V below VDD (about where the latch starts) by sources through
* 0 V ammeters, with the regeneration nodes on and op held at VDD as precharged. The pair's
* current then flows into the held drains as it flows into their capacitance while it
* integrates. The differential current into the drains, referred to the input by the pair's
* transconductance, integrated over 1/(2 T_int), is the noise of an ideal integrator of length
* T_int; the input and reference switches' noise reaches the gates through their RC. The
* holds are open (1 Tohm) in the transient above and closed here.
alterparam vbias = 0.6
reset
alter vck = $&vsupply
alter rhold_n = 1e-3
alter rhold_p = 1e-3
alter rhold_on = 1e-3
alter rhold_op = 1e-3
op
let held = v(xnh)
if abs(v(xg.xs0.xcmp.xn) - held) > 1e-3 or abs(v(xg.xs0.xcmp.xp) - held) > 1e-3 or v(xg.xs0.xcmp.ck) < 0.9*vsupply
  echo "ERROR: the integration bias was not reached"
  quit 1
end
let pair_ua = 0.5e6*(i(vamn) + i(vamp))
echo "noise_pair_ua = $&pair_ua"
if pair_ua < 0.1
  echo "ERROR: the input pair carries no current in the integration bias"
  quit 1
end

* input-referred density over the integration window's noise bandwidth, 1/(2 T_int)
let bandwidth = 1/(2*t_int)
noise v(hout) vin dec 20 1e3 $&bandwidth
let noise_uv_rms = inoise_total*1e6
let t_int_ps = t_int*1e12
echo "t_int_ps = $&t_int_ps"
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
