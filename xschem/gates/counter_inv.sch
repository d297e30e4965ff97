v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {opin.sym} 100 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -100 -100 0 1 {name=p3 lab=VDD}
C {iopin.sym} -100 100 0 1 {name=p4 lab=VSS}
C {asap7/pfet.sym} 0 -40 2 1 {name=NP model=pmos_rvt l=20n nfin=\{np\}}
C {asap7/nfet.sym} 0 40 0 0 {name=NN model=nmos_rvt l=20n nfin=\{nn\}}
C {lab_pin.sym} 20 -40 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 40 0 1 {name=l2 lab=VSS}
N -100 0 -20 0 {lab=A}
N -20 -40 -20 40 {lab=A}
N 20 -10 20 10 {lab=Y}
N 20 0 100 0 {lab=Y}
N -100 -100 20 -100 {lab=VDD}
N 20 -100 20 -70 {lab=VDD}
N -100 100 20 100 {lab=VSS}
N 20 70 20 100 {lab=VSS}
