v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock tree inverter} -180 -190 0 0 0.3 0.3 {}
C {ipin.sym} -100 90 0 0 {name=p1 lab=A}
C {opin.sym} 120 90 0 0 {name=p2 lab=Y}
C {iopin.sym} -180 -130 0 0 {name=p3 lab=VDD}
C {iopin.sym} -180 -100 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 20 0 20 -30 {lab=VDD}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 180 20 210 {lab=VSS}
N 20 210 20 230 {lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -20 0 -20 90 {lab=A}
N -20 90 -20 180 {lab=A}
N 20 30 20 90 {lab=Y}
N 20 90 20 150 {lab=Y}
N -100 90 -20 90 {lab=A}
N 20 90 120 90 {lab=Y}
T {2:1 for equal edges} 30 48 0 0 0.15 0.15 {}
T {drives four comparator clocks} 30 228 0 0 0.15 0.15 {}
