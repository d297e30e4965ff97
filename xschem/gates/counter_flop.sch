v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -320 0 0 {name=p2 lab=CLK}
C {opin.sym} 1300 -100 0 0 {name=p3 lab=QN}
C {iopin.sym} -200 -480 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 -450 0 1 {name=p5 lab=VSS}
T {Every device has the fins of the instance, 2 in the first flip-flop of the count chain
and 1 in the others.} -200 200 0 0 0.25 0.25 {}
T {STAGE 1, TRANSPARENT WHILE CLK IS LOW} -60 -400 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 -200 2 1 {name=NP1 model=pmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=VDD}
T {input pull-up} 110 -215 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 40 -100 2 0 {name=NP2 model=pmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
T {clocked pull-up, 4 clocked devices a flip-flop,
so Q of tspc_div2 carries 28 fins of counter gates} 110 -125 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=NN1 model=nmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=VSS}
T {input pull-down, a whole count
period to settle} 110 -15 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 1 {name=l6 lab=a}
N 20 -170 20 -130 {lab=a}
N 20 -70 20 -30 {lab=x}
N -200 -100 -60 -100 {lab=D}
N -60 -200 -60 0 {lab=D}
N -60 -200 -20 -200 {lab=D}
N -60 0 -20 0 {lab=D}
C {lab_wire.sym} 300 -50 0 0 {name=l7 lab=x}
N 20 -50 480 -50 {lab=x}
N -200 -320 960 -320 {lab=CLK}
N 80 -320 80 -100 {lab=CLK}
N 60 -100 80 -100 {lab=CLK}
T {STAGE 2} 460 -400 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 500 -150 2 1 {name=NP3 model=pmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 520 -180 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 520 -150 0 1 {name=l9 lab=VDD}
T {precharge, 160 ps half period
of Q at 6.3 GHz} 610 -195 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 -50 0 0 {name=NN2 model=nmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 520 -50 0 1 {name=l10 lab=VSS}
T {evaluate} 610 -65 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 50 0 0 {name=NN3 model=nmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 520 50 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 80 0 1 {name=l12 lab=VSS}
T {clocked foot} 610 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 0 0 1 {name=l13 lab=b}
N 440 -320 440 50 {lab=CLK}
N 440 -150 480 -150 {lab=CLK}
N 440 50 480 50 {lab=CLK}
N 520 -120 520 -80 {lab=y}
N 520 -20 520 20 {lab=b}
C {lab_wire.sym} 800 -100 0 0 {name=l14 lab=y}
N 520 -100 940 -100 {lab=y}
N 940 -150 940 50 {lab=y}
N 940 -150 980 -150 {lab=y}
N 940 50 980 50 {lab=y}
T {STAGE 3} 960 -400 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1000 -150 2 1 {name=NP4 model=pmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 1020 -180 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1020 -150 0 1 {name=l16 lab=VDD}
T {output pull-up, the count edge
comes 19 to 37 ps after Q at ss} 1110 -195 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1000 -50 0 0 {name=NN4 model=nmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 1020 -50 0 1 {name=l17 lab=VSS}
T {clocked output pull-down} 1110 -65 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1000 50 0 0 {name=NN5 model=nmos_rvt l=20n nfin=\{fins\}}
C {lab_pin.sym} 1020 50 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1020 80 0 1 {name=l19 lab=VSS}
T {output pull-down} 1110 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=c}
N 960 -320 960 -50 {lab=CLK}
N 960 -50 980 -50 {lab=CLK}
N 1020 -120 1020 -80 {lab=QN}
N 1020 -20 1020 20 {lab=c}
N 1020 -100 1300 -100 {lab=QN}
