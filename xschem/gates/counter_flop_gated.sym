v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname fins=@fins"
template="name=x1 fins=1"}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 100 {}
L 4 40 100 -40 100 {}
L 4 -40 100 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 -60 40 -40 40 {}
L 4 -60 60 -40 60 {}
L 4 -60 80 -40 80 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -30 {}
L 4 0 100 0 120 {}
L 4 -40 32 -30 40 {}
L 4 -30 40 -40 48 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=CLK dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=B dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=C dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=QN dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {A} -35 -7 0 0 0.2 0.2 {}
T {B} -35 53 0 0 0.2 0.2 {}
T {C} -35 73 0 0 0.2 0.2 {}
T {QN} 10 -7 0 0 0.2 0.2 {}
T {A(B+C)} -20 15 0 0 0.15 0.15 {}
T {@name} 5 -58 0 0 0.2 0.2 {}
T {fins=@fins} -35 103 0 0 0.2 0.2 {}
