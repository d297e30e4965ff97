v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=NODE dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BAND0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BAND1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=BAND2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=BAND3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=BAND4 dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=BANDB0 dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=BANDB1 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=BANDB2 dir=in}
B 5 77.5 17.5 82.5 22.5 {name=BANDB3 dir=in}
B 5 77.5 37.5 82.5 42.5 {name=BANDB4 dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {NODE} -12 -55 0 0 0.15 0.15 {}
T {BAND0} -75 -46 0 0 0.12 0.12 {}
T {BAND1} -75 -26 0 0 0.12 0.12 {}
T {BAND2} -75 -6 0 0 0.12 0.12 {}
T {BAND3} -75 14 0 0 0.12 0.12 {}
T {BAND4} -75 34 0 0 0.12 0.12 {}
T {BANDB0} 40 -46 0 0 0.12 0.12 {}
T {BANDB1} 40 -26 0 0 0.12 0.12 {}
T {BANDB2} 40 -6 0 0 0.12 0.12 {}
T {BANDB3} 40 14 0 0 0.12 0.12 {}
T {BANDB4} 40 34 0 0 0.12 0.12 {}
T {VSS} -10 45 0 0 0.12 0.12 {}
T {@name} -75 -80 0 0 0.2 0.2 {}
T {@symname} -20 -20 0 0 0.15 0.15 {}
