v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 60 -20 80 {}
L 4 0 -80 0 -60 {}
L 4 20 60 20 80 {}
L 4 -60 -28 -50 -20 {}
L 4 -50 -20 -60 -12 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=RST dir=in}
B 5 77.5 17.5 82.5 22.5 {name=SETB dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {Q} 40 -27 0 0 0.2 0.2 {}
T {SETB} 22 13 0 0 0.2 0.2 {}
T {RST} -35 40 0 0 0.2 0.2 {}
T {@name} 5 -78 0 0 0.2 0.2 {}
