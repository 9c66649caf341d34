* adc4 analog: the core on the VIN bus

.subckt adc4_analog VDD VSS VIN REFP REFN CLK TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9
+ TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25
+ TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40 TAP41
+ TAP42 TAP43 TAP44 TAP45 TAP46 TAP47 TAP48 TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 TAP56 TAP57
+ TAP58 TAP59 TAP60 TAP61 TAP62 TAP63 TAP64 PARK_LO1 PARK_LO2 PARK_LO3 PARK_LO4 PARK_LO5 PARK_LO6
+ PARK_LO7 PARK_LO8 PARK_LO9 PARK_LO10 PARK_LO11 PARK_LO12 PARK_LO13 PARK_LO14 PARK_LO15 PARK_HI1
+ PARK_HI2 PARK_HI3 PARK_HI4 PARK_HI5 PARK_HI6 PARK_HI7 PARK_HI8 PARK_HI9 PARK_HI10 PARK_HI11
+ PARK_HI12 PARK_HI13 PARK_HI14 PARK_HI15 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12
+ EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31
+ EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47 EN48 EN49 EN50
+ EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 CALMODE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12
+ Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36
+ Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 CLKL

Xcore VDD VSS VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN
+ VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN
+ VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN VIN REFP REFN CLK TAP0 TAP1 TAP2 TAP3
+ TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20
+ TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TAP32 TAP33 TAP34 TAP35 TAP36
+ TAP37 TAP38 TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47 TAP48 TAP49 TAP50 TAP51 TAP52
+ TAP53 TAP54 TAP55 TAP56 TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63 TAP64 PARK_LO1 PARK_LO2
+ PARK_LO3 PARK_LO4 PARK_LO5 PARK_LO6 PARK_LO7 PARK_LO8 PARK_LO9 PARK_LO10 PARK_LO11 PARK_LO12
+ PARK_LO13 PARK_LO14 PARK_LO15 PARK_HI1 PARK_HI2 PARK_HI3 PARK_HI4 PARK_HI5 PARK_HI6 PARK_HI7
+ PARK_HI8 PARK_HI9 PARK_HI10 PARK_HI11 PARK_HI12 PARK_HI13 PARK_HI14 PARK_HI15 EN0 EN1 EN2 EN3
+ EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23
+ EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42
+ EN43 EN44 EN45 EN46 EN47 EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 CALMODE Q0
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26
+ Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50
+ Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 CLKL adc4_core

* VIN wiring outside the groups, whose lengths of bus are drawn: the bridges between them and
* the 65 tap lines where they cross the bus
Cbus VIN VSS 10f
.ends adc4_analog
