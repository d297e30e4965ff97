v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -380 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
T {Three inverters tapered by two, the same on every ring node, so each node carries exactly one first stage as its tap load.} 0 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -10 0 0 {name=l1 lab=IN}
N 20 -10 60 -10 {lab=IN}
N 60 -60 60 -10 {lab=IN}
N 60 -10 60 40 {lab=IN}
C {asap7/pfet.sym} 80 -60 2 1 {name=N1 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 100 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 100 -60 0 1 {name=l3 lab=VDD}
C {asap7/nfet.sym} 80 40 0 0 {name=N2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 100 70 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 100 40 0 1 {name=l5 lab=VSS}
N 100 -30 100 -10 {lab=T1}
N 100 -10 100 10 {lab=T1}
N 100 -10 260 -10 {lab=T1}
C {lab_pin.sym} 180 -10 0 1 {name=lt1 lab=T1}
T {4/6 fins: the only load that the tap puts on a ring node} 40 110 0 0 0.15 0.15 {}
N 260 -60 260 -10 {lab=T1}
N 260 -10 260 40 {lab=T1}
C {asap7/pfet.sym} 280 -60 2 1 {name=N3 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 300 -90 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 300 -60 0 1 {name=l7 lab=VDD}
C {asap7/nfet.sym} 280 40 0 0 {name=N4 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 300 70 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 300 40 0 1 {name=l9 lab=VSS}
N 300 -30 300 -10 {lab=T2}
N 300 -10 300 10 {lab=T2}
N 300 -10 460 -10 {lab=T2}
C {lab_pin.sym} 380 -10 0 1 {name=lt2 lab=T2}
T {8/12 fins: taper of two} 240 110 0 0 0.15 0.15 {}
N 460 -60 460 -10 {lab=T2}
N 460 -10 460 40 {lab=T2}
C {asap7/pfet.sym} 480 -60 2 1 {name=N5 model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 500 -90 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 500 -60 0 1 {name=l11 lab=VDD}
C {asap7/nfet.sym} 480 40 0 0 {name=N6 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 500 70 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 500 40 0 1 {name=l13 lab=VSS}
N 500 -30 500 -10 {lab=OUT}
N 500 -10 500 10 {lab=OUT}
N 500 -10 560 -10 {lab=OUT}
C {lab_pin.sym} 560 -10 0 1 {name=l14 lab=OUT}
T {16/24 fins: drives the output buffer, the divider and the PFD} 440 110 0 0 0.15 0.15 {}
