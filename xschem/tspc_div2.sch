v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -320 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 260 0 0 {name=p2 lab=RSTN}
C {opin.sym} 2700 -100 0 0 {name=p3 lab=Q}
C {opin.sym} 2700 100 0 0 {name=p4 lab=QB}
C {iopin.sym} -200 -480 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 -450 0 1 {name=p6 lab=VSS}
T {STAGE 1, TRANSPARENT WHILE CLK IS LOW} -60 -400 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 -200 2 1 {name=NP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=VDD}
T {2 fins in the core: clock to Q 45 ps
at ss and 6.3 GHz with wire loads,
59 ps at 1 fin} 110 -245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 40 -100 2 0 {name=NP2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
T {clocked pull-up of stage 1,
CLK sees 8 fins in all} 110 -125 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=NN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {s1_x falls while CLK is high,
a whole period is available} 110 -25 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 100 0 0 {name=NN2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 100 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=VSS}
T {reset foot in series, equal to NN1} 110 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=s1_p}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=s1_n}
N 20 -170 20 -130 {lab=s1_p}
N 20 -70 20 -30 {lab=s1_x}
N 20 30 20 70 {lab=s1_n}
C {asap7/pfet.sym} 400 -100 2 0 {name=NP3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 380 -130 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=VDD}
T {holds s1_x high in reset,
no timing role} 450 -135 0 0 0.2 0.2 {}
N 380 -70 380 -50 {lab=s1_x}
C {lab_wire.sym} 600 -50 0 0 {name=l11 lab=s1_x}
N 20 -50 780 -50 {lab=s1_x}
N -200 -320 1360 -320 {lab=CLK}
N 80 -320 80 -100 {lab=CLK}
N 60 -100 80 -100 {lab=CLK}
T {STAGE 2} 760 -400 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 800 -150 2 1 {name=NP4 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 -180 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 820 -150 0 1 {name=l13 lab=VDD}
T {s2_y precharge, the divider
toggles up to 12 GHz at ss} 910 -195 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 -50 0 0 {name=NN3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 -50 0 1 {name=l14 lab=VSS}
T {s2_y evaluate, 2 fins as the core} 910 -65 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 50 0 0 {name=NN4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 820 80 0 1 {name=l16 lab=VSS}
T {clocked foot of stage 2} 910 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 0 0 1 {name=l17 lab=s2_n}
N 740 -320 740 50 {lab=CLK}
N 740 -150 780 -150 {lab=CLK}
N 740 50 780 50 {lab=CLK}
N 820 -120 820 -80 {lab=s2_y}
N 820 -20 820 20 {lab=s2_n}
C {lab_wire.sym} 1200 -100 0 0 {name=l18 lab=s2_y}
N 820 -100 1340 -100 {lab=s2_y}
N 1340 -150 1340 50 {lab=s2_y}
N 1340 -150 1380 -150 {lab=s2_y}
N 1340 50 1380 50 {lab=s2_y}
T {STAGE 3} 1360 -400 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1400 -150 2 1 {name=NP5 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 -180 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1420 -150 0 1 {name=l20 lab=VDD}
T {state_b pull-up, 2 fins as the core} 1510 -195 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 -50 0 0 {name=NN5 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 -50 0 1 {name=l21 lab=VSS}
T {clocked pull-down of state_b} 1510 -65 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 50 0 0 {name=NN6 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 50 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1420 80 0 1 {name=l23 lab=VSS}
T {state_b pull-down} 1510 35 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 0 0 1 {name=l24 lab=s3_n}
N 1360 -320 1360 -50 {lab=CLK}
N 1360 -50 1380 -50 {lab=CLK}
N 1420 -120 1420 -80 {lab=state_b}
N 1420 -20 1420 20 {lab=s3_n}
C {asap7/pfet.sym} 1900 -150 2 0 {name=NP6 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1880 -180 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1880 -150 0 0 {name=l26 lab=VDD}
T {holds state_b high in reset,
so Q stays low with CLK stopped} 1950 -195 0 0 0.2 0.2 {}
N 1880 -120 1880 -100 {lab=state_b}
C {lab_wire.sym} 1700 -100 0 0 {name=l27 lab=state_b}
N 1420 -100 2180 -100 {lab=state_b}
T {OUTPUTS} 2160 -400 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2200 -150 2 1 {name=NP7 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2220 -180 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 2220 -150 0 1 {name=l29 lab=VDD}
T {4 fins: Q edge 20 ps (20 to 80 %) at ss
into the counter clock, 25 ps at 3 fins} 2290 -240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 -50 0 0 {name=NN7 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2220 -50 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 2220 -20 0 1 {name=l31 lab=VSS}
T {matched to the pull-up, clock to Q
37 ps rising and 45 ps falling at ss} 2230 10 0 0 0.2 0.2 {}
N 2180 -150 2180 -50 {lab=state_b}
N 2220 -120 2220 -80 {lab=Q}
N 2220 -100 2700 -100 {lab=Q}
C {asap7/pfet.sym} 2500 50 2 1 {name=NP8 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2520 20 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 2520 50 0 1 {name=l33 lab=VDD}
C {asap7/nfet.sym} 2500 150 0 0 {name=NN8 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2520 150 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 2520 180 0 1 {name=l35 lab=VSS}
T {QB is a spare output,
one gate and 1 fF} 2560 130 0 0 0.2 0.2 {}
N 2480 -100 2480 50 {lab=Q}
N 2480 50 2480 150 {lab=Q}
N 2520 80 2520 120 {lab=QB}
N 2520 100 2700 100 {lab=QB}
T {FEEDBACK} 300 210 0 0 0.3 0.3 {}
N 1800 -100 1800 200 {lab=state_b}
N 1800 200 -100 200 {lab=state_b}
N -100 200 -100 -100 {lab=state_b}
N -100 -100 -60 -100 {lab=state_b}
N -60 -200 -60 0 {lab=state_b}
N -60 -200 -20 -200 {lab=state_b}
N -60 0 -20 0 {lab=state_b}
N -200 260 1920 260 {lab=RSTN}
N -40 260 -40 100 {lab=RSTN}
N -40 100 -20 100 {lab=RSTN}
N 420 260 420 -100 {lab=RSTN}
N 1920 260 1920 -150 {lab=RSTN}
