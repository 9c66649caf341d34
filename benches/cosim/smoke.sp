* adc4_logic d_cosim smoke test (run from the repository root after the cosim target)

* Edge n after the reset release is at 10 ns + n * 2.5 ns. Comparators 0 to 3 trip at taps
* 4, 5, 3 and 6, every other Q is low, so thresholds 1 to 4 get them and CAL_ERR is raised.
vdd vdd 0 1.2
vss vss 0 0
vclk clk 0 pulse(0 1.2 2.49n 20p 20p 1.23n 2.5n)
vrst rst 0 pwl(0 0 10.99n 0 11.01n 1.2)
vq0 q0 0 pwl(0 0 28.45n 0 28.50n 1.2)
vq1 q1 0 pwl(0 0 30.95n 0 31.00n 1.2)
vq2 q2 0 pwl(0 0 25.95n 0 26.00n 1.2)
vq3 q3 0 pwl(0 0 33.45n 0 33.50n 1.2)

* inputs
ain [ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss q3 q2 q1 q0 rst clk ]
+ [ dq59 dq58 dq57 dq56 dq55 dq54 dq53 dq52 dq51 dq50 dq49 dq48 dq47 dq46 dq45 dq44 dq43 dq42
+ dq41 dq40 dq39 dq38 dq37 dq36 dq35 dq34 dq33 dq32 dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23
+ dq22 dq21 dq20 dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3
+ dq2 dq1 dq0 drst dclk ] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* logic, d_in = {Q, RST_N, CLK} and d_out = {PARK_HI, PARK_LO, D, CAL_ERR, CAL_DONE, CALMODE, EN, TAP},
* top bit first
adut [ dq59 dq58 dq57 dq56 dq55 dq54 dq53 dq52 dq51 dq50 dq49 dq48 dq47 dq46 dq45 dq44 dq43 dq42
+ dq41 dq40 dq39 dq38 dq37 dq36 dq35 dq34 dq33 dq32 dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23
+ dq22 dq21 dq20 dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3
+ dq2 dq1 dq0 drst dclk ]
+ [ dphi15 dphi14 dphi13 dphi12 dphi11 dphi10 dphi9 dphi8 dphi7 dphi6 dphi5 dphi4 dphi3 dphi2
+ dphi1 dplo15 dplo14 dplo13 dplo12 dplo11 dplo10 dplo9 dplo8 dplo7 dplo6 dplo5 dplo4 dplo3 dplo2
+ dplo1 dd3 dd2 dd1 dd0 derr ddone dcalm den59 den58 den57 den56 den55 den54 den53 den52 den51
+ den50 den49 den48 den47 den46 den45 den44 den43 den42 den41 den40 den39 den38 den37 den36 den35
+ den34 den33 den32 den31 den30 den29 den28 den27 den26 den25 den24 den23 den22 den21 den20
+ den19 den18 den17 den16 den15 den14 den13 den12 den11 den10 den9 den8 den7 den6 den5 den4 den3
+ den2 den1 den0 dtap64 dtap63 dtap62 dtap61 dtap60 dtap59 dtap58 dtap57 dtap56 dtap55 dtap54
+ dtap53 dtap52 dtap51 dtap50 dtap49 dtap48 dtap47 dtap46 dtap45 dtap44 dtap43 dtap42 dtap41
+ dtap40 dtap39 dtap38 dtap37 dtap36 dtap35 dtap34 dtap33 dtap32 dtap31 dtap30 dtap29 dtap28
+ dtap27 dtap26 dtap25 dtap24 dtap23 dtap22 dtap21 dtap20 dtap19 dtap18 dtap17 dtap16 dtap15
+ dtap14 dtap13 dtap12 dtap11 dtap10 dtap9 dtap8 dtap7 dtap6 dtap5 dtap4 dtap3 dtap2 dtap1 dtap0 ] logic
* The model's own output delay is set to its minimum; the wrapper adds the 0.5 ns.
.model logic d_cosim delay=1e-12 simulation="ivlng" sim_args=["build/logic/adc4_logic.vvp"]

* outputs into small loads
aout [dtap0 dtap1 dtap2 dtap64 den0 den4 dcalm ddone derr dd2]
+ [tap0 tap1 tap2 tap64 en0 en4 calm done err d2] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 t_rise=75p t_fall=75p
ctap0 tap0 0 2f
ctap1 tap1 0 2f
ctap2 tap2 0 2f
ctap64 tap64 0 2f
cen0 en0 0 2f
cen4 en4 0 2f
ccalm calm 0 2f
cdone done 0 2f
cerr err 0 2f
cd2 d2 0 2f

.control
set num_threads=1
tran 5p 210n
let passed = 0
let failed = 0
* arrival after an edge: 0.5 ns in the wrapper plus half of the 75 ps output ramp
let arrival = 0.5e-9 + 37.5e-12
let tolerance = 15e-12

meas tran got when v(tap0)=0.6 fall=1
let after = got - 10e-9 - 3 * 2.5e-9
echo "TAP0 falls $&after s after edge 3"
if abs(after - arrival) < tolerance
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL TAP0 fall"
end

meas tran got when v(tap1)=0.6 rise=1
let after = got - 10e-9 - 3 * 2.5e-9
echo "TAP1 rises $&after s after edge 3"
if abs(after - arrival) < tolerance
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL TAP1 rise"
end

meas tran got when v(tap2)=0.6 rise=1
let after = got - 10e-9 - 4 * 2.5e-9
echo "TAP2 rises $&after s after edge 4"
if abs(after - arrival) < tolerance
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL TAP2 rise"
end

meas tran got when v(tap64)=0.6 rise=1
let after = got - 10e-9 - 66 * 2.5e-9
echo "TAP64 rises $&after s after edge 66"
if abs(after - arrival) < tolerance
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL TAP64 rise"
end

meas tran got when v(calm)=0.6 fall=1
let after = got - 10e-9 - 72 * 2.5e-9
echo "CALMODE falls $&after s after edge 72"
if abs(after - arrival) < tolerance
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL CALMODE fall"
end

meas tran got when v(done)=0.6 rise=1
let after = got - 10e-9 - 72 * 2.5e-9
echo "CAL_DONE rises $&after s after edge 72"
if abs(after - arrival) < tolerance
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL CAL_DONE rise"
end

meas tran got when v(err)=0.6 rise=1
let after = got - 10e-9 - 72 * 2.5e-9
echo "CAL_ERR rises $&after s after edge 72"
if abs(after - arrival) < tolerance
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL CAL_ERR rise"
end

meas tran got when v(en4)=0.6 fall=1
let after = got - 10e-9 - 72 * 2.5e-9
echo "EN4 falls $&after s after edge 72"
if abs(after - arrival) < tolerance
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL EN4 fall"
end

meas tran got when v(d2)=0.6 rise=1
let after = got - 10e-9 - 76 * 2.5e-9
echo "D2 rises $&after s after edge 76"
if abs(after - arrival) < tolerance
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL D2 rise"
end

* EN0 belongs to an assigned comparator and stays high
meas tran lowest min v(en0) from=5n to=200n
if lowest > 1.1
  let passed = passed + 1
else
  let failed = failed + 1
  echo "FAIL EN0 dropped"
end

echo "$&passed passed, $&failed failed"
.endc

.end
