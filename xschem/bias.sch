v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=PD}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=FAST}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=ICP0}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ICP1}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=ICP2}
C {opin.sym} -400 -480 0 0 {name=p7 lab=VBN}
C {opin.sym} -400 -460 0 0 {name=p8 lab=VBP}
C {opin.sym} -400 -440 0 0 {name=p9 lab=IREF}
C {opin.sym} -400 -420 0 0 {name=p10 lab=VPRE}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=VSS}
T {The ring current is summed in the VBP diode from three sinks: a PTAT beta multiplier, a device with its gate at the supply, and the VCTRL converter. A threshold-referenced core sets IREF, and VPRE is a buffered fraction of the supply. PD high opens every branch.} 100 -660 0 0 0.25 0.25 {}
T {REFERENCE CORE} 120 -420 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 220 -300 2 0 {name=N1 model=pmos_slvt l=60n nfin=16}
C {lab_pin.sym} 200 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 -300 0 0 {name=l2 lab=VDD}
N 240 -300 240 -270 {lab=PI}
N 240 -270 200 -270 {lab=PI}
N 240 -300 400 -300 {lab=PI}
C {asap7/pfet.sym} 420 -300 2 1 {name=N2 model=pmos_slvt l=60n nfin=24}
C {lab_pin.sym} 440 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 440 -300 0 1 {name=l4 lab=VDD}
N 200 -270 200 -200 {lab=PI}
C {lab_pin.sym} 200 -240 0 0 {name=l5 lab=PI}
C {asap7/nfet.sym} 220 -170 0 1 {name=N3 model=nmos_slvt l=60n nfin=16}
C {lab_pin.sym} 200 -170 0 0 {name=l6 lab=VSS}
N 440 -270 440 -220 {lab=B}
N 440 -220 440 -170 {lab=B}
N 440 -170 440 -140 {lab=B}
N 240 -170 440 -170 {lab=B}
C {lab_pin.sym} 340 -170 0 1 {name=l7 lab=B}
C {asap7/nfet.sym} 420 -110 0 0 {name=N4 model=nmos_slvt l=60n nfin=1}
C {lab_pin.sym} 440 -80 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 440 -110 0 1 {name=l9 lab=VSS}
N 200 -140 200 -110 {lab=A}
N 200 -110 200 -90 {lab=A}
N 200 -110 400 -110 {lab=A}
C {lab_pin.sym} 300 -110 0 1 {name=l10 lab=A}
C {res.sym} 200 -60 0 0 {name=R1 value="\{95k*rscale\}"}
C {asap7/nfet.sym} 180 0 0 0 {name=N5 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 160 0 0 0 {name=l11 lab=PDB}
C {lab_pin.sym} 200 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 200 0 0 1 {name=l13 lab=VSS}
T {N4 one SLVT fin at about 5 uA sits near its zero-temperature point: A is 0.329 V at tt and 0.321 to 0.348 V over corner, supply and temperature} 60 60 0 0 0.15 0.15 {}
T {R1 95k: IREF at ICP code 4 is 2.56 uA at tt (2.5 uA aimed)} 60 80 0 0 0.15 0.15 {}
T {N2 24 fins: B sits at 0.50 V, so N2 keeps 0.17 V across it at 0.665 V} 60 100 0 0 0.15 0.15 {}
T {N3 16 SLVT fins: the follower that puts A across R1} 60 120 0 0 0.15 0.15 {}
T {START-UP AND POWER-DOWN} 560 -420 0 0 0.3 0.3 {}
N 440 -220 560 -220 {lab=B}
N 560 -220 560 -200 {lab=B}
N 560 -200 600 -200 {lab=B}
C {asap7/pfet.sym} 620 -300 2 1 {name=N6 model=pmos_rvt l=200n nfin=1}
C {lab_pin.sym} 640 -330 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 600 -300 0 0 {name=l15 lab=PD}
C {lab_pin.sym} 640 -300 0 1 {name=l16 lab=VDD}
N 640 -270 640 -250 {lab=SU}
N 640 -250 640 -230 {lab=SU}
N 640 -250 720 -250 {lab=SU}
N 720 -250 720 -230 {lab=SU}
N 720 -250 760 -250 {lab=SU}
N 760 -250 760 -110 {lab=SU}
C {lab_pin.sym} 680 -250 0 1 {name=l17 lab=SU}
C {asap7/nfet.sym} 620 -200 0 0 {name=N7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 640 -170 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 640 -200 0 1 {name=l19 lab=VSS}
C {asap7/nfet.sym} 700 -200 0 0 {name=N8 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 680 -200 0 0 {name=l20 lab=PD}
C {lab_pin.sym} 720 -170 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 720 -200 0 1 {name=l22 lab=VSS}
C {asap7/nfet.sym} 780 -110 0 0 {name=N9 model=nmos_rvt l=60n nfin=1}
C {lab_pin.sym} 800 -140 0 1 {name=l23 lab=PI}
C {lab_pin.sym} 800 -80 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 800 -110 0 1 {name=l25 lab=VSS}
T {N6 one fin at l=200n: pulls SU up while PD is low; N7 holds SU down once B has risen, and N9 pulls PI down until then} 560 60 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 880 -110 0 0 {name=N10 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 900 -140 0 1 {name=l26 lab=B}
C {lab_pin.sym} 860 -110 0 0 {name=l27 lab=PD}
C {lab_pin.sym} 900 -80 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 900 -110 0 1 {name=l29 lab=VSS}
C {asap7/pfet.sym} 880 -300 2 1 {name=N11 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 900 -330 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 860 -300 0 0 {name=l31 lab=PDB}
C {lab_pin.sym} 900 -300 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 900 -270 0 1 {name=l33 lab=PI}
T {PD high: N10 pulls B low and N11 pulls PI high, so the core and IREF carry no current} 560 80 0 0 0.15 0.15 {}
T {VPRE BUFFER} 1160 220 0 0 0.3 0.3 {}
T {R2 370k and R5 330k: VPRE is 0.471 of the supply, 0.328 V at tt as the core gave it, and 0.311 V at ss where the preset switches have least gate drive; the core's own 0.341 V there left C1 1.55 us from an ideal source. The divider draws 1.0 uA} 1160 660 0 0 0.15 0.15 {}
T {N53 to N56 two SLVT fins each, R6 80k for 1.6 uA at tt: the amplifier that holds VPRE on TAP, within -1.1 to +3.9 mV over corner and temperature} 1160 680 0 0 0.15 0.15 {}
T {C1 20 fF: GATE settles within 20 ns of the supply ramp and VPRE does not ring at ff -40 C} 1160 700 0 0 0.15 0.15 {}
T {N12 160 SLVT fins at 18 uA (tt), half the density of N59: sources the preset current, and its leakage while PD is high holds VPRE at 0.197 V at ff 125 C as before. N59 two fins and N60 one fin at 0.21 uA fold the follower onto N61, two RVT fins, which sinks the charge PRESET brings back: C1 within 1% in 0.80 us at ss -40 C} 1160 720 0 0 0.15 0.15 {}
T {PD high: N52 and N57 open the divider and the amplifier, N58 pulls GATE low and N63, eight fins below N61, opens the sink, so VPRE floats} 1160 740 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1220 320 2 1 {name=N52 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1200 320 0 0 {name=l34 lab=PD}
C {lab_pin.sym} 1240 290 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1240 320 0 1 {name=l36 lab=VDD}
N 1240 350 1240 370 {lab=HEAD}
C {res.sym} 1240 400 0 0 {name=R2 value="\{370k*rscale\}"}
N 1240 430 1240 450 {lab=TAP}
N 1240 450 1240 470 {lab=TAP}
C {res.sym} 1240 500 0 0 {name=R5 value="\{330k*rscale\}"}
C {lab_pin.sym} 1240 530 0 1 {name=l37 lab=VSS}
N 1240 450 1320 450 {lab=TAP}
N 1320 450 1320 430 {lab=TAP}
N 1320 430 1360 430 {lab=TAP}
C {asap7/pfet.sym} 1420 320 2 0 {name=N53 model=pmos_slvt l=60n nfin=2}
C {lab_pin.sym} 1400 290 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1400 320 0 0 {name=l39 lab=VDD}
C {asap7/pfet.sym} 1480 320 2 1 {name=N54 model=pmos_slvt l=60n nfin=2}
C {lab_pin.sym} 1500 290 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1500 320 0 1 {name=l119 lab=VDD}
N 1440 320 1460 320 {lab=MIRROR}
N 1440 320 1440 370 {lab=MIRROR}
N 1400 350 1400 370 {lab=MIRROR}
N 1400 370 1440 370 {lab=MIRROR}
N 1400 370 1400 400 {lab=MIRROR}
C {asap7/nfet.sym} 1380 430 0 0 {name=N55 model=nmos_slvt l=60n nfin=2}
C {lab_pin.sym} 1400 430 0 1 {name=l120 lab=VSS}
C {asap7/nfet.sym} 1520 430 0 1 {name=N56 model=nmos_slvt l=60n nfin=2}
C {lab_pin.sym} 1500 430 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1540 430 0 1 {name=l122 lab=VPRE}
N 1500 350 1500 375 {lab=GATE}
N 1500 375 1500 400 {lab=GATE}
N 1500 375 1600 375 {lab=GATE}
N 1400 460 1400 480 {lab=TAIL}
N 1400 480 1450 480 {lab=TAIL}
N 1450 480 1500 480 {lab=TAIL}
N 1500 460 1500 480 {lab=TAIL}
N 1450 480 1450 500 {lab=TAIL}
C {res.sym} 1450 530 0 0 {name=R6 value="\{80k*rscale\}"}
C {asap7/nfet.sym} 1430 590 0 0 {name=N57 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1410 590 0 0 {name=l123 lab=PDB}
C {lab_pin.sym} 1450 620 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1450 590 0 1 {name=l125 lab=VSS}
N 1600 375 1600 390 {lab=GATE}
C {capa.sym} 1600 420 0 0 {name=C1 value="\{20f*cscale\}"}
C {lab_pin.sym} 1600 450 0 0 {name=l126 lab=VSS}
N 1600 375 1680 375 {lab=GATE}
N 1680 375 1680 390 {lab=GATE}
C {asap7/nfet.sym} 1660 420 0 0 {name=N58 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1640 420 0 0 {name=l127 lab=PD}
C {lab_pin.sym} 1680 450 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1680 420 0 1 {name=l129 lab=VSS}
N 1680 375 1780 375 {lab=GATE}
N 1780 375 1780 430 {lab=GATE}
N 1780 375 1900 375 {lab=GATE}
N 1900 375 1900 430 {lab=GATE}
C {asap7/nfet.sym} 1800 430 0 0 {name=N12 model=nmos_slvt l=60n nfin=160}
C {lab_pin.sym} 1820 400 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 1820 430 0 1 {name=l131 lab=VSS}
C {asap7/nfet.sym} 1920 430 0 0 {name=N59 model=nmos_slvt l=60n nfin=2}
C {lab_pin.sym} 1940 430 0 1 {name=l132 lab=VSS}
C {asap7/pfet.sym} 1920 330 2 1 {name=N60 model=pmos_slvt l=60n nfin=1}
C {lab_pin.sym} 1900 330 0 0 {name=l133 lab=PI}
C {lab_pin.sym} 1940 300 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 1940 330 0 1 {name=l135 lab=VDD}
N 1940 360 1940 380 {lab=SINK}
N 1940 380 1940 400 {lab=SINK}
N 1940 380 2040 380 {lab=SINK}
N 2040 380 2040 520 {lab=SINK}
N 1760 490 1820 490 {lab=VPRE}
N 1820 460 1820 490 {lab=VPRE}
N 1820 490 1940 490 {lab=VPRE}
N 1940 460 1940 490 {lab=VPRE}
N 1940 490 2000 490 {lab=VPRE}
C {lab_pin.sym} 1760 490 0 0 {name=l136 lab=VPRE}
C {asap7/nfet.sym} 2020 520 0 1 {name=N61 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2000 520 0 0 {name=l137 lab=VSS}
N 2000 550 2000 580 {lab=RETURN}
C {lab_pin.sym} 2000 565 0 0 {name=l138 lab=RETURN}
C {asap7/nfet.sym} 2020 610 0 1 {name=N63 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2040 610 0 1 {name=l139 lab=PDB}
C {lab_pin.sym} 2000 640 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 2000 610 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 1240 360 0 0 {name=l142 lab=HEAD}
C {lab_pin.sym} 1280 450 0 1 {name=l143 lab=TAP}
C {lab_pin.sym} 1420 370 0 1 {name=l144 lab=MIRROR}
C {lab_pin.sym} 1560 375 0 1 {name=l145 lab=GATE}
C {lab_pin.sym} 1450 490 0 1 {name=l146 lab=TAIL}
C {lab_pin.sym} 1450 560 0 1 {name=l147 lab=FOOT}
C {lab_pin.sym} 2040 450 0 1 {name=l148 lab=SINK}
T {RING CURRENT} 1200 -520 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1080 -300 2 1 {name=N14 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1100 -330 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1060 -300 0 0 {name=l42 lab=PDB}
C {lab_pin.sym} 1100 -300 0 1 {name=l43 lab=VDD}
N 1100 -270 1220 -270 {lab=VBP}
C {asap7/pfet.sym} 1240 -300 2 0 {name=N15 model=pmos_slvt l=60n nfin=15}
C {lab_pin.sym} 1220 -330 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1220 -300 0 0 {name=l45 lab=VDD}
N 1260 -300 1260 -270 {lab=VBP}
N 1260 -270 1220 -270 {lab=VBP}
N 1260 -300 1420 -300 {lab=VBP}
N 1420 -300 1420 -250 {lab=VBP}
N 1420 -250 1600 -250 {lab=VBP}
N 1600 -250 1600 -300 {lab=VBP}
N 1600 -300 1620 -300 {lab=VBP}
C {lab_pin.sym} 1340 -300 0 1 {name=l46 lab=VBP}
C {asap7/pfet.sym} 1440 -300 2 1 {name=N16 model=pmos_slvt l=60n nfin=15}
C {lab_pin.sym} 1460 -330 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1460 -300 0 1 {name=l48 lab=VDD}
C {asap7/pfet.sym} 1640 -300 2 1 {name=N17 model=pmos_slvt l=60n nfin=4}
C {lab_pin.sym} 1660 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1660 -300 0 1 {name=l50 lab=VDD}
N 1220 -270 1220 -230 {lab=VBP}
N 1220 -230 1220 -170 {lab=VBP}
N 1220 -230 1340 -230 {lab=VBP}
N 1340 -230 1900 -230 {lab=VBP}
N 1340 -230 1340 -170 {lab=VBP}
N 1900 -230 1900 -170 {lab=VBP}
C {asap7/nfet.sym} 1200 -140 0 0 {name=N18 model=nmos_rvt l=300n nfin=1}
C {lab_pin.sym} 1180 -140 0 0 {name=l51 lab=PDB}
C {lab_pin.sym} 1220 -110 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1220 -140 0 1 {name=l53 lab=VSS}
C {asap7/nfet.sym} 1320 -140 0 0 {name=N19 model=nmos_slvt l=60n nfin=16}
C {lab_pin.sym} 1300 -140 0 0 {name=l54 lab=VCTRL}
C {lab_pin.sym} 1340 -140 0 1 {name=l55 lab=VSS}
C {res.sym} 1340 -80 0 0 {name=R3 value="\{46k*rscale\}"}
C {asap7/nfet.sym} 1320 -20 0 0 {name=N20 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1300 -20 0 0 {name=l56 lab=PDB}
C {lab_pin.sym} 1340 10 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1340 -20 0 1 {name=l58 lab=VSS}
N 1460 -270 1460 -220 {lab=VBN}
N 1460 -220 1460 -170 {lab=VBN}
N 1460 -220 1520 -220 {lab=VBN}
C {lab_pin.sym} 1520 -220 0 1 {name=l59 lab=VBN}
C {asap7/nfet.sym} 1440 -140 0 0 {name=N21 model=nmos_rvt l=60n nfin=15}
N 1420 -140 1420 -170 {lab=VBN}
N 1420 -170 1460 -170 {lab=VBN}
C {lab_pin.sym} 1460 -110 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1460 -140 0 1 {name=l61 lab=VSS}
N 1460 -170 1560 -170 {lab=VBN}
C {asap7/nfet.sym} 1540 -140 0 0 {name=N22 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1520 -140 0 0 {name=l62 lab=PD}
C {lab_pin.sym} 1560 -110 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1560 -140 0 1 {name=l64 lab=VSS}
N 1660 -270 1660 -170 {lab=G1}
C {lab_pin.sym} 1660 -250 0 0 {name=l65 lab=G1}
C {asap7/nfet.sym} 1680 -140 0 1 {name=N23 model=nmos_slvt l=60n nfin=4}
N 1700 -140 1700 -170 {lab=G1}
N 1700 -170 1660 -170 {lab=G1}
N 1700 -140 1860 -140 {lab=G1}
C {lab_pin.sym} 1660 -140 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1660 -110 0 0 {name=l67 lab=VSS}
C {asap7/nfet.sym} 1880 -140 0 0 {name=N24 model=nmos_slvt l=60n nfin=64}
C {lab_pin.sym} 1900 -140 0 1 {name=l68 lab=VSS}
C {res.sym} 1900 -80 0 0 {name=R4 value="\{6.8k*rscale\}"}
C {asap7/nfet.sym} 1880 -20 0 0 {name=N25 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1860 -20 0 0 {name=l69 lab=PDB}
C {lab_pin.sym} 1900 10 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1900 -20 0 1 {name=l71 lab=VSS}
C {asap7/nfet.sym} 1760 -50 0 0 {name=N26 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1780 -80 0 1 {name=l72 lab=G1}
C {lab_pin.sym} 1740 -50 0 0 {name=l73 lab=PD}
C {lab_pin.sym} 1780 -20 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1780 -50 0 1 {name=l75 lab=VSS}
T {N15 SLVT 15 fins l=60n: the header diode, 1/12.8 of a ring header; VBP is 0.39 V or more at 0.665 V, so every sink below keeps 0.25 V or more} 1080 60 0 0 0.15 0.15 {}
T {N16 and N21 15 fins: the same current into the footer diode, 1/8.5 of a ring footer} 1080 80 0 0 0.15 0.15 {}
T {N17 4, N23 4 and N24 64 fins with R4 6.8k: a PTAT beta multiplier fed from VBP, about 40% of the ring current; the ring at a frozen band moves 3.2% (tt), 2.2% (ss) and 3.5% (ff) over -40 to 125 C} 1080 100 0 0 0.15 0.15 {}
T {N18 one RVT fin at l=300n with its gate at PDB: the supply-tracking share; the ring pushes -89, -55 and -115 %/V at a fixed current (tt, ss, ff) and +0.9, +11 and +3.8 %/V with it} 1080 120 0 0 0.15 0.15 {}
T {N19 16 SLVT fins with R3 46k: the VCTRL converter, fine range 17 to 22% over 0.20 to 0.45 V} 1080 140 0 0 0.15 0.15 {}
T {N14, N22, N26, N52, N63 and the switches below R1, R3, R4 and R6 open every branch while PD is high: the bias draws 18 nA at tt -40 C and 0.87 uA at ff 125 C} 1080 160 0 0 0.15 0.15 {}
T {PUMP REFERENCE} 2200 -560 0 0 0.3 0.3 {}
C {lab_pin.sym} 2120 -150 0 0 {name=l76 lab=PI}
N 2120 -150 2160 -150 {lab=PI}
N 2160 -150 2320 -150 {lab=PI}
N 2320 -150 2480 -150 {lab=PI}
N 2480 -150 2640 -150 {lab=PI}
N 2640 -150 2860 -150 {lab=PI}
N 2860 -150 3020 -150 {lab=PI}
N 3020 -150 3180 -150 {lab=PI}
N 3180 -150 3340 -150 {lab=PI}
C {lab_pin.sym} 2140 -180 0 0 {name=l77 lab=IREF}
N 2140 -180 2200 -180 {lab=IREF}
N 2200 -180 2360 -180 {lab=IREF}
N 2360 -180 2520 -180 {lab=IREF}
N 2520 -180 2680 -180 {lab=IREF}
N 2680 -180 2900 -180 {lab=IREF}
N 2900 -180 3060 -180 {lab=IREF}
N 3060 -180 3220 -180 {lab=IREF}
N 3220 -180 3380 -180 {lab=IREF}
C {asap7/pfet.sym} 2180 -250 2 1 {name=N27 model=pmos_slvt l=60n nfin=8}
C {lab_pin.sym} 2200 -280 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 2200 -250 0 1 {name=l79 lab=VDD}
N 2200 -220 2200 -180 {lab=IREF}
N 2160 -250 2160 -150 {lab=PI}
C {asap7/pfet.sym} 2340 -340 2 1 {name=N28 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2360 -370 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 2320 -340 0 0 {name=l81 lab=ICPB0}
C {lab_pin.sym} 2360 -340 0 1 {name=l82 lab=VDD}
N 2360 -310 2360 -280 {lab=SC0}
C {asap7/pfet.sym} 2340 -250 2 1 {name=N29 model=pmos_slvt l=60n nfin=1}
C {lab_pin.sym} 2360 -250 0 1 {name=l83 lab=VDD}
N 2360 -220 2360 -180 {lab=IREF}
N 2320 -250 2320 -150 {lab=PI}
C {asap7/pfet.sym} 2500 -340 2 1 {name=N30 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2520 -370 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 2480 -340 0 0 {name=l85 lab=ICPB1}
C {lab_pin.sym} 2520 -340 0 1 {name=l86 lab=VDD}
N 2520 -310 2520 -280 {lab=SC1}
C {asap7/pfet.sym} 2500 -250 2 1 {name=N31 model=pmos_slvt l=60n nfin=2}
C {lab_pin.sym} 2520 -250 0 1 {name=l87 lab=VDD}
N 2520 -220 2520 -180 {lab=IREF}
N 2480 -250 2480 -150 {lab=PI}
C {asap7/pfet.sym} 2660 -340 2 1 {name=N32 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2680 -370 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 2640 -340 0 0 {name=l89 lab=ICPB2}
C {lab_pin.sym} 2680 -340 0 1 {name=l90 lab=VDD}
N 2680 -310 2680 -280 {lab=SC2}
C {asap7/pfet.sym} 2660 -250 2 1 {name=N33 model=pmos_slvt l=60n nfin=4}
C {lab_pin.sym} 2680 -250 0 1 {name=l91 lab=VDD}
N 2680 -220 2680 -180 {lab=IREF}
N 2640 -250 2640 -150 {lab=PI}
C {asap7/pfet.sym} 2880 -460 2 1 {name=N34 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2900 -490 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 2860 -460 0 0 {name=l93 lab=FASTB}
C {lab_pin.sym} 2900 -460 0 1 {name=l94 lab=VDD}
N 2900 -430 2900 -400 {lab=SF}
N 2900 -400 3060 -400 {lab=SF}
N 3060 -400 3220 -400 {lab=SF}
N 3220 -400 3380 -400 {lab=SF}
N 2900 -400 2900 -280 {lab=SF}
C {lab_pin.sym} 2980 -400 0 1 {name=l95 lab=SF}
C {asap7/pfet.sym} 2880 -250 2 1 {name=N35 model=pmos_slvt l=60n nfin=28}
C {lab_pin.sym} 2900 -250 0 1 {name=l96 lab=VDD}
N 2900 -220 2900 -180 {lab=IREF}
N 2860 -250 2860 -150 {lab=PI}
C {asap7/pfet.sym} 3040 -340 2 1 {name=N36 model=pmos_rvt l=20n nfin=2}
N 3060 -400 3060 -370 {lab=SF}
C {lab_pin.sym} 3020 -340 0 0 {name=l97 lab=ICPB0}
C {lab_pin.sym} 3060 -340 0 1 {name=l98 lab=VDD}
N 3060 -310 3060 -280 {lab=SFC0}
C {asap7/pfet.sym} 3040 -250 2 1 {name=N37 model=pmos_slvt l=60n nfin=3}
C {lab_pin.sym} 3060 -250 0 1 {name=l99 lab=VDD}
N 3060 -220 3060 -180 {lab=IREF}
N 3020 -250 3020 -150 {lab=PI}
C {asap7/pfet.sym} 3200 -340 2 1 {name=N38 model=pmos_rvt l=20n nfin=2}
N 3220 -400 3220 -370 {lab=SF}
C {lab_pin.sym} 3180 -340 0 0 {name=l100 lab=ICPB1}
C {lab_pin.sym} 3220 -340 0 1 {name=l101 lab=VDD}
N 3220 -310 3220 -280 {lab=SFC1}
C {asap7/pfet.sym} 3200 -250 2 1 {name=N39 model=pmos_slvt l=60n nfin=7}
C {lab_pin.sym} 3220 -250 0 1 {name=l102 lab=VDD}
N 3220 -220 3220 -180 {lab=IREF}
N 3180 -250 3180 -150 {lab=PI}
C {asap7/pfet.sym} 3360 -340 2 1 {name=N40 model=pmos_rvt l=20n nfin=2}
N 3380 -400 3380 -370 {lab=SF}
C {lab_pin.sym} 3340 -340 0 0 {name=l103 lab=ICPB2}
C {lab_pin.sym} 3380 -340 0 1 {name=l104 lab=VDD}
N 3380 -310 3380 -280 {lab=SFC2}
C {asap7/pfet.sym} 3360 -250 2 1 {name=N41 model=pmos_slvt l=60n nfin=14}
C {lab_pin.sym} 3380 -250 0 1 {name=l105 lab=VDD}
N 3380 -220 3380 -180 {lab=IREF}
N 3340 -250 3340 -150 {lab=PI}
T {one fin of the PI mirror is 0.21 uA at tt: 8 fins always on and 1, 2 and 4 fins by ICP give 1.76, 1.97, 2.17, 2.39 and 2.56 uA for codes 0 to 4 (2.5 uA times N/24 aimed)} 2120 -100 0 0 0.15 0.15 {}
T {FAST: an 8-fin switch and 28 plus 3, 7 and 14 fins add three times as much again, 3.97 times at code 0 and 3.71 times at code 4 in all, into the pump's diode} 2120 -80 0 0 0.15 0.15 {}
T {CONTROL INVERTERS} 120 240 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 180 330 2 1 {name=N42 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 200 300 0 1 {name=lc0a lab=VDD}
C {lab_pin.sym} 200 330 0 1 {name=lc0b lab=VDD}
C {asap7/nfet.sym} 180 430 0 0 {name=N43 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 200 460 0 1 {name=lc0c lab=VSS}
C {lab_pin.sym} 200 430 0 1 {name=lc0d lab=VSS}
N 200 360 200 380 {lab=PDB}
N 200 380 200 400 {lab=PDB}
N 200 380 260 380 {lab=PDB}
C {lab_pin.sym} 260 380 0 1 {name=lc0e lab=PDB}
N 160 330 160 380 {lab=PD}
N 160 380 160 430 {lab=PD}
N 120 380 160 380 {lab=PD}
C {lab_pin.sym} 120 380 0 0 {name=lc0f lab=PD}
C {asap7/pfet.sym} 360 330 2 1 {name=N44 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 380 300 0 1 {name=lc1a lab=VDD}
C {lab_pin.sym} 380 330 0 1 {name=lc1b lab=VDD}
C {asap7/nfet.sym} 360 430 0 0 {name=N45 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 380 460 0 1 {name=lc1c lab=VSS}
C {lab_pin.sym} 380 430 0 1 {name=lc1d lab=VSS}
N 380 360 380 380 {lab=FASTB}
N 380 380 380 400 {lab=FASTB}
N 380 380 440 380 {lab=FASTB}
C {lab_pin.sym} 440 380 0 1 {name=lc1e lab=FASTB}
N 340 330 340 380 {lab=FAST}
N 340 380 340 430 {lab=FAST}
N 300 380 340 380 {lab=FAST}
C {lab_pin.sym} 300 380 0 0 {name=lc1f lab=FAST}
C {asap7/pfet.sym} 540 330 2 1 {name=N46 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 560 300 0 1 {name=lc2a lab=VDD}
C {lab_pin.sym} 560 330 0 1 {name=lc2b lab=VDD}
C {asap7/nfet.sym} 540 430 0 0 {name=N47 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 560 460 0 1 {name=lc2c lab=VSS}
C {lab_pin.sym} 560 430 0 1 {name=lc2d lab=VSS}
N 560 360 560 380 {lab=ICPB0}
N 560 380 560 400 {lab=ICPB0}
N 560 380 620 380 {lab=ICPB0}
C {lab_pin.sym} 620 380 0 1 {name=lc2e lab=ICPB0}
N 520 330 520 380 {lab=ICP0}
N 520 380 520 430 {lab=ICP0}
N 480 380 520 380 {lab=ICP0}
C {lab_pin.sym} 480 380 0 0 {name=lc2f lab=ICP0}
C {asap7/pfet.sym} 720 330 2 1 {name=N48 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 740 300 0 1 {name=lc3a lab=VDD}
C {lab_pin.sym} 740 330 0 1 {name=lc3b lab=VDD}
C {asap7/nfet.sym} 720 430 0 0 {name=N49 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 740 460 0 1 {name=lc3c lab=VSS}
C {lab_pin.sym} 740 430 0 1 {name=lc3d lab=VSS}
N 740 360 740 380 {lab=ICPB1}
N 740 380 740 400 {lab=ICPB1}
N 740 380 800 380 {lab=ICPB1}
C {lab_pin.sym} 800 380 0 1 {name=lc3e lab=ICPB1}
N 700 330 700 380 {lab=ICP1}
N 700 380 700 430 {lab=ICP1}
N 660 380 700 380 {lab=ICP1}
C {lab_pin.sym} 660 380 0 0 {name=lc3f lab=ICP1}
C {asap7/pfet.sym} 900 330 2 1 {name=N50 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 300 0 1 {name=lc4a lab=VDD}
C {lab_pin.sym} 920 330 0 1 {name=lc4b lab=VDD}
C {asap7/nfet.sym} 900 430 0 0 {name=N51 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 920 460 0 1 {name=lc4c lab=VSS}
C {lab_pin.sym} 920 430 0 1 {name=lc4d lab=VSS}
N 920 360 920 380 {lab=ICPB2}
N 920 380 920 400 {lab=ICPB2}
N 920 380 980 380 {lab=ICPB2}
C {lab_pin.sym} 980 380 0 1 {name=lc4e lab=ICPB2}
N 880 330 880 380 {lab=ICP2}
N 880 380 880 430 {lab=ICP2}
N 840 380 880 380 {lab=ICP2}
C {lab_pin.sym} 840 380 0 0 {name=lc4f lab=ICP2}
C {lab_pin.sym} 1900 -200 0 1 {name=l106 lab=VBP}
C {lab_pin.sym} 1340 -110 0 1 {name=l107 lab=SV}
C {lab_pin.sym} 1900 -110 0 1 {name=l108 lab=SQ}
C {lab_pin.sym} 200 -30 0 1 {name=l109 lab=RS}
C {lab_pin.sym} 1340 -50 0 1 {name=l111 lab=SW}
C {lab_pin.sym} 1900 -50 0 1 {name=l112 lab=SQW}
C {lab_pin.sym} 2360 -295 0 1 {name=l113 lab=SC0}
C {lab_pin.sym} 2520 -295 0 1 {name=l114 lab=SC1}
C {lab_pin.sym} 2680 -295 0 1 {name=l115 lab=SC2}
C {lab_pin.sym} 3060 -295 0 1 {name=l116 lab=SFC0}
C {lab_pin.sym} 3220 -295 0 1 {name=l117 lab=SFC1}
C {lab_pin.sym} 3380 -295 0 1 {name=l118 lab=SFC2}
