v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -20 -15 -20 15 {}
L 4 -20 -15 10 0 {}
L 4 -20 15 10 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {IN} -55 -6 0 0 0.12 0.12 {}
T {OUT} 30 -6 0 0 0.12 0.12 {}
T {@name} -55 -60 0 0 0.2 0.2 {}
T {@symname} -40 22 0 0 0.12 0.12 {}
