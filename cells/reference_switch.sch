v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference copy of the input switch, always on} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -20 -70 0 1 {name=p1 lab=REF}
C {iopin.sym} 1080 100 0 0 {name=p2 lab=OUT}
C {iopin.sym} -180 -180 0 0 {name=p3 lab=VDD}
C {iopin.sym} -180 -150 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 1 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 80 -30 80 -70 {lab=REF}
N 80 -70 320 -70 {lab=REF}
N 320 -70 320 -30 {lab=REF}
N 80 30 80 100 {lab=OUT}
N 320 30 320 100 {lab=OUT}
C {lab_pin.sym} 120 0 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 80 0 0 0 {lab=VSS}
C {lab_pin.sym} 0 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 320 0 400 0 {lab=VDD}
C {lab_pin.sym} 400 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 1 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 680 -30 680 -70 {lab=REF}
N 680 -70 920 -70 {lab=REF}
N 920 -70 920 -30 {lab=REF}
N 680 30 680 100 {lab=OUT}
N 920 30 920 100 {lab=OUT}
C {lab_pin.sym} 720 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 680 0 600 0 {lab=VSS}
C {lab_pin.sym} 600 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 920 0 1000 0 {lab=VDD}
C {lab_pin.sym} 1000 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
N -20 -70 80 -70 {lab=REF}
N 80 -70 320 -70 {lab=REF}
N 320 -70 680 -70 {lab=REF}
N 80 100 320 100 {lab=OUT}
N 320 100 480 100 {lab=OUT}
N 480 100 680 100 {lab=OUT}
N 680 100 920 100 {lab=OUT}
N 920 100 1080 100 {lab=OUT}
T {on TG: the VIN switch's devices,
so both comparator inputs see the
same source impedance and kick} 70 38 0 1 0.15 0.15 {}
T {on TG, PMOS of
the VIN switch} 330 38 0 0 0.15 0.15 {}
T {off TG: the CAL switch's
junctions, held off} 670 38 0 1 0.15 0.15 {}
T {off TG, PMOS of
the CAL switch} 930 38 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 170 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 480 100 480 140 {lab=OUT}
N 480 170 480 200 {lab=VSS}
N 480 200 480 220 {lab=VSS}
C {lab_pin.sym} 480 220 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 170 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {the ground device,
held off} 490 218 0 0 0.15 0.15 {}
