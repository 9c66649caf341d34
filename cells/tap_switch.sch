v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one tap of a window mux} -300 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=TAP}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=CAL}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=SEL}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p5 lab=VSS}
N 40 -80 280 -80 {lab=TAP}
N 120 -80 120 -30 {lab=TAP}
N 280 -80 280 -30 {lab=TAP}
N 40 80 280 80 {lab=CAL}
N 120 30 120 80 {lab=CAL}
N 280 30 280 80 {lab=CAL}
N 20 0 80 0 {lab=SEL}
N 320 0 360 0 {lab=selb}
N 360 -140 360 0 {lab=selb}
N 360 -140 600 -140 {lab=selb}
N 600 -140 600 0 {lab=selb}
N 520 0 600 0 {lab=selb}
N 520 -30 520 30 {lab=selb}
N 480 -60 480 60 {lab=SEL}
N 440 0 480 0 {lab=SEL}
C {lab_pin.sym} 40 -80 0 0 {name=l1 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 40 80 0 0 {name=l2 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=SEL}
C {lab_wire.sym} 480 -140 0 0 {name=l11 sig_type=std_logic lab=selb}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 120 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 1 {name=M2 l=0.13u w="'width'" ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as="'width*0.34e-6'" ad="'width*0.34e-6'" ps="'2*width+0.68e-6'" pd="'2*width+0.68e-6'"}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
T {TG with a minimum NMOS: at ss, 1.08 V, 0 C the NMOS has
over 900 kohm.um from 0.6 V up, so it only loaded CAL. The PMOS
is 'width' wide, graded by the tap's level, in four fingers:
the kit's PMOS model loses current in one finger above 14 um.} 40 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 -90 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -60 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 90 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 60 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {select inverter, sized for the widest
PMOS (24 um at tap 0)} 440 110 0 0 0.15 0.15 {}
