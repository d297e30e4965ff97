v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -30 0 0 {name=p1 lab=IN}
C {ipin.sym} -200 100 0 0 {name=p2 lab=EN}
C {opin.sym} 1500 -30 0 0 {name=p3 lab=OUT}
C {iopin.sym} -200 -300 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 -270 0 1 {name=p5 lab=VSS}
T {NAND WITH EN} -60 -260 0 0 0.3 0.3 {}
T {EN low holds OUT low. 2 fins up and 4 fins in the
two-high pull-down: X1 edges 5 to 6 ps at tt} -60 -220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -80 2 1 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l2 lab=VDD}
C {asap7/pfet.sym} 120 -80 2 1 {name=N2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 140 -110 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 140 -80 0 1 {name=l4 lab=VDD}
C {asap7/nfet.sym} 0 20 0 0 {name=N3 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=VSS}
C {asap7/nfet.sym} 0 100 0 0 {name=N4 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=XS}
N 20 50 20 70 {lab=XS}
N 20 -50 140 -50 {lab=X1}
N 20 -50 20 -10 {lab=X1}
N 140 -50 380 -50 {lab=X1}
C {lab_wire.sym} 260 -50 0 0 {name=l9 lab=X1}
N -200 -30 -20 -30 {lab=IN}
N -20 -80 -20 20 {lab=IN}
N -200 100 -20 100 {lab=EN}
N -60 100 -60 -140 {lab=EN}
N -60 -140 80 -140 {lab=EN}
N 80 -140 80 -80 {lab=EN}
N 80 -80 100 -80 {lab=EN}
T {TAPERED CHAIN} 360 -260 0 0 0.3 0.3 {}
T {Edges are 20 to 80 % with a 6 GHz input from the ring's CLK tap
inverter, OUT into 50 fF} 360 -220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 -80 2 1 {name=N5 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 420 -110 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -80 0 1 {name=l11 lab=VDD}
C {asap7/nfet.sym} 400 20 0 0 {name=N6 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 420 20 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l13 lab=VSS}
N 380 -80 380 20 {lab=X1}
N 420 -50 420 -10 {lab=X2}
T {4/6 fins: X2 falls in 7 ps at tt} 460 -150 0 0 0.2 0.2 {}
N 420 -30 780 -30 {lab=X2}
C {lab_wire.sym} 640 -30 0 0 {name=l14 lab=X2}
C {asap7/pfet.sym} 800 -80 2 1 {name=N7 model=pmos_rvt l=20n nfin=18}
C {lab_pin.sym} 820 -110 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 820 -80 0 1 {name=l16 lab=VDD}
C {asap7/nfet.sym} 800 20 0 0 {name=N8 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 820 20 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 820 50 0 1 {name=l18 lab=VSS}
N 780 -80 780 20 {lab=X2}
N 820 -50 820 -10 {lab=X3}
T {12/18 fins, a taper of 3:
X3 edges 6 ps at tt} 860 -160 0 0 0.2 0.2 {}
N 820 -30 1180 -30 {lab=X3}
C {lab_wire.sym} 1040 -30 0 0 {name=l19 lab=X3}
C {asap7/pfet.sym} 1200 -80 2 1 {name=N9 model=pmos_rvt l=20n nfin=54}
C {lab_pin.sym} 1220 -110 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1220 -80 0 1 {name=l21 lab=VDD}
C {asap7/nfet.sym} 1200 20 0 0 {name=N10 model=nmos_rvt l=20n nfin=36}
C {lab_pin.sym} 1220 20 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1220 50 0 1 {name=l23 lab=VSS}
N 1180 -80 1180 20 {lab=X3}
N 1220 -50 1220 -10 {lab=OUT}
T {36/54 fins into 50 fF: OUT edges 18 and 21 ps
at tt, 33 and 36 ps at ss, 0.18 mW at 6 GHz} 1260 -160 0 0 0.2 0.2 {}
N 1220 -30 1500 -30 {lab=OUT}
