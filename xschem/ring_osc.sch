v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VBN}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=VBP}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=BAND0}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=BAND1}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=BAND2}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=BAND3}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=BAND4}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=PULSE}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=EN}
C {opin.sym} -400 -220 0 0 {name=p10 lab=NODE}
C {opin.sym} -400 -200 0 0 {name=p11 lab=CLK}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=VSS}
T {Three current-starved stages in a loop: A drives B, B drives C, C drives A. Every stage is the same stack, and every node carries one band bank and one tap.} 100 -560 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 180 -300 2 1 {name=N1 model=pmos_slvt l=40n nfin=192}
C {lab_pin.sym} 200 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 160 -300 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 200 -300 0 1 {name=l3 lab=VDD}
N 200 -270 200 -230 {lab=XP1}
C {asap7/pfet.sym} 180 -200 2 1 {name=N2 model=pmos_slvt l=40n nfin=96}
C {lab_pin.sym} 200 -200 0 1 {name=l4 lab=VDD}
N 200 -170 200 -150 {lab=B}
N 200 -150 200 -130 {lab=B}
C {asap7/nfet.sym} 180 -100 0 0 {name=N3 model=nmos_slvt l=40n nfin=64}
C {lab_pin.sym} 200 -100 0 1 {name=l5 lab=VSS}
N 200 -70 200 -30 {lab=XN1}
C {asap7/nfet.sym} 180 0 0 0 {name=N4 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 160 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 200 0 0 1 {name=l7 lab=VSS}
N 200 30 200 70 {lab=XE1}
C {asap7/nfet.sym} 180 100 0 0 {name=N5 model=nmos_rvt l=40n nfin=128}
C {lab_pin.sym} 160 100 0 0 {name=l8 lab=VBN}
C {lab_pin.sym} 200 100 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 200 130 0 1 {name=l10 lab=VSS}
N 160 -200 160 -150 {lab=A}
N 160 -150 160 -100 {lab=A}
T {stage A to B} 120 -360 0 0 0.2 0.2 {}
T {header SLVT 192 fins l=40n: 12.8 times the fins of the 60 nm VBP diode; VBP stays at 0.39 V or more at 0.665 V, so the bias sinks on it stay saturated} -150 170 0 0 0.15 0.15 {}
T {inverter pair SLVT 96/64 fins l=40n: the ring alone at a fixed current pushes -53 to -55 %/V at ss and -73 to -91 %/V at tt over -40 to 125 C; LVT swung from +83 %/V cold to +6 %/V hot at ss} -150 190 0 0 0.15 0.15 {}
T {series device SLVT 128 fins l=20n: the same switch in every stage, gated by EN in the last} -150 210 0 0 0.15 0.15 {}
T {footer RVT 128 fins l=40n: 8.5 times the fins of the 60 nm VBN diode, 0.33 mW of ring at 6 GHz and tt} -150 230 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 780 -300 2 1 {name=N6 model=pmos_slvt l=40n nfin=192}
C {lab_pin.sym} 800 -330 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 760 -300 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} 800 -300 0 1 {name=l13 lab=VDD}
N 800 -270 800 -230 {lab=XP2}
C {asap7/pfet.sym} 780 -200 2 1 {name=N7 model=pmos_slvt l=40n nfin=96}
C {lab_pin.sym} 800 -200 0 1 {name=l14 lab=VDD}
N 800 -170 800 -150 {lab=C}
N 800 -150 800 -130 {lab=C}
C {asap7/nfet.sym} 780 -100 0 0 {name=N8 model=nmos_slvt l=40n nfin=64}
C {lab_pin.sym} 800 -100 0 1 {name=l15 lab=VSS}
N 800 -70 800 -30 {lab=XN2}
C {asap7/nfet.sym} 780 0 0 0 {name=N9 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 760 0 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 800 0 0 1 {name=l17 lab=VSS}
N 800 30 800 70 {lab=XE2}
C {asap7/nfet.sym} 780 100 0 0 {name=N10 model=nmos_rvt l=40n nfin=128}
C {lab_pin.sym} 760 100 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 800 100 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 800 130 0 1 {name=l20 lab=VSS}
N 760 -200 760 -150 {lab=B}
N 760 -150 760 -100 {lab=B}
T {stage B to C, sized as stage A to B} 720 -360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1380 -300 2 1 {name=N11 model=pmos_slvt l=40n nfin=192}
C {lab_pin.sym} 1400 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1360 -300 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1400 -300 0 1 {name=l23 lab=VDD}
N 1400 -270 1400 -230 {lab=XP3}
C {asap7/pfet.sym} 1380 -200 2 1 {name=N12 model=pmos_slvt l=40n nfin=96}
C {lab_pin.sym} 1400 -200 0 1 {name=l24 lab=VDD}
N 1400 -170 1400 -150 {lab=A}
N 1400 -150 1400 -130 {lab=A}
C {asap7/nfet.sym} 1380 -100 0 0 {name=N13 model=nmos_slvt l=40n nfin=64}
C {lab_pin.sym} 1400 -100 0 1 {name=l25 lab=VSS}
N 1400 -70 1400 -30 {lab=XN3}
C {asap7/nfet.sym} 1380 0 0 0 {name=N14 model=nmos_slvt l=20n nfin=128}
C {lab_pin.sym} 1360 0 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1400 0 0 1 {name=l27 lab=VSS}
N 1400 30 1400 70 {lab=XE3}
C {asap7/nfet.sym} 1380 100 0 0 {name=N15 model=nmos_rvt l=40n nfin=128}
C {lab_pin.sym} 1360 100 0 0 {name=l28 lab=VBN}
C {lab_pin.sym} 1400 100 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1400 130 0 1 {name=l30 lab=VSS}
N 1360 -200 1360 -150 {lab=C}
N 1360 -150 1360 -100 {lab=C}
T {stage C to A, sized as stage A to B; EN low opens its series device and the pull-up holds A high} 1320 -360 0 0 0.2 0.2 {}
N 200 -150 420 -150 {lab=B}
N 420 -150 560 -150 {lab=B}
N 560 -150 720 -150 {lab=B}
N 720 -150 760 -150 {lab=B}
C {asap7/nfet.sym} 700 -120 0 0 {name=N29 model=nmos_slvt l=20n nfin=12}
C {lab_pin.sym} 680 -120 0 0 {name=l82 lab=PULSE}
C {lab_pin.sym} 720 -120 0 1 {name=l83 lab=VSS}
N 720 -90 720 -50 {lab=XJ}
C {asap7/nfet.sym} 700 -20 0 0 {name=N30 model=nmos_rvt l=40n nfin=17}
C {lab_pin.sym} 680 -20 0 0 {name=l84 lab=VBN}
C {lab_pin.sym} 720 -20 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 720 10 0 1 {name=l86 lab=VSS}
T {injector on B: SLVT 12 fins, RVT 17 fins l=40n on VBN, 0.8 and 0.85 of A. It holds B back when NODE is early, which gives the early side; B equal to A lowered beta_early at ss, 4 GHz, from 0.296 to 0.278} 600 60 0 0 0.15 0.15 {}
N 420 -150 420 -260 {lab=B}
N 560 -150 560 -90 {lab=B}
C {ring_tap.sym} 480 -260 0 0 {name=X1}
C {lab_pin.sym} 480 -300 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 480 -220 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 540 -260 0 1 {name=l33 lab=CLK}
C {ring_band_bank.sym} 560 -30 0 0 {name=X2}
C {lab_pin.sym} 480 -70 0 0 {name=l34 lab=BAND0}
C {lab_pin.sym} 480 -50 0 0 {name=l35 lab=BAND1}
C {lab_pin.sym} 480 -30 0 0 {name=l36 lab=BAND2}
C {lab_pin.sym} 480 -10 0 0 {name=l37 lab=BAND3}
C {lab_pin.sym} 480 10 0 0 {name=l38 lab=BAND4}
C {lab_pin.sym} 640 -70 0 1 {name=l39 lab=BANDB0}
C {lab_pin.sym} 640 -50 0 1 {name=l40 lab=BANDB1}
C {lab_pin.sym} 640 -30 0 1 {name=l41 lab=BANDB2}
C {lab_pin.sym} 640 -10 0 1 {name=l42 lab=BANDB3}
C {lab_pin.sym} 640 10 0 1 {name=l43 lab=BANDB4}
C {lab_pin.sym} 560 30 0 1 {name=l44 lab=VSS}
N 800 -150 1020 -150 {lab=C}
N 1020 -150 1160 -150 {lab=C}
N 1160 -150 1360 -150 {lab=C}
N 1020 -150 1020 -260 {lab=C}
N 1160 -150 1160 -90 {lab=C}
C {ring_tap.sym} 1080 -260 0 0 {name=X3}
C {lab_pin.sym} 1080 -300 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1080 -220 0 1 {name=l46 lab=VSS}
N 1140 -260 1200 -260 {lab=DUMMY}
C {lab_pin.sym} 1200 -260 0 1 {name=l47 lab=DUMMY}
C {capa.sym} 1200 -230 0 0 {name=C1 value="\{3f*cscale\}"}
C {lab_pin.sym} 1200 -200 0 1 {name=l48 lab=VSS}
T {3 fF: the dummy tap drives a load like NODE and CLK} 1220 -240 0 0 0.15 0.15 {}
C {ring_band_bank.sym} 1160 -30 0 0 {name=X4}
C {lab_pin.sym} 1080 -70 0 0 {name=l49 lab=BAND0}
C {lab_pin.sym} 1080 -50 0 0 {name=l50 lab=BAND1}
C {lab_pin.sym} 1080 -30 0 0 {name=l51 lab=BAND2}
C {lab_pin.sym} 1080 -10 0 0 {name=l52 lab=BAND3}
C {lab_pin.sym} 1080 10 0 0 {name=l53 lab=BAND4}
C {lab_pin.sym} 1240 -70 0 1 {name=l54 lab=BANDB0}
C {lab_pin.sym} 1240 -50 0 1 {name=l55 lab=BANDB1}
C {lab_pin.sym} 1240 -30 0 1 {name=l56 lab=BANDB2}
C {lab_pin.sym} 1240 -10 0 1 {name=l57 lab=BANDB3}
C {lab_pin.sym} 1240 10 0 1 {name=l58 lab=BANDB4}
C {lab_pin.sym} 1160 30 0 1 {name=l59 lab=VSS}
N 1400 -150 1620 -150 {lab=A}
N 1620 -150 1760 -150 {lab=A}
N 1760 -150 1880 -150 {lab=A}
N 1880 -150 1920 -150 {lab=A}
N 1920 -150 1960 -150 {lab=A}
N 1620 -150 1620 -260 {lab=A}
N 1760 -150 1760 -90 {lab=A}
C {ring_tap.sym} 1680 -260 0 0 {name=X5}
C {lab_pin.sym} 1680 -300 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 1680 -220 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1740 -260 0 1 {name=l62 lab=NODE}
C {ring_band_bank.sym} 1760 -30 0 0 {name=X6}
C {lab_pin.sym} 1680 -70 0 0 {name=l63 lab=BAND0}
C {lab_pin.sym} 1680 -50 0 0 {name=l64 lab=BAND1}
C {lab_pin.sym} 1680 -30 0 0 {name=l65 lab=BAND2}
C {lab_pin.sym} 1680 -10 0 0 {name=l66 lab=BAND3}
C {lab_pin.sym} 1680 10 0 0 {name=l67 lab=BAND4}
C {lab_pin.sym} 1840 -70 0 1 {name=l68 lab=BANDB0}
C {lab_pin.sym} 1840 -50 0 1 {name=l69 lab=BANDB1}
C {lab_pin.sym} 1840 -30 0 1 {name=l70 lab=BANDB2}
C {lab_pin.sym} 1840 -10 0 1 {name=l71 lab=BANDB3}
C {lab_pin.sym} 1840 10 0 1 {name=l72 lab=BANDB4}
C {lab_pin.sym} 1760 30 0 1 {name=l73 lab=VSS}
C {asap7/pfet.sym} 1860 -180 2 1 {name=N16 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1880 -210 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1840 -180 0 0 {name=l75 lab=EN}
C {lab_pin.sym} 1880 -180 0 1 {name=l76 lab=VDD}
T {EN pull-up 4 fins: holds A high while EN is low, so NODE rises first after release} 1900 -240 0 0 0.15 0.15 {}
N 1960 -150 1960 -420 {lab=A}
N 1960 -420 100 -420 {lab=A}
N 100 -420 100 -150 {lab=A}
N 100 -150 160 -150 {lab=A}
T {feedback: A back to the first stage} 900 -440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 180 330 2 1 {name=N18 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 200 300 0 1 {name=lb0a lab=VDD}
C {lab_pin.sym} 200 330 0 1 {name=lb0b lab=VDD}
C {asap7/nfet.sym} 180 430 0 0 {name=N19 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 200 460 0 1 {name=lb0c lab=VSS}
C {lab_pin.sym} 200 430 0 1 {name=lb0d lab=VSS}
N 200 360 200 380 {lab=BANDB0}
N 200 380 200 400 {lab=BANDB0}
N 200 380 260 380 {lab=BANDB0}
C {lab_pin.sym} 260 380 0 1 {name=lb0e lab=BANDB0}
N 160 330 160 380 {lab=BAND0}
N 160 380 160 430 {lab=BAND0}
N 120 380 160 380 {lab=BAND0}
C {lab_pin.sym} 120 380 0 0 {name=lb0f lab=BAND0}
C {asap7/pfet.sym} 360 330 2 1 {name=N20 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 380 300 0 1 {name=lb1a lab=VDD}
C {lab_pin.sym} 380 330 0 1 {name=lb1b lab=VDD}
C {asap7/nfet.sym} 360 430 0 0 {name=N21 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 380 460 0 1 {name=lb1c lab=VSS}
C {lab_pin.sym} 380 430 0 1 {name=lb1d lab=VSS}
N 380 360 380 380 {lab=BANDB1}
N 380 380 380 400 {lab=BANDB1}
N 380 380 440 380 {lab=BANDB1}
C {lab_pin.sym} 440 380 0 1 {name=lb1e lab=BANDB1}
N 340 330 340 380 {lab=BAND1}
N 340 380 340 430 {lab=BAND1}
N 300 380 340 380 {lab=BAND1}
C {lab_pin.sym} 300 380 0 0 {name=lb1f lab=BAND1}
C {asap7/pfet.sym} 540 330 2 1 {name=N22 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 560 300 0 1 {name=lb2a lab=VDD}
C {lab_pin.sym} 560 330 0 1 {name=lb2b lab=VDD}
C {asap7/nfet.sym} 540 430 0 0 {name=N23 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 560 460 0 1 {name=lb2c lab=VSS}
C {lab_pin.sym} 560 430 0 1 {name=lb2d lab=VSS}
N 560 360 560 380 {lab=BANDB2}
N 560 380 560 400 {lab=BANDB2}
N 560 380 620 380 {lab=BANDB2}
C {lab_pin.sym} 620 380 0 1 {name=lb2e lab=BANDB2}
N 520 330 520 380 {lab=BAND2}
N 520 380 520 430 {lab=BAND2}
N 480 380 520 380 {lab=BAND2}
C {lab_pin.sym} 480 380 0 0 {name=lb2f lab=BAND2}
C {asap7/pfet.sym} 720 330 2 1 {name=N24 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 740 300 0 1 {name=lb3a lab=VDD}
C {lab_pin.sym} 740 330 0 1 {name=lb3b lab=VDD}
C {asap7/nfet.sym} 720 430 0 0 {name=N25 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 740 460 0 1 {name=lb3c lab=VSS}
C {lab_pin.sym} 740 430 0 1 {name=lb3d lab=VSS}
N 740 360 740 380 {lab=BANDB3}
N 740 380 740 400 {lab=BANDB3}
N 740 380 800 380 {lab=BANDB3}
C {lab_pin.sym} 800 380 0 1 {name=lb3e lab=BANDB3}
N 700 330 700 380 {lab=BAND3}
N 700 380 700 430 {lab=BAND3}
N 660 380 700 380 {lab=BAND3}
C {lab_pin.sym} 660 380 0 0 {name=lb3f lab=BAND3}
C {asap7/pfet.sym} 900 330 2 1 {name=N26 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 300 0 1 {name=lb4a lab=VDD}
C {lab_pin.sym} 920 330 0 1 {name=lb4b lab=VDD}
C {asap7/nfet.sym} 900 430 0 0 {name=N27 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 460 0 1 {name=lb4c lab=VSS}
C {lab_pin.sym} 920 430 0 1 {name=lb4d lab=VSS}
N 920 360 920 380 {lab=BANDB4}
N 920 380 920 400 {lab=BANDB4}
N 920 380 980 380 {lab=BANDB4}
C {lab_pin.sym} 980 380 0 1 {name=lb4e lab=BANDB4}
N 880 330 880 380 {lab=BAND4}
N 880 380 880 430 {lab=BAND4}
N 840 380 880 380 {lab=BAND4}
C {lab_pin.sym} 840 380 0 0 {name=lb4f lab=BAND4}
T {band-code inverters 2 fins: static lines, one set for the three banks} 120 500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 -420 0 1 {name=ln1 lab=A}
C {lab_pin.sym} 300 -150 0 1 {name=ln2 lab=B}
C {lab_pin.sym} 900 -150 0 1 {name=ln3 lab=C}
C {lab_pin.sym} 200 -250 0 1 {name=ln4 lab=XP1}
C {lab_pin.sym} 200 -50 0 1 {name=ln5 lab=XN1}
C {lab_pin.sym} 200 50 0 1 {name=ln6 lab=XE1}
C {lab_pin.sym} 800 -250 0 1 {name=ln7 lab=XP2}
C {lab_pin.sym} 800 -50 0 1 {name=ln8 lab=XN2}
C {lab_pin.sym} 800 50 0 1 {name=ln9 lab=XE2}
C {lab_pin.sym} 1400 -250 0 1 {name=ln10 lab=XP3}
C {lab_pin.sym} 1400 -50 0 1 {name=ln11 lab=XN3}
C {lab_pin.sym} 1400 50 0 1 {name=ln12 lab=XE3}
N 1960 -150 2080 -150 {lab=A}
C {asap7/nfet.sym} 2060 -120 0 0 {name=N17 model=nmos_slvt l=20n nfin=15}
C {lab_pin.sym} 2040 -120 0 0 {name=l77 lab=PULSE}
C {lab_pin.sym} 2080 -120 0 1 {name=l78 lab=VSS}
N 2080 -90 2080 -50 {lab=XI}
C {asap7/nfet.sym} 2060 -20 0 0 {name=N28 model=nmos_rvt l=40n nfin=20}
C {lab_pin.sym} 2040 -20 0 0 {name=l80 lab=VBN}
C {lab_pin.sym} 2080 -20 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2080 10 0 1 {name=l79 lab=VSS}
T {INJECTOR ON A} 2020 -210 0 0 0.2 0.2 {}
T {switch SLVT 15 fins l=20n, source RVT 20 fins l=40n on VBN: 0.16 of the footer, so the injected charge follows the ring current} 2110 -110 0 0 0.15 0.15 {}
T {RVT switches lost most at ss and left beta_early at 0.18 there, 6 GHz; 24/33 with B at 20/28 gave beta_late 0.53 at ff and ss, 4 GHz} 2110 -90 0 0 0.15 0.15 {}
T {0.75 of 20/27 (B 16/23), which gave beta_early 0.597 (ring bench) and 0.672 (loop fit) at tt, 6 GHz, on the replica lines. Now beta_late/early 0.257/0.433 tt, 0.291/0.300 ss, 0.318/0.453 ff (loop bench fit, 6 GHz), and 4 GHz late 0.255 at tt (ring bench); scratch runs. 0.8 gave 0.474 early at tt, 6 GHz (ring bench)} 2110 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 2080 -70 0 1 {name=ln13 lab=XI}
C {lab_pin.sym} 720 -70 0 1 {name=ln14 lab=XJ}
