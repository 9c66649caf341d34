* adc4 core: 15 code groups with their window muxes, the top of the ladder and the clock tree
* supplies lead the port list: ngspice 45 left VDD and VSS unconnected, with no
* message, when they stood last on a long port line

* the 15 window muxes, written by spice/window_mux.tcl
.include ../build/spice/window_mux.spice

.subckt adc4_core VDD VSS VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VIN8 VIN9 VIN10 VIN11 VIN12
+ VIN13 VIN14 VIN15 VIN16 VIN17 VIN18 VIN19 VIN20 VIN21 VIN22 VIN23 VIN24 VIN25 VIN26 VIN27 VIN28
+ VIN29 VIN30 VIN31 VIN32 VIN33 VIN34 VIN35 VIN36 VIN37 VIN38 VIN39 VIN40 VIN41 VIN42 VIN43 VIN44
+ VIN45 VIN46 VIN47 VIN48 VIN49 VIN50 VIN51 VIN52 VIN53 VIN54 VIN55 VIN56 VIN57 VIN58 VIN59 REFP
+ REFN CLK TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15
+ TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47
+ TAP48 TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 TAP56 TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63
+ TAP64 PARK_LO1 PARK_LO2 PARK_LO3 PARK_LO4 PARK_LO5 PARK_LO6 PARK_LO7 PARK_LO8 PARK_LO9 PARK_LO10
+ PARK_LO11 PARK_LO12 PARK_LO13 PARK_LO14 PARK_LO15 PARK_HI1 PARK_HI2 PARK_HI3 PARK_HI4 PARK_HI5
+ PARK_HI6 PARK_HI7 PARK_HI8 PARK_HI9 PARK_HI10 PARK_HI11 PARK_HI12 PARK_HI13 PARK_HI14 PARK_HI15
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20
+ EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39
+ EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47 EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58
+ EN59 CALMODE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22
+ Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46
+ Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59 CLKL

* code groups come first, so that a seed draws the same instance in every deck
Xg1 VDD VSS VIN0 VIN1 VIN2 VIN3 cal1 ck1 EN0 EN1 EN2 EN3 CALMODE Q0 Q1 Q2 Q3 REFN lad1 lad2 lad3
+ lad4 code_group
Xg2 VDD VSS VIN4 VIN5 VIN6 VIN7 cal2 ck2 EN4 EN5 EN6 EN7 CALMODE Q4 Q5 Q6 Q7 lad4 lad5 lad6 lad7
+ lad8 code_group
Xg3 VDD VSS VIN8 VIN9 VIN10 VIN11 cal3 ck3 EN8 EN9 EN10 EN11 CALMODE Q8 Q9 Q10 Q11 lad8 lad9 lad10
+ lad11 lad12 code_group
Xg4 VDD VSS VIN12 VIN13 VIN14 VIN15 cal4 ck4 EN12 EN13 EN14 EN15 CALMODE Q12 Q13 Q14 Q15 lad12
+ lad13 lad14 lad15 lad16 code_group
Xg5 VDD VSS VIN16 VIN17 VIN18 VIN19 cal5 ck5 EN16 EN17 EN18 EN19 CALMODE Q16 Q17 Q18 Q19 lad16
+ lad17 lad18 lad19 lad20 code_group
Xg6 VDD VSS VIN20 VIN21 VIN22 VIN23 cal6 ck6 EN20 EN21 EN22 EN23 CALMODE Q20 Q21 Q22 Q23 lad20
+ lad21 lad22 lad23 lad24 code_group
Xg7 VDD VSS VIN24 VIN25 VIN26 VIN27 cal7 ck7 EN24 EN25 EN26 EN27 CALMODE Q24 Q25 Q26 Q27 lad24
+ lad25 lad26 lad27 lad28 code_group
Xg8 VDD VSS VIN28 VIN29 VIN30 VIN31 cal8 ck8 EN28 EN29 EN30 EN31 CALMODE Q28 Q29 Q30 Q31 lad28
+ lad29 lad30 lad31 lad32 code_group
Xg9 VDD VSS VIN32 VIN33 VIN34 VIN35 cal9 ck9 EN32 EN33 EN34 EN35 CALMODE Q32 Q33 Q34 Q35 lad32
+ lad33 lad34 lad35 lad36 code_group
Xg10 VDD VSS VIN36 VIN37 VIN38 VIN39 cal10 ck10 EN36 EN37 EN38 EN39 CALMODE Q36 Q37 Q38 Q39 lad36
+ lad37 lad38 lad39 lad40 code_group
Xg11 VDD VSS VIN40 VIN41 VIN42 VIN43 cal11 ck11 EN40 EN41 EN42 EN43 CALMODE Q40 Q41 Q42 Q43 lad40
+ lad41 lad42 lad43 lad44 code_group
Xg12 VDD VSS VIN44 VIN45 VIN46 VIN47 cal12 ck12 EN44 EN45 EN46 EN47 CALMODE Q44 Q45 Q46 Q47 lad44
+ lad45 lad46 lad47 lad48 code_group
Xg13 VDD VSS VIN48 VIN49 VIN50 VIN51 cal13 ck13 EN48 EN49 EN50 EN51 CALMODE Q48 Q49 Q50 Q51 lad48
+ lad49 lad50 lad51 lad52 code_group
Xg14 VDD VSS VIN52 VIN53 VIN54 VIN55 cal14 ck14 EN52 EN53 EN54 EN55 CALMODE Q52 Q53 Q54 Q55 lad52
+ lad53 lad54 lad55 lad56 code_group
Xg15 VDD VSS VIN56 VIN57 VIN58 VIN59 cal15 ck15 EN56 EN57 EN58 EN59 CALMODE Q56 Q57 Q58 Q59 lad56
+ lad57 lad58 lad59 lad60 code_group

