v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four quarter-LSB rppd resistors of the reference ladder} -300 -340 0 0 0.3 0.3 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=BOT}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=T1}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=T2}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=T3}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=TOP}
C {iopin.sym} -300 -40 0 0 {name=p6 lab=VSS}
N 200 -300 200 -270 {lab=TOP}
N 80 -300 200 -300 {lab=TOP}
N 200 -210 200 -170 {lab=T3}
N 80 -190 200 -190 {lab=T3}
N 200 -110 200 -70 {lab=T2}
N 80 -90 200 -90 {lab=T2}
N 200 -10 200 30 {lab=T1}
N 80 10 200 10 {lab=T1}
N 200 90 200 120 {lab=BOT}
N 80 120 200 120 {lab=BOT}
C {lab_pin.sym} 80 -300 0 0 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 80 -190 0 0 {name=l2 sig_type=std_logic lab=T3}
C {lab_pin.sym} 80 -90 0 0 {name=l3 sig_type=std_logic lab=T2}
C {lab_pin.sym} 80 10 0 0 {name=l4 sig_type=std_logic lab=T1}
C {lab_pin.sym} 80 120 0 0 {name=l5 sig_type=std_logic lab=BOT}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=R1 w=14.8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -40 0 0 {name=R2 w=14.8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -140 0 0 {name=R3 w=14.8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -240 0 0 {name=R4 w=14.8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {each 1/4 LSB (about 13.5 ohm), 14.8 um wide so
that the kick of four comparators barely moves a tap,
0.5 um long because rppd is no shorter in this kit} -300 40 0 0 0.2 0.2 {}
