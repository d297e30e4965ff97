v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -20 -30 -20 {}
L 4 -60 20 -30 20 {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 0 -30 {}
L 4 -30 30 0 30 {}
A 4 0 0 30 270 180 {}
L 4 30 0 60 0 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A} -26 -27 0 0 0.15 0.15 {}
T {B} -26 13 0 0 0.15 0.15 {}
T {@name} 5 -55 0 0 0.2 0.2 {}
