v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference copy of the input switch, always on} -300 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=REF}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=VSS}
N 40 -80 680 -80 {lab=REF}
N 120 -80 120 -30 {lab=REF}
N 280 -80 280 -30 {lab=REF}
N 520 -80 520 -30 {lab=REF}
N 680 -80 680 -30 {lab=REF}
N 40 80 960 80 {lab=OUT}
N 120 30 120 80 {lab=OUT}
N 280 30 280 80 {lab=OUT}
N 520 30 520 80 {lab=OUT}
N 680 30 680 80 {lab=OUT}
N 960 80 960 110 {lab=OUT}
N 40 0 80 0 {lab=VDD}
N 320 0 360 0 {lab=VSS}
N 440 0 480 0 {lab=VSS}
N 720 0 760 0 {lab=VDD}
N 880 140 920 140 {lab=VSS}
C {lab_pin.sym} 40 -80 0 0 {name=l1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 40 80 0 0 {name=l2 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 40 0 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 140 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 1 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 280 0 0 0 {name=l9 sig_type=std_logic lab=VDD}
T {on TG: the VIN switch's devices,
so both comparator inputs see the
same source impedance and kick} 80 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 520 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 1 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 680 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {off TG: the CAL switch's
junctions, held off} 480 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 140 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 960 140 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 170 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {the ground device,
held off} 900 190 0 0 0.15 0.15 {}
