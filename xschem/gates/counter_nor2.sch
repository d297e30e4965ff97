v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {ipin.sym} -100 -120 0 0 {name=p2 lab=B}
C {opin.sym} 200 0 0 0 {name=p3 lab=Y}
C {iopin.sym} -100 -240 0 1 {name=p4 lab=VDD}
C {iopin.sym} -100 -220 0 1 {name=p5 lab=VSS}
C {asap7/pfet.sym} 0 -120 2 1 {name=NPB model=pmos_rvt l=20n nfin=1}
C {asap7/pfet.sym} 0 -40 2 1 {name=NPA model=pmos_rvt l=20n nfin=1}
C {asap7/nfet.sym} 0 40 0 0 {name=NNA model=nmos_rvt l=20n nfin=1}
C {asap7/nfet.sym} 120 40 0 0 {name=NNB model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -40 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=stack}
C {lab_pin.sym} 20 40 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 140 40 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 140 70 0 1 {name=l8 lab=VSS}
N 20 -90 20 -70 {lab=stack}
N 20 -10 20 10 {lab=Y}
N 20 0 200 0 {lab=Y}
N 140 0 140 10 {lab=Y}
N -100 0 -20 0 {lab=A}
N -20 -40 -20 40 {lab=A}
N -100 -120 -20 -120 {lab=B}
N -60 -120 -60 120 {lab=B}
N -60 120 80 120 {lab=B}
N 80 120 80 40 {lab=B}
N 80 40 100 40 {lab=B}
T {1 fin: the ratio select is static and changes only in reset} -100 180 0 0 0.2 0.2 {}
