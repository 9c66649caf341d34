v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname width=@width"
template="name=x1 width=1.5u"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 20 -40 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=TAP dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=CAL dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=SEL dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {TAP} -35 -27 0 0 0.2 0.2 {}
T {CAL} 35 -27 0 1 0.2 0.2 {}
T {SEL} -35 13 0 0 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name width=@width} 45 45 0 0 0.2 0.2 {}
