v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -10 -16 -10 {}
L 4 -40 10 -16 10 {}
P 4 4 -20 -20 -14 -10 -14 10 -20 20 {}
P 4 4 -20 -20 0 -18 12 -10 20 0 {}
P 4 4 -20 20 0 18 12 10 20 0 {}
A 4 25 0 5 0 360 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -18 {}
L 4 0 18 0 40 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=A dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=B dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {A} -11 -16 0 0 0.15 0.15 {}
T {B} -11 4 0 0 0.15 0.15 {}
T {@name} 5 -38 0 0 0.2 0.2 {}
