* code group j: four slices on tap 4j and the ladder from tap 4j-4 to 4j

.subckt code_group VDD VSS VIN0 VIN1 VIN2 VIN3 CAL CLK EN0 EN1 EN2 EN3 CALMODE Q0 Q1 Q2 Q3
+ BOT T1 T2 T3 TOP
Xs0 VIN0 TOP CAL CLK EN0 CALMODE Q0 VDD VSS slice
Xs1 VIN1 TOP CAL CLK EN1 CALMODE Q1 VDD VSS slice
Xs2 VIN2 TOP CAL CLK EN2 CALMODE Q2 VDD VSS slice
Xs3 VIN3 TOP CAL CLK EN3 CALMODE Q3 VDD VSS slice

Xlad BOT T1 T2 T3 TOP VSS ladder_segment

* threshold tap decoupling, 10 x 10 um MIM (about 150 fF)
Xdec TOP VSS cap_cmim w=10e-6 l=10e-6 m=1

* The CAL node gets a MIM as well, since it is shared by the four slices like the threshold tap.
* It evens out the share of the group's kick that each comparator's two inputs take in
* calibration. At 7 x 7 um (about 75 fF) behind a 2 kohm window switch its time constant stays
* near 0.3 ns; the full 10 x 10 um put group 3's node 2.4 mV behind its tap at ss_cold.
Xcaldec CAL VSS cap_cmim w=7e-6 l=7e-6 m=1

* wire estimates: reference run to four slices, CAL run from the window mux, group clock
Cref TOP VSS 4f
Ccal CAL VSS 4f
Cclk CLK VSS 8f
.ends code_group
