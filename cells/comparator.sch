v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS-input StrongARM with power-down} -600 -640 0 0 0.3 0.3 {}
T {OUTN falls when INP > INN; both outputs high in reset} -600 -610 0 0 0.3 0.3 {}
T {buffered outputs, so the latch state does not load the race} -600 -580 0 0 0.3 0.3 {}
C {ipin.sym} -600 -180 0 0 {name=p1 lab=CLK}
C {ipin.sym} -340 -340 0 0 {name=p2 lab=PD}
C {ipin.sym} 440 100 0 0 {name=p3 lab=INP}
C {ipin.sym} 1040 100 0 1 {name=p4 lab=INN}
C {opin.sym} 1680 130 0 0 {name=p5 lab=OUTP}
C {opin.sym} 1680 -220 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -580 -520 0 0 {name=p7 lab=VDD}
C {iopin.sym} -580 -490 0 0 {name=p8 lab=VSS}
T {clock gate} -560 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -260 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N -480 -260 -480 -290 {lab=VDD}
N -480 -290 -480 -310 {lab=VDD}
C {lab_pin.sym} -480 -310 0 1 {name=l1 sig_type=std_logic lab=VDD}
T {clock inverter,
drives one NOR input} -535 -275 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -480 -100 -480 -70 {lab=VSS}
N -480 -70 -480 -50 {lab=VSS}
C {lab_pin.sym} -480 -50 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {clock inverter} -535 -105 0 1 0.15 0.15 {}
N -520 -260 -520 -180 {lab=CLK}
N -520 -180 -520 -100 {lab=CLK}
N -600 -180 -520 -180 {lab=CLK}
N -480 -230 -480 -180 {lab=ckb}
N -480 -180 -480 -130 {lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -340 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
N -240 -340 -240 -370 {lab=VDD}
N -240 -370 -240 -390 {lab=VDD}
C {lab_pin.sym} -240 -390 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {NOR series pair,
2x for the stack} -190 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -200 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
N -240 -200 -160 -200 {lab=VDD}
C {lab_pin.sym} -160 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {NOR series pair} -190 -160 0 0 0.15 0.15 {}
N -280 -340 -340 -340 {lab=PD}
N -240 -310 -240 -230 {lab=ckpd}
C {lab_wire.sym} -240 -270 0 1 {name=l5 sig_type=std_logic lab=ckpd}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -40 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -240 -40 -240 -10 {lab=VSS}
N -240 -10 -240 10 {lab=VSS}
C {lab_pin.sym} -240 10 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {NOR pull-down} -230 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -40 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -40 -40 -40 -10 {lab=VSS}
N -40 -10 -40 10 {lab=VSS}
C {lab_pin.sym} -40 10 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -40 0 0 {name=l8 sig_type=std_logic lab=PD}
T {PD holds ck low,
so no static current} -30 30 0 0 0.15 0.15 {}
N -480 -180 -280 -180 {lab=ckb}
C {lab_wire.sym} -400 -180 0 1 {name=l9 sig_type=std_logic lab=ckb}
N -280 -200 -280 -180 {lab=ckb}
N -280 -180 -280 -40 {lab=ckb}
N -240 -170 -240 -110 {lab=ck}
N -240 -110 -240 -70 {lab=ck}
N -240 -110 -40 -110 {lab=ck}
N -40 -110 -40 -70 {lab=ck}
N -40 -110 40 -110 {lab=ck}
C {lab_pin.sym} 40 -110 0 1 {name=l10 sig_type=std_logic lab=ck}
T {StrongARM} 680 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 280 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 100 0 0 {name=M8 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 100 0 1 {name=M9 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 1 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 580 -300 580 -330 {lab=VDD}
N 580 -330 580 -370 {lab=VDD}
N 900 -300 900 -330 {lab=VDD}
N 900 -330 900 -370 {lab=VDD}
N 300 -300 300 -330 {lab=VDD}
N 300 -330 300 -370 {lab=VDD}
N 1180 -300 1180 -330 {lab=VDD}
N 1180 -330 1180 -370 {lab=VDD}
N 240 -370 300 -370 {lab=VDD}
N 300 -370 580 -370 {lab=VDD}
N 580 -370 900 -370 {lab=VDD}
N 900 -370 1180 -370 {lab=VDD}
C {lab_pin.sym} 240 -370 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -300 0 0 {name=l12 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 -300 0 1 {name=l13 sig_type=std_logic lab=ck}
T {output precharge} 310 -252 0 0 0.15 0.15 {}
T {output precharge} 1170 -252 0 1 0.15 0.15 {}
T {latch PMOS, regeneration} 570 -252 0 1 0.15 0.15 {}
T {latch PMOS} 910 -252 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -100 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 1 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 300 -100 300 -130 {lab=VDD}
N 300 -130 300 -150 {lab=VDD}
C {lab_pin.sym} 300 -150 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 1180 -100 1180 -130 {lab=VDD}
N 1180 -130 1180 -150 {lab=VDD}
C {lab_pin.sym} 1180 -150 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -100 0 0 {name=l16 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 -100 0 1 {name=l17 sig_type=std_logic lab=ck}
T {pair drain precharge,
cuts memory} 310 -52 0 0 0.15 0.15 {}
T {pair drain precharge} 1170 -52 0 1 0.15 0.15 {}
T {latch NMOS, offset
divided by pair gain} 570 -52 0 1 0.15 0.15 {}
T {latch NMOS} 910 -52 0 0 0.15 0.15 {}
N 580 -100 500 -100 {lab=VSS}
C {lab_pin.sym} 500 -100 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 900 -100 980 -100 {lab=VSS}
C {lab_pin.sym} 980 -100 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 580 -270 580 -210 {lab=on}
N 580 -210 580 -180 {lab=on}
N 580 -180 580 -130 {lab=on}
N 300 -270 300 -210 {lab=on}
N 300 -210 580 -210 {lab=on}
N 900 -270 900 -210 {lab=op}
N 900 -210 900 -150 {lab=op}
N 900 -150 900 -130 {lab=op}
N 1180 -270 1180 -210 {lab=op}
N 1180 -210 900 -210 {lab=op}
N 620 -300 620 -150 {lab=op}
N 620 -150 620 -100 {lab=op}
N 860 -300 860 -180 {lab=on}
N 860 -180 860 -100 {lab=on}
N 580 -180 860 -180 {lab=on}
N 900 -150 620 -150 {lab=op}
C {lab_wire.sym} 700 -180 0 1 {name=l20 sig_type=std_logic lab=on}
C {lab_wire.sym} 780 -150 0 1 {name=l21 sig_type=std_logic lab=op}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 1 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -100 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 440 100 540 100 {lab=INP}
N 1040 100 940 100 {lab=INN}
N 580 100 680 100 {lab=VSS}
C {lab_pin.sym} 680 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 900 100 800 100 {lab=VSS}
C {lab_pin.sym} 800 100 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {input pair: 0.12 um2,
5.5 mV.um gives 16 mV} 590 140 0 0 0.15 0.15 {}
T {input pair, same as M8} 890 140 0 1 0.15 0.15 {}
N 580 -70 580 0 {lab=xn}
N 580 0 580 70 {lab=xn}
N 900 -70 900 0 {lab=xp}
N 900 0 900 70 {lab=xp}
N 300 -70 300 0 {lab=xn}
N 300 0 580 0 {lab=xn}
N 1180 -70 1180 0 {lab=xp}
N 1180 0 900 0 {lab=xp}
C {lab_wire.sym} 440 0 0 1 {name=l24 sig_type=std_logic lab=xn}
C {lab_wire.sym} 1040 0 0 0 {name=l25 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 1 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 740 280 740 310 {lab=VSS}
N 740 310 740 330 {lab=VSS}
C {lab_pin.sym} 740 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 280 0 0 {name=l27 sig_type=std_logic lab=ck}
T {tail switch, sized for
0.6 V inputs at ss} 750 328 0 0 0.15 0.15 {}
N 580 130 580 180 {lab=tail}
N 580 180 740 180 {lab=tail}
N 740 180 900 180 {lab=tail}
N 900 180 900 130 {lab=tail}
N 740 180 740 250 {lab=tail}
C {lab_wire.sym} 640 180 0 1 {name=l28 sig_type=std_logic lab=tail}
T {output buffers} 1320 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -310 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -130 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1400 -310 1400 -340 {lab=VDD}
N 1400 -340 1400 -360 {lab=VDD}
C {lab_pin.sym} 1400 -360 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 1400 -130 1400 -100 {lab=VSS}
N 1400 -100 1400 -80 {lab=VSS}
C {lab_pin.sym} 1400 -80 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 1360 -310 1360 -220 {lab=on}
N 1360 -220 1360 -130 {lab=on}
N 1400 -280 1400 -220 {lab=bn}
N 1400 -220 1400 -160 {lab=bn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 40 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 220 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N 1600 -310 1600 -340 {lab=VDD}
N 1600 -340 1600 -360 {lab=VDD}
C {lab_pin.sym} 1600 -360 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 1600 -130 1600 -100 {lab=VSS}
N 1600 -100 1600 -80 {lab=VSS}
C {lab_pin.sym} 1600 -80 0 0 {name=l32 sig_type=std_logic lab=VSS}
N 1560 -310 1560 -220 {lab=bn}
N 1560 -220 1560 -130 {lab=bn}
N 1600 -280 1600 -220 {lab=OUTN}
N 1600 -220 1600 -160 {lab=OUTN}
N 1320 -220 1360 -220 {lab=on}
C {lab_pin.sym} 1320 -220 0 0 {name=l33 sig_type=std_logic lab=on}
N 1400 -220 1560 -220 {lab=bn}
C {lab_wire.sym} 1480 -220 0 1 {name=l34 sig_type=std_logic lab=bn}
N 1600 -220 1680 -220 {lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -310 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -130 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 1400 40 1400 10 {lab=VDD}
N 1400 10 1400 -10 {lab=VDD}
C {lab_pin.sym} 1400 -10 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 1400 220 1400 250 {lab=VSS}
N 1400 250 1400 270 {lab=VSS}
C {lab_pin.sym} 1400 270 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 1360 40 1360 130 {lab=op}
N 1360 130 1360 220 {lab=op}
N 1400 70 1400 130 {lab=bp}
N 1400 130 1400 190 {lab=bp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 40 0 0 {name=M24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 220 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N 1600 40 1600 10 {lab=VDD}
N 1600 10 1600 -10 {lab=VDD}
C {lab_pin.sym} 1600 -10 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 1600 220 1600 250 {lab=VSS}
N 1600 250 1600 270 {lab=VSS}
C {lab_pin.sym} 1600 270 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 1560 40 1560 130 {lab=bp}
N 1560 130 1560 220 {lab=bp}
N 1600 70 1600 130 {lab=OUTP}
N 1600 130 1600 190 {lab=OUTP}
N 1320 130 1360 130 {lab=op}
C {lab_pin.sym} 1320 130 0 0 {name=l39 sig_type=std_logic lab=op}
N 1400 130 1560 130 {lab=bp}
C {lab_wire.sym} 1480 130 0 1 {name=l40 sig_type=std_logic lab=bp}
N 1600 130 1680 130 {lab=OUTP}
T {buffer: fixed load,
so no memory} 1410 -262 0 0 0.15 0.15 {}
T {skewed high, trips
early on a slow fall} 1410 -82 0 0 0.15 0.15 {}
T {skewed low, only
the fall is timed} 1610 -262 0 0 0.15 0.15 {}
T {drives the latch NAND} 1610 -82 0 0 0.15 0.15 {}
T {buffer, same as M18} 1410 88 0 0 0.15 0.15 {}
T {skewed high} 1410 268 0 0 0.15 0.15 {}
T {skewed low} 1610 88 0 0 0.15 0.15 {}
T {drives the latch NAND} 1610 268 0 0 0.15 0.15 {}
