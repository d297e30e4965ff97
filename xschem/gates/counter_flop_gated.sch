v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -450 0 0 {name=p2 lab=CLK}
C {ipin.sym} -200 200 0 0 {name=p3 lab=B}
C {ipin.sym} -200 300 0 0 {name=p4 lab=C}
C {opin.sym} 1700 -100 0 0 {name=p5 lab=QN}
C {iopin.sym} -200 -600 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 -570 0 1 {name=p7 lab=VSS}
T {The counter flip-flop with D = A(B + C). Every device has the fins of the instance.
In the legal cycle of every ratio B or C is high whenever A is, so stage 1 switches
through the same two-high pull-up as the plain flip-flop, and the B-C pull-up branch
conducts only in a state off the legal cycle.} -200 420 0 0 0.25 0.25 {}
T {STAGE 1, TRANSPARENT WHILE CLK IS LOW} -60 -530 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 -250 2 1 {name=NP1 model=pmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l2 lab=VDD}
T {A pull-up} 40 -235 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 -300 2 1 {name=NP1B model=pmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 220 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=VDD}
C {asap7/pfet.sym} 240 -200 2 0 {name=NP1C model=pmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 220 -200 0 0 {name=l5 lab=VDD}
T {B and C pull-up in series,
used only off the legal cycle} 310 -285 0 0 0.2 0.2 {}
N 220 -270 220 -230 {lab=stack_p}
C {lab_wire.sym} 220 -250 0 0 {name=l6 lab=stack_p}
N 20 -220 20 -130 {lab=x_up}
N 220 -170 220 -150 {lab=x_up}
N 220 -150 20 -150 {lab=x_up}
C {lab_wire.sym} 120 -150 0 0 {name=l7 lab=x_up}
C {asap7/pfet.sym} 40 -100 2 0 {name=NP2 model=pmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDD}
T {clocked pull-up, 4 clocked devices
as in the plain flip-flop} 110 -125 0 0 0.2 0.2 {}
N 20 -70 20 -30 {lab=x}
C {asap7/nfet.sym} 0 0 0 0 {name=NN1 model=nmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VSS}
T {A pull-down} 40 -15 0 0 0.2 0.2 {}
N 20 30 20 70 {lab=stack_n}
N 20 50 220 50 {lab=stack_n}
N 220 50 220 70 {lab=stack_n}
C {lab_wire.sym} 120 50 0 0 {name=l10 lab=stack_n}
C {asap7/nfet.sym} 0 100 0 0 {name=NN1B model=nmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 20 100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l12 lab=VSS}
C {asap7/nfet.sym} 240 100 0 1 {name=NN1C model=nmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 220 100 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 220 130 0 0 {name=l14 lab=VSS}
T {B and C pull-down in parallel, under A} 310 115 0 0 0.2 0.2 {}
N -200 -100 -60 -100 {lab=A}
N -60 -250 -60 0 {lab=A}
N -60 -250 -20 -250 {lab=A}
N -60 0 -20 0 {lab=A}
N -200 200 -100 200 {lab=B}
N -100 200 -100 -350 {lab=B}
N -100 100 -20 100 {lab=B}
N -100 -350 160 -350 {lab=B}
N 160 -350 160 -300 {lab=B}
N 160 -300 180 -300 {lab=B}
N -200 300 300 300 {lab=C}
N 300 300 300 -200 {lab=C}
N 300 100 260 100 {lab=C}
N 300 -200 260 -200 {lab=C}
C {lab_wire.sym} 500 -50 0 0 {name=l15 lab=x}
N 20 -50 880 -50 {lab=x}
N -200 -450 1360 -450 {lab=CLK}
N 80 -450 80 -100 {lab=CLK}
N 60 -100 80 -100 {lab=CLK}
T {STAGE 2} 860 -530 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 900 -150 2 1 {name=NP3 model=pmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 920 -180 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 920 -150 0 1 {name=l17 lab=VDD}
T {precharge} 1010 -165 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 -50 0 0 {name=NN2 model=nmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 920 -50 0 1 {name=l18 lab=VSS}
T {evaluate} 1010 -65 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 50 0 0 {name=NN3 model=nmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 920 50 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 920 80 0 1 {name=l20 lab=VSS}
T {clocked foot} 1010 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 0 0 1 {name=l21 lab=y_foot}
N 840 -450 840 50 {lab=CLK}
N 840 -150 880 -150 {lab=CLK}
N 840 50 880 50 {lab=CLK}
N 920 -120 920 -80 {lab=y}
N 920 -20 920 20 {lab=y_foot}
C {lab_wire.sym} 1200 -100 0 0 {name=l22 lab=y}
N 920 -100 1340 -100 {lab=y}
N 1340 -150 1340 50 {lab=y}
N 1340 -150 1380 -150 {lab=y}
N 1340 50 1380 50 {lab=y}
T {STAGE 3} 1360 -530 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1400 -150 2 1 {name=NP4 model=pmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 1420 -180 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1420 -150 0 1 {name=l24 lab=VDD}
T {output pull-up} 1510 -165 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 -50 0 0 {name=NN4 model=nmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 1420 -50 0 1 {name=l25 lab=VSS}
T {clocked output pull-down} 1510 -65 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 50 0 0 {name=NN5 model=nmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 1420 50 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1420 80 0 1 {name=l27 lab=VSS}
T {output pull-down} 1510 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 0 0 1 {name=l28 lab=qn_foot}
N 1360 -450 1360 -50 {lab=CLK}
N 1360 -50 1380 -50 {lab=CLK}
N 1420 -120 1420 -80 {lab=QN}
N 1420 -20 1420 20 {lab=qn_foot}
N 1420 -100 1700 -100 {lab=QN}
