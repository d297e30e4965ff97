v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname fins=@fins"
template="name=x1 fins=1"}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 -60 40 -40 40 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -30 {}
L 4 0 60 0 80 {}
L 4 -40 32 -30 40 {}
L 4 -30 40 -40 48 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=D dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=CLK dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=QN dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {D} -35 -7 0 0 0.2 0.2 {}
T {QN} 10 -7 0 0 0.2 0.2 {}
T {@name} 5 -58 0 0 0.2 0.2 {}
T {fins=@fins} -35 63 0 0 0.2 0.2 {}