* each group's own CAL node, fed by the taps within 3 LSB of its threshold
Xw1 VDD VSS cal1 PARK_LO1 PARK_HI1 REFN lad1 lad2 lad3 lad4 lad5 lad6 lad7 lad8 lad9 lad10 lad11
+ lad12 lad13 lad14 lad15 lad16 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11
+ TAP12 TAP13 TAP14 TAP15 TAP16 window_mux_1
Xw2 VDD VSS cal2 PARK_LO2 PARK_HI2 REFN lad1 lad2 lad3 lad4 lad5 lad6 lad7 lad8 lad9 lad10 lad11
+ lad12 lad13 lad14 lad15 lad16 lad17 lad18 lad19 lad20 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7
+ TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 window_mux_2
Xw3 VDD VSS cal3 PARK_LO3 PARK_HI3 REFN lad1 lad2 lad3 lad4 lad5 lad6 lad7 lad8 lad9 lad10 lad11
+ lad12 lad13 lad14 lad15 lad16 lad17 lad18 lad19 lad20 lad21 lad22 lad23 lad24 TAP0 TAP1 TAP2
+ TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19
+ TAP20 TAP21 TAP22 TAP23 TAP24 window_mux_3
Xw4 VDD VSS cal4 PARK_LO4 PARK_HI4 lad4 lad5 lad6 lad7 lad8 lad9 lad10 lad11 lad12 lad13 lad14
+ lad15 lad16 lad17 lad18 lad19 lad20 lad21 lad22 lad23 lad24 lad25 lad26 lad27 lad28 TAP4 TAP5
+ TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21
+ TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 window_mux_4
Xw5 VDD VSS cal5 PARK_LO5 PARK_HI5 lad8 lad9 lad10 lad11 lad12 lad13 lad14 lad15 lad16 lad17 lad18
+ lad19 lad20 lad21 lad22 lad23 lad24 lad25 lad26 lad27 lad28 lad29 lad30 lad31 lad32 TAP8 TAP9
+ TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25
+ TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TAP32 window_mux_5
Xw6 VDD VSS cal6 PARK_LO6 PARK_HI6 lad12 lad13 lad14 lad15 lad16 lad17 lad18 lad19 lad20 lad21
+ lad22 lad23 lad24 lad25 lad26 lad27 lad28 lad29 lad30 lad31 lad32 lad33 lad34 lad35 lad36 TAP12
+ TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28
+ TAP29 TAP30 TAP31 TAP32 TAP33 TAP34 TAP35 TAP36 window_mux_6
Xw7 VDD VSS cal7 PARK_LO7 PARK_HI7 lad16 lad17 lad18 lad19 lad20 lad21 lad22 lad23 lad24 lad25
+ lad26 lad27 lad28 lad29 lad30 lad31 lad32 lad33 lad34 lad35 lad36 lad37 lad38 lad39 lad40 TAP16
+ TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TAP32
+ TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40 window_mux_7
Xw8 VDD VSS cal8 PARK_LO8 PARK_HI8 lad20 lad21 lad22 lad23 lad24 lad25 lad26 lad27 lad28 lad29
+ lad30 lad31 lad32 lad33 lad34 lad35 lad36 lad37 lad38 lad39 lad40 lad41 lad42 lad43 lad44 TAP20
+ TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TAP32 TAP33 TAP34 TAP35 TAP36
+ TAP37 TAP38 TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 window_mux_8
Xw9 VDD VSS cal9 PARK_LO9 PARK_HI9 lad24 lad25 lad26 lad27 lad28 lad29 lad30 lad31 lad32 lad33
+ lad34 lad35 lad36 lad37 lad38 lad39 lad40 lad41 lad42 lad43 lad44 lad45 lad46 lad47 lad48 TAP24
+ TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40
+ TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47 TAP48 window_mux_9
Xw10 VDD VSS cal10 PARK_LO10 PARK_HI10 lad28 lad29 lad30 lad31 lad32 lad33 lad34 lad35 lad36 lad37
+ lad38 lad39 lad40 lad41 lad42 lad43 lad44 lad45 lad46 lad47 lad48 lad49 lad50 lad51 lad52 TAP28
+ TAP29 TAP30 TAP31 TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40 TAP41 TAP42 TAP43 TAP44
+ TAP45 TAP46 TAP47 TAP48 TAP49 TAP50 TAP51 TAP52 window_mux_10
Xw11 VDD VSS cal11 PARK_LO11 PARK_HI11 lad32 lad33 lad34 lad35 lad36 lad37 lad38 lad39 lad40 lad41
+ lad42 lad43 lad44 lad45 lad46 lad47 lad48 lad49 lad50 lad51 lad52 lad53 lad54 lad55 lad56 TAP32
+ TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47 TAP48
+ TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 TAP56 window_mux_11
Xw12 VDD VSS cal12 PARK_LO12 PARK_HI12 lad36 lad37 lad38 lad39 lad40 lad41 lad42 lad43 lad44 lad45
+ lad46 lad47 lad48 lad49 lad50 lad51 lad52 lad53 lad54 lad55 lad56 lad57 lad58 lad59 lad60 TAP36
+ TAP37 TAP38 TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47 TAP48 TAP49 TAP50 TAP51 TAP52
+ TAP53 TAP54 TAP55 TAP56 TAP57 TAP58 TAP59 TAP60 window_mux_12
Xw13 VDD VSS cal13 PARK_LO13 PARK_HI13 lad40 lad41 lad42 lad43 lad44 lad45 lad46 lad47 lad48 lad49
+ lad50 lad51 lad52 lad53 lad54 lad55 lad56 lad57 lad58 lad59 lad60 lad61 lad62 lad63 REFP TAP40
+ TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47 TAP48 TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 TAP56
+ TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63 TAP64 window_mux_13
Xw14 VDD VSS cal14 PARK_LO14 PARK_HI14 lad44 lad45 lad46 lad47 lad48 lad49 lad50 lad51 lad52 lad53
+ lad54 lad55 lad56 lad57 lad58 lad59 lad60 lad61 lad62 lad63 REFP TAP44 TAP45 TAP46 TAP47 TAP48
+ TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 TAP56 TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63 TAP64
+ window_mux_14
Xw15 VDD VSS cal15 PARK_LO15 PARK_HI15 lad48 lad49 lad50 lad51 lad52 lad53 lad54 lad55 lad56 lad57
+ lad58 lad59 lad60 lad61 lad62 lad63 REFP TAP48 TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 TAP56
+ TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63 TAP64 window_mux_15

Xtop VSS lad60 lad61 lad62 lad63 REFP end_top

Xclk CLK ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 CLKL VDD VSS clock_tree

* wire estimate: logic clock branch
Cckl CLKL VSS 14f
.ends adc4_core
