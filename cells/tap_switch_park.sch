v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window-end tap of a window mux, on while SEL or PARK is high} -300 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=TAP}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=CAL}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=SEL}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=PARK}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
N 40 -80 280 -80 {lab=TAP}
N 120 -80 120 -30 {lab=TAP}
N 280 -80 280 -30 {lab=TAP}
N 40 80 280 80 {lab=CAL}
N 120 30 120 80 {lab=CAL}
N 280 30 280 80 {lab=CAL}
N 320 0 360 0 {lab=onb}
N 360 -240 360 0 {lab=onb}
N 360 -240 980 -240 {lab=onb}
N 20 0 80 0 {lab=on}
N 20 0 20 200 {lab=on}
N 20 200 1080 200 {lab=on}
C {lab_pin.sym} 40 -80 0 0 {name=l1 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 40 80 0 0 {name=l2 sig_type=std_logic lab=CAL}
C {lab_wire.sym} 560 -240 0 0 {name=l3 sig_type=std_logic lab=onb}
C {lab_wire.sym} 560 200 0 0 {name=l4 sig_type=std_logic lab=on}
C {lab_wire.sym} 600 -110 1 0 {name=l21 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 1 {name=M2 l=0.13u w="'width'" ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as="'width*0.34e-6'" ad="'width*0.34e-6'" ps="'2*width+0.68e-6'" pd="'2*width+0.68e-6'"}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
T {TG, minimum NMOS and graded PMOS as in tap_switch} 40 110 0 0 0.15 0.15 {}
N 600 -130 600 -90 {lab=mid}
N 600 -30 600 40 {lab=onb}
N 600 0 760 0 {lab=onb}
N 760 0 760 40 {lab=onb}
N 600 100 600 130 {lab=VSS}
N 760 100 760 130 {lab=VSS}
N 600 130 760 130 {lab=VSS}
N 980 -240 980 0 {lab=onb}
N 760 0 980 0 {lab=onb}
N 1020 -30 1020 30 {lab=on}
N 1020 0 1080 0 {lab=on}
N 1080 0 1080 200 {lab=on}
N 980 -60 980 60 {lab=onb}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -160 0 0 {name=M3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 600 -190 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -160 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -160 0 0 {name=l9 sig_type=std_logic lab=SEL}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -60 0 0 {name=M4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 600 -60 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -60 0 0 {name=l11 sig_type=std_logic lab=PARK}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 70 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 600 70 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 70 0 0 {name=l13 sig_type=std_logic lab=SEL}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 70 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 760 70 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 70 0 0 {name=l15 sig_type=std_logic lab=PARK}
C {lab_pin.sym} 680 130 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {NOR of SEL and PARK, series PMOS at
twice the inverter's width} 540 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 -90 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -60 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1020 90 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {inverter for the TG NMOS gate} 960 110 0 0 0.15 0.15 {}
