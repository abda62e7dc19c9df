v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist vdl_cell"
template="name=X1"}
V {}
S {}
E {}
L 4 -40 -100 40 -100 {}
L 4 -40 120 40 120 {}
L 4 -40 -100 -40 120 {}
L 4 40 -100 40 120 {}
T {@symname} -35 -120 0 0 0.2 0.2 {}
T {@name} -35 125 0 0 0.2 0.2 {}
L 4 -60 -80 -40 -80 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=AI dir=in}
T {AI} -35 -86 0 0 0.15 0.15 {}
L 4 -60 -60 -40 -60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=BI dir=in}
T {BI} -35 -66 0 0 0.15 0.15 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=AO dir=out}
T {AO} -35 -46 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=BO dir=out}
T {BO} -35 -26 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=PRE dir=in}
T {PRE} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VBNA dir=in}
T {VBNA} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VBNB dir=in}
T {VBNB} -35 34 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VDD dir=inout}
T {VDD} -35 54 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=VSS dir=inout}
T {VSS} -35 74 0 0 0.15 0.15 {}
