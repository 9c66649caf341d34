v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND SR latch, holds the decision through reset} -200 -220 0 0 0.3 0.3 {}
C {ipin.sym} -100 150 0 0 {name=p1 lab=SN}
C {ipin.sym} 800 150 0 1 {name=p2 lab=RN}
C {opin.sym} 380 -30 0 0 {name=p3 lab=Q}
C {opin.sym} 420 440 0 0 {name=p4 lab=QN}
C {iopin.sym} -180 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -180 -130 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 1 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 360 0 1 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 1 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 1 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 360 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 20 0 20 -30 {lab=VDD}
N 20 -30 20 -70 {lab=VDD}
N 240 0 240 -30 {lab=VDD}
N 240 -30 240 -70 {lab=VDD}
N 460 0 460 -30 {lab=VDD}
N 460 -30 460 -70 {lab=VDD}
N 680 0 680 -30 {lab=VDD}
N 680 -30 680 -70 {lab=VDD}
N -60 -70 20 -70 {lab=VDD}
N 20 -70 240 -70 {lab=VDD}
N 240 -70 460 -70 {lab=VDD}
N 460 -70 680 -70 {lab=VDD}
C {lab_pin.sym} -60 -70 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 360 20 390 {lab=VSS}
N 20 390 20 410 {lab=VSS}
C {lab_pin.sym} 20 410 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 680 360 680 390 {lab=VSS}
N 680 390 680 410 {lab=VSS}
C {lab_pin.sym} 680 410 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 220 100 220 {lab=VSS}
C {lab_pin.sym} 100 220 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 680 220 600 220 {lab=VSS}
C {lab_pin.sym} 600 220 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 20 30 20 90 {lab=Q}
N 20 90 240 90 {lab=Q}
N 240 90 240 30 {lab=Q}
N 20 90 20 110 {lab=Q}
N 20 110 20 190 {lab=Q}
N 20 250 20 330 {lab=qs}
C {lab_wire.sym} 20 290 0 0 {name=l6 sig_type=std_logic lab=qs}
N 680 30 680 90 {lab=QN}
N 680 90 460 90 {lab=QN}
N 460 90 460 30 {lab=QN}
N 680 90 680 140 {lab=QN}
N 680 140 680 190 {lab=QN}
N 680 250 680 330 {lab=qr}
C {lab_wire.sym} 680 290 0 1 {name=l7 sig_type=std_logic lab=qr}
N -20 0 -20 150 {lab=SN}
N -20 150 -20 220 {lab=SN}
N -100 150 -20 150 {lab=SN}
N 720 0 720 150 {lab=RN}
N 720 150 720 220 {lab=RN}
N 800 150 720 150 {lab=RN}
N 20 110 330 110 {lab=Q}
N 330 110 420 110 {lab=Q}
N 420 0 420 110 {lab=Q}
N 420 110 420 360 {lab=Q}
N 420 360 640 360 {lab=Q}
N 680 140 370 140 {lab=QN}
N 370 140 280 140 {lab=QN}
N 280 0 280 140 {lab=QN}
N 280 140 280 360 {lab=QN}
N 280 360 60 360 {lab=QN}
N 330 110 330 -30 {lab=Q}
N 330 -30 380 -30 {lab=Q}
N 370 140 370 440 {lab=QN}
N 370 440 420 440 {lab=QN}
T {NAND Q, drives 10 fF
wire and a flop} -35 -40 0 1 0.15 0.15 {}
T {NAND Q feedback} 230 48 0 1 0.15 0.15 {}
T {NAND Q stack,
2x for the stack} -35 240 0 1 0.15 0.15 {}
T {NAND Q stack} 10 408 0 1 0.15 0.15 {}
T {NAND QN, sized as Q
for equal edges} 735 -40 0 0 0.15 0.15 {}
T {NAND QN feedback} 470 48 0 0 0.15 0.15 {}
T {NAND QN stack} 735 240 0 0 0.15 0.15 {}
T {NAND QN stack} 690 408 0 0 0.15 0.15 {}
