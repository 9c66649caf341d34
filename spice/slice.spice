* slice: input switch, reference copy, comparator and latch

.subckt slice VIN REF CAL CLK EN CALMODE Q VDD VSS
Xsw VIN CAL EN CALMODE inp pd VDD VSS input_switch
* reference copy, always on, so both gates see the same source impedance and kickback
Xref REF inn VDD VSS reference_switch
Xcmp CLK pd inp inn outp outn VDD VSS comparator
Xlat outn outp Q qn VDD VSS sr_latch

* wire estimates; VIN is the slice's length of the Metal5 bus with its drop to the input switch
Cvin VIN VSS 2.3f
Cq Q VSS 10f
Cinp inp VSS 0.5f
Cinn inn VSS 0.5f
.ends slice
