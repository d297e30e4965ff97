v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -30 0 0 {name=p1 lab=A}
C {ipin.sym} -200 100 0 0 {name=p2 lab=B}
C {opin.sym} 500 -30 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -260 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 -230 0 1 {name=p5 lab=VSS}
T {Both halves of the matched gate pair are this cell, so PREF and NODE
pass through the same NAND2 and inverter. The timing input goes on A,
the device next to the output, so its edge does not first discharge
the stack node.} -200 200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -80 2 1 {name=NP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l2 lab=VDD}
C {asap7/pfet.sym} 120 -80 2 1 {name=NP2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 140 -110 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 140 -80 0 1 {name=l4 lab=VDD}
C {asap7/nfet.sym} 0 20 0 0 {name=NN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=VSS}
C {asap7/nfet.sym} 0 100 0 0 {name=NN2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=stack}
N 20 50 20 70 {lab=stack}
N 20 -50 140 -50 {lab=yb}
N 20 -50 20 -10 {lab=yb}
N 140 -50 300 -50 {lab=yb}
C {lab_wire.sym} 220 -50 0 0 {name=l9 lab=yb}
N -200 -30 -20 -30 {lab=A}
N -20 -80 -20 20 {lab=A}
N -200 100 -20 100 {lab=B}
N -60 100 -60 -140 {lab=B}
N -60 -140 80 -140 {lab=B}
N 80 -140 80 -80 {lab=B}
N 80 -80 100 -80 {lab=B}
C {asap7/pfet.sym} 320 -80 2 1 {name=NP3 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 340 -110 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 340 -80 0 1 {name=l11 lab=VDD}
C {asap7/nfet.sym} 320 20 0 0 {name=NN3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 340 20 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 340 50 0 1 {name=l13 lab=VSS}
T {2 fins here and in the NAND2.
Both halves drive the
same flip-flop load.} 380 40 0 0 0.2 0.2 {}
N 300 -80 300 20 {lab=yb}
N 340 -50 340 -10 {lab=Y}
N 340 -30 500 -30 {lab=Y}
