v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OUT follows CAL when CALMODE, VIN when EN, else ground} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -20 -70 0 1 {name=p1 lab=VIN}
C {iopin.sym} 1020 -70 0 0 {name=p2 lab=CAL}
C {ipin.sym} -100 490 0 0 {name=p3 lab=EN}
C {ipin.sym} 320 490 0 0 {name=p4 lab=CALMODE}
C {iopin.sym} 1080 100 0 0 {name=p5 lab=OUT}
C {opin.sym} 100 490 0 0 {name=p6 lab=PD}
C {iopin.sym} -180 -180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -180 -150 0 0 {name=p8 lab=VSS}
T {input and calibration switches} -100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 1 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 2 1 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 80 -30 80 -70 {lab=VIN}
N 80 -70 320 -70 {lab=VIN}
N 320 -70 320 -30 {lab=VIN}
N 80 30 80 100 {lab=OUT}
N 320 30 320 100 {lab=OUT}
C {lab_pin.sym} 120 0 0 1 {name=l1 sig_type=std_logic lab=selv}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=selvb}
N 80 0 0 0 {lab=VSS}
C {lab_pin.sym} 0 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 320 0 400 0 {lab=VDD}
C {lab_pin.sym} 400 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
N -20 -70 80 -70 {lab=VIN}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 1 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 2 1 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 680 -30 680 -70 {lab=CAL}
N 680 -70 920 -70 {lab=CAL}
N 920 -70 920 -30 {lab=CAL}
N 680 30 680 100 {lab=OUT}
N 920 30 920 100 {lab=OUT}
C {lab_pin.sym} 720 0 0 1 {name=l5 sig_type=std_logic lab=calm}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=calmb}
N 680 0 600 0 {lab=VSS}
C {lab_pin.sym} 600 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 920 0 1000 0 {lab=VDD}
C {lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 920 -70 1020 -70 {lab=CAL}
N 80 100 320 100 {lab=OUT}
N 320 100 480 100 {lab=OUT}
N 480 100 680 100 {lab=OUT}
N 680 100 920 100 {lab=OUT}
N 920 100 1080 100 {lab=OUT}
T {VIN TG: 45 idle ones load
VIN, so Cin sets W} 70 38 0 1 0.15 0.15 {}
T {VIN TG, carries
the 1.0 V end} 330 38 0 0 0.15 0.15 {}
T {CAL TG, exact copy
of the VIN TG} 670 38 0 1 0.15 0.15 {}
T {CAL TG, exact copy} 930 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 170 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 480 100 480 140 {lab=OUT}
N 480 170 480 200 {lab=VSS}
N 480 200 480 220 {lab=VSS}
C {lab_pin.sym} 480 220 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 170 0 0 {name=l10 sig_type=std_logic lab=selg}
T {ground when idle,
small for Cin} 490 218 0 0 0.15 0.15 {}
T {select logic} -100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 20 400 20 370 {lab=VDD}
N 20 370 20 350 {lab=VDD}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 20 580 20 610 {lab=VSS}
N 20 610 20 630 {lab=VSS}
C {lab_pin.sym} 20 630 0 0 {name=l12 sig_type=std_logic lab=VSS}
N -20 400 -20 490 {lab=EN}
N -20 490 -20 580 {lab=EN}
N 20 430 20 490 {lab=PD}
N 20 490 20 550 {lab=PD}
N -100 490 -20 490 {lab=EN}
N 20 490 100 490 {lab=PD}
T {EN inverter, PD
for the comparator} 30 448 0 0 0.15 0.15 {}
T {EN inverter} 30 628 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 580 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 440 400 440 370 {lab=VDD}
N 440 370 440 350 {lab=VDD}
C {lab_pin.sym} 440 350 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 440 580 440 610 {lab=VSS}
N 440 610 440 630 {lab=VSS}
C {lab_pin.sym} 440 630 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 400 400 400 490 {lab=CALMODE}
N 400 490 400 580 {lab=CALMODE}
N 440 430 440 490 {lab=calmb}
N 440 490 440 550 {lab=calmb}
N 320 490 400 490 {lab=CALMODE}
T {CALMODE buffer,
one load on the line} 450 448 0 0 0.15 0.15 {}
T {CALMODE buffer} 450 628 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 400 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 580 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 640 400 640 370 {lab=VDD}
N 640 370 640 350 {lab=VDD}
C {lab_pin.sym} 640 350 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 640 580 640 610 {lab=VSS}
N 640 610 640 630 {lab=VSS}
C {lab_pin.sym} 640 630 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 600 400 600 490 {lab=calmb}
N 600 490 600 580 {lab=calmb}
N 640 430 640 490 {lab=calm}
N 640 490 640 550 {lab=calm}
N 440 490 600 490 {lab=calmb}
C {lab_wire.sym} 520 490 0 1 {name=l17 sig_type=std_logic lab=calmb}
T {CALMODE buffer} 650 448 0 0 0.15 0.15 {}
T {CALMODE buffer} 650 628 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 260 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 400 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 580 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 580 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 900 260 900 230 {lab=VDD}
N 900 230 900 210 {lab=VDD}
C {lab_pin.sym} 900 210 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 900 580 900 610 {lab=VSS}
N 900 610 900 630 {lab=VSS}
C {lab_pin.sym} 900 630 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 1100 580 1100 610 {lab=VSS}
N 1100 610 1100 630 {lab=VSS}
C {lab_pin.sym} 1100 630 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 900 400 980 400 {lab=VDD}
C {lab_pin.sym} 980 400 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 900 290 900 370 {lab=nv}
N 900 430 900 490 {lab=selv}
N 900 490 900 550 {lab=selv}
N 900 490 1100 490 {lab=selv}
N 1100 490 1100 550 {lab=selv}
N 860 400 860 580 {lab=PD}
N 640 490 760 490 {lab=calm}
N 760 490 760 260 {lab=calm}
N 760 260 860 260 {lab=calm}
C {lab_wire.sym} 760 380 0 1 {name=l22 sig_type=std_logic lab=calm}
C {lab_pin.sym} 860 400 0 0 {name=l23 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 580 0 0 {name=l24 sig_type=std_logic lab=calm}
C {lab_wire.sym} 900 330 0 0 {name=l25 sig_type=std_logic lab=nv}
T {selv = NOR(calm, PD)} 910 308 0 0 0.15 0.15 {}
T {selv NOR} 910 448 0 0 0.15 0.15 {}
T {selv NOR} 910 628 0 0 0.15 0.15 {}
T {selv NOR} 1110 628 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 580 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1260 400 1260 370 {lab=VDD}
N 1260 370 1260 350 {lab=VDD}
C {lab_pin.sym} 1260 350 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 1260 580 1260 610 {lab=VSS}
N 1260 610 1260 630 {lab=VSS}
C {lab_pin.sym} 1260 630 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 1220 400 1220 490 {lab=selv}
N 1220 490 1220 580 {lab=selv}
N 1260 430 1260 490 {lab=selvb}
N 1260 490 1260 550 {lab=selvb}
N 1100 490 1220 490 {lab=selv}
C {lab_wire.sym} 1160 490 0 1 {name=l28 sig_type=std_logic lab=selv}
N 1260 490 1320 490 {lab=selvb}
C {lab_pin.sym} 1320 490 0 1 {name=l29 sig_type=std_logic lab=selvb}
T {selv inverter} 1270 448 0 0 0.15 0.15 {}
T {selv inverter} 1270 628 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 260 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 400 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 580 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 580 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1540 260 1540 230 {lab=VDD}
N 1540 230 1540 210 {lab=VDD}
C {lab_pin.sym} 1540 210 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 1540 580 1540 610 {lab=VSS}
N 1540 610 1540 630 {lab=VSS}
C {lab_pin.sym} 1540 630 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 1740 580 1740 610 {lab=VSS}
N 1740 610 1740 630 {lab=VSS}
C {lab_pin.sym} 1740 630 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 1540 400 1620 400 {lab=VDD}
C {lab_pin.sym} 1620 400 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 1540 290 1540 370 {lab=ng}
N 1540 430 1540 490 {lab=selg}
N 1540 490 1540 550 {lab=selg}
N 1540 490 1740 490 {lab=selg}
N 1740 490 1740 550 {lab=selg}
N 1500 400 1500 580 {lab=EN}
C {lab_pin.sym} 1500 260 0 0 {name=l34 sig_type=std_logic lab=calm}
C {lab_pin.sym} 1500 400 0 0 {name=l35 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1700 580 0 0 {name=l36 sig_type=std_logic lab=calm}
C {lab_wire.sym} 1540 330 0 0 {name=l37 sig_type=std_logic lab=ng}
N 1740 490 1800 490 {lab=selg}
C {lab_pin.sym} 1800 490 0 1 {name=l38 sig_type=std_logic lab=selg}
T {selg = NOR(calm, EN)} 1550 308 0 0 0.15 0.15 {}
T {selg NOR} 1550 448 0 0 0.15 0.15 {}
T {selg NOR} 1550 628 0 0 0.15 0.15 {}
T {selg NOR} 1750 628 0 0 0.15 0.15 {}
