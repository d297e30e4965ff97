v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -50 0 0 {name=p2 lab=RST}
C {opin.sym} 1200 -150 0 0 {name=p3 lab=Q}
C {opin.sym} 1200 260 0 0 {name=p4 lab=SETB}
C {iopin.sym} -300 -420 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 -390 0 1 {name=p6 lab=VSS}
T {ARMING STACK} -60 -350 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 -200 2 1 {name=NP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=VDD}
C {asap7/pfet.sym} 0 -100 2 1 {name=NP2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VDD}
T {2 fins: arm recharges only while CLK
is low and RST is released} 160 -165 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=NN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=VSS}
T {2 fins: arm falls 6 ps after RST at tt} 160 -15 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 1 {name=l6 lab=arm_stack}
N 20 -170 20 -130 {lab=arm_stack}
N 20 -70 20 -30 {lab=arm}
N -300 -50 -20 -50 {lab=RST}
N -20 -100 -20 0 {lab=RST}
N -300 -280 340 -280 {lab=CLK}
N -60 -280 -60 -200 {lab=CLK}
N -60 -200 -20 -200 {lab=CLK}
N 20 -40 300 -40 {lab=arm}
C {lab_wire.sym} 200 -40 0 0 {name=l7 lab=arm}
N 300 -200 300 0 {lab=arm}
N 300 -200 380 -200 {lab=arm}
N 300 0 380 0 {lab=arm}
T {SET STACK} 340 -350 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 400 -200 2 1 {name=NP3 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 -230 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l9 lab=VDD}
T {2 fins: SETB pull-up on reset} 560 -215 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 -100 0 0 {name=NN2 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 420 -100 0 1 {name=l10 lab=VSS}
C {asap7/nfet.sym} 400 0 0 0 {name=NN3 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=VSS}
T {3 fins: the set path beats the keeper,
UP rises 36 ps after PREF at tt} 560 -65 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -50 0 1 {name=l13 lab=set_stack}
N 420 -170 420 -130 {lab=SETB}
N 420 -70 420 -30 {lab=set_stack}
N 340 -280 340 -100 {lab=CLK}
N 340 -100 380 -100 {lab=CLK}
N 420 -150 880 -150 {lab=SETB}
N 840 -150 840 260 {lab=SETB}
N 840 260 1200 260 {lab=SETB}
T {OUTPUT AND KEEPER} 800 -350 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 900 -200 2 1 {name=NP5 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 -230 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 920 -200 0 1 {name=l15 lab=VDD}
C {asap7/nfet.sym} 900 -100 0 0 {name=NN5 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 920 -100 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 920 -70 0 1 {name=l17 lab=VSS}
T {4 fins: Q rises in 14 ps at tt into the output
inverter, the reset NOR and 1 fF} 990 -250 0 0 0.2 0.2 {}
N 880 -200 880 -100 {lab=SETB}
N 920 -170 920 -130 {lab=Q}
N 920 -150 1200 -150 {lab=Q}
C {asap7/pfet.sym} 900 50 2 0 {name=NP4 model=pmos_rvt l=60n nfin=1}
C {lab_pin.sym} 880 20 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 880 50 0 0 {name=l19 lab=VDD}
C {asap7/nfet.sym} 900 150 0 1 {name=NN4 model=nmos_rvt l=60n nfin=1}
C {lab_pin.sym} 880 150 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 880 180 0 0 {name=l21 lab=VSS}
T {1 fin at l = 60 nm: a weak keeper holds SETB
through the 2 to 4 ns waits and yields to the
set and reset paths} 1060 60 0 0 0.2 0.2 {}
N 880 80 880 120 {lab=SETB}
N 840 100 880 100 {lab=SETB}
N 1020 -150 1020 150 {lab=Q}
N 1020 50 920 50 {lab=Q}
N 1020 150 920 150 {lab=Q}
