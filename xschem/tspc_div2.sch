v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=RSTN}
C {opin.sym} -400 -560 0 0 {name=p3 lab=Q}
C {opin.sym} -400 -540 0 0 {name=p4 lab=QB}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=VSS}
T {STAGE 1, TRANSPARENT WHILE CLK LOW} -40 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 0 0 0 {name=NP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=state_b}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=s1_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {nfin=2: core at nfin=2 gives tcq 45 ps at ss 6.3 GHz, 59 ps at nfin=1 with the wire loads} 60 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 140 0 0 {name=NP2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 140 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 110 0 1 {name=l6 lab=s1_x}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=s1_p}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VDD}
T {nfin=2: clocked pull-up of stage 1, 8 fins of CLK load in all} 60 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 280 0 0 {name=NN1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 280 0 0 {name=l9 lab=state_b}
C {lab_pin.sym} 20 250 0 1 {name=l10 lab=s1_x}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=s1_n}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=VSS}
T {nfin=2: s1_x falls while CLK is high, a whole period is available} 60 260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 420 0 0 {name=NN2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 420 0 0 {name=l13 lab=RSTN}
C {lab_pin.sym} 20 390 0 1 {name=l14 lab=s1_n}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l16 lab=VSS}
T {nfin=2: reset foot in series, kept equal to NN1} 60 400 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 560 0 0 {name=NP3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -20 560 0 0 {name=l17 lab=RSTN}
C {lab_pin.sym} 20 530 0 1 {name=l18 lab=s1_x}
C {lab_pin.sym} 20 590 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 560 0 1 {name=l20 lab=VDD}
T {nfin=1: holds s1_x high in reset, no timing role} 60 540 0 0 0.2 0.2 {}
T {STAGE 2} 1060 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1100 0 0 0 {name=NP4 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 0 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 1120 -30 0 1 {name=l22 lab=s2_y}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=VDD}
T {nfin=2: s2_y precharge, the divider toggles up to 12 GHz at ss} 1160 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 140 0 0 {name=NN3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 140 0 0 {name=l25 lab=s1_x}
C {lab_pin.sym} 1120 110 0 1 {name=l26 lab=s2_y}
C {lab_pin.sym} 1120 170 0 1 {name=l27 lab=s2_n}
C {lab_pin.sym} 1120 140 0 1 {name=l28 lab=VSS}
T {nfin=2: s2_y evaluate} 1160 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 280 0 0 {name=NN4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 280 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} 1120 250 0 1 {name=l30 lab=s2_n}
C {lab_pin.sym} 1120 310 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 280 0 1 {name=l32 lab=VSS}
T {nfin=2: clocked foot of stage 2} 1160 260 0 0 0.2 0.2 {}
T {STAGE 3} 2160 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2200 0 0 0 {name=NP5 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2180 0 0 0 {name=l33 lab=s2_y}
C {lab_pin.sym} 2220 -30 0 1 {name=l34 lab=state_b}
C {lab_pin.sym} 2220 30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l36 lab=VDD}
T {nfin=2: state_b pull-up} 2260 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 140 0 0 {name=NN5 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2180 140 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} 2220 110 0 1 {name=l38 lab=state_b}
C {lab_pin.sym} 2220 170 0 1 {name=l39 lab=s3_n}
C {lab_pin.sym} 2220 140 0 1 {name=l40 lab=VSS}
T {nfin=2: clocked pull-down of state_b} 2260 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 280 0 0 {name=NN6 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2180 280 0 0 {name=l41 lab=s2_y}
C {lab_pin.sym} 2220 250 0 1 {name=l42 lab=s3_n}
C {lab_pin.sym} 2220 310 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2220 280 0 1 {name=l44 lab=VSS}
T {nfin=2: state_b pull-down} 2260 260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 420 0 0 {name=NP6 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 420 0 0 {name=l45 lab=RSTN}
C {lab_pin.sym} 2220 390 0 1 {name=l46 lab=state_b}
C {lab_pin.sym} 2220 450 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2220 420 0 1 {name=l48 lab=VDD}
T {nfin=1: holds state_b high in reset so Q stays low with CLK stopped} 2260 400 0 0 0.2 0.2 {}
T {OUTPUTS} 3260 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 3300 0 0 0 {name=NP7 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 3280 0 0 0 {name=l49 lab=state_b}
C {lab_pin.sym} 3320 -30 0 1 {name=l50 lab=Q}
C {lab_pin.sym} 3320 30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 3320 0 0 1 {name=l52 lab=VDD}
T {nfin=4: Q edge 20 ps 20-80% at ss into the counter clock, 25 ps at nfin=3} 3360 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 140 0 0 {name=NN7 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 3280 140 0 0 {name=l53 lab=state_b}
C {lab_pin.sym} 3320 110 0 1 {name=l54 lab=Q}
C {lab_pin.sym} 3320 170 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 3320 140 0 1 {name=l56 lab=VSS}
T {nfin=4: matched to the pull-up, tcq 37 ps rise and 45 ps fall at ss} 3360 120 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 280 0 0 {name=NP8 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 280 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 3320 250 0 1 {name=l58 lab=QB}
C {lab_pin.sym} 3320 310 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 3320 280 0 1 {name=l60 lab=VDD}
T {nfin=1: QB is a spare output, one gate and 1 fF} 3360 260 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 420 0 0 {name=NN8 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 420 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 3320 390 0 1 {name=l62 lab=QB}
C {lab_pin.sym} 3320 450 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 3320 420 0 1 {name=l64 lab=VSS}
T {nfin=1: QB pull-down} 3360 400 0 0 0.2 0.2 {}
T {Generated by tools/schematics/divider_cells.py from tspc_div2.sp and tspc_div2.reasons} -400 -800 0 0 0.3 0.3 {}
