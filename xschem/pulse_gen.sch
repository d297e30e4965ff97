v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=INJ}
C {opin.sym} -400 -340 0 0 {name=p4 lab=PULSE}
C {opin.sym} -400 -320 0 0 {name=p5 lab=PREF}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VSS}
C {asap7/pfet.sym} 0 0 0 0 {name=N1p model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=REF}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=REFB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {REF buffer, 3 fins: one small load on the clock input} 60 -40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 0 0 0 {name=N1n model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=REF}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=REFB}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
C {asap7/pfet.sym} 1000 0 0 0 {name=N2p model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=REFB}
C {lab_pin.sym} 1020 -30 0 1 {name=l10 lab=REFI}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDD}
T {3 fins: REFI feeds the NAND3 and the PREF gate at the same instant} 1060 -40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 0 0 0 {name=N2n model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=REFB}
C {lab_pin.sym} 1520 -30 0 1 {name=l14 lab=REFI}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
C {asap7/pfet.sym} 0 250 0 0 {name=N3p model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} -20 250 0 0 {name=l17 lab=REFB}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=DELAY1}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=VDD}
T {delay chain in SLVT, the flavour with the smallest ss to ff delay ratio (1.94 against 2.2 for RVT)} 60 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 250 0 0 {name=N3n model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 480 250 0 0 {name=l21 lab=REFB}
C {lab_pin.sym} 520 220 0 1 {name=l22 lab=DELAY1}
C {lab_pin.sym} 520 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 250 0 1 {name=l24 lab=VSS}
C {asap7/pfet.sym} 1000 250 0 0 {name=N4p model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 980 250 0 0 {name=l25 lab=DELAY1}
C {lab_pin.sym} 1020 220 0 1 {name=l26 lab=DELAY2}
C {lab_pin.sym} 1020 280 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 250 0 1 {name=l28 lab=VDD}
T {l=40n: 4 stages at 40n set the pulse to 25.1 ps at tt without more inverters} 1060 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 250 0 0 {name=N4n model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1480 250 0 0 {name=l29 lab=DELAY1}
C {lab_pin.sym} 1520 220 0 1 {name=l30 lab=DELAY2}
C {lab_pin.sym} 1520 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l32 lab=VSS}
C {asap7/pfet.sym} 0 500 0 0 {name=N5p model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=DELAY2}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=DELAY3}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=VDD}
T {l=40n, as N4} 60 460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 500 0 0 {name=N5n model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 480 500 0 0 {name=l37 lab=DELAY2}
C {lab_pin.sym} 520 470 0 1 {name=l38 lab=DELAY3}
C {lab_pin.sym} 520 530 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 500 0 1 {name=l40 lab=VSS}
C {asap7/pfet.sym} 1000 500 0 0 {name=N6p model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 980 500 0 0 {name=l41 lab=DELAY3}
C {lab_pin.sym} 1020 470 0 1 {name=l42 lab=DELAY4}
C {lab_pin.sym} 1020 530 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 500 0 1 {name=l44 lab=VDD}
T {l=40n, as N4} 1060 460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 500 0 0 {name=N6n model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1480 500 0 0 {name=l45 lab=DELAY3}
C {lab_pin.sym} 1520 470 0 1 {name=l46 lab=DELAY4}
C {lab_pin.sym} 1520 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l48 lab=VSS}
C {asap7/pfet.sym} 0 750 0 0 {name=N13p model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} -20 750 0 0 {name=l49 lab=DELAY4}
C {lab_pin.sym} 20 720 0 1 {name=l50 lab=DELAY5}
C {lab_pin.sym} 20 780 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=VDD}
T {l=40n, as N4} 60 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 750 0 0 {name=N13n model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 480 750 0 0 {name=l53 lab=DELAY4}
C {lab_pin.sym} 520 720 0 1 {name=l54 lab=DELAY5}
C {lab_pin.sym} 520 780 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 750 0 1 {name=l56 lab=VSS}
C {asap7/pfet.sym} 1000 750 0 0 {name=N14p model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 980 750 0 0 {name=l57 lab=DELAY5}
C {lab_pin.sym} 1020 720 0 1 {name=l58 lab=DELAY6}
C {lab_pin.sym} 1020 780 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1020 750 0 1 {name=l60 lab=VDD}
T {3 fins} 1060 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 750 0 0 {name=N14n model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1480 750 0 0 {name=l61 lab=DELAY5}
C {lab_pin.sym} 1520 720 0 1 {name=l62 lab=DELAY6}
C {lab_pin.sym} 1520 780 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l64 lab=VSS}
C {asap7/pfet.sym} 0 1000 0 0 {name=N15p model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} -20 1000 0 0 {name=l65 lab=DELAY6}
C {lab_pin.sym} 20 970 0 1 {name=l66 lab=DELAY7}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=VDD}
T {3 fins} 60 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 1000 0 0 {name=N15n model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 480 1000 0 0 {name=l69 lab=DELAY6}
C {lab_pin.sym} 520 970 0 1 {name=l70 lab=DELAY7}
C {lab_pin.sym} 520 1030 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 520 1000 0 1 {name=l72 lab=VSS}
C {asap7/pfet.sym} 1000 1000 0 0 {name=N16p model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 980 1000 0 0 {name=l73 lab=DELAY7}
C {lab_pin.sym} 1020 970 0 1 {name=l74 lab=DELAYB}
C {lab_pin.sym} 1020 1030 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1020 1000 0 1 {name=l76 lab=VDD}
T {3 fins, last of 8 inverters: pulse 25.1 ps tt, 34.5 ss, 19.3 ff} 1060 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 1000 0 0 {name=N16n model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1480 1000 0 0 {name=l77 lab=DELAY7}
C {lab_pin.sym} 1520 970 0 1 {name=l78 lab=DELAYB}
C {lab_pin.sym} 1520 1030 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l80 lab=VSS}
C {asap7/pfet.sym} 0 1250 0 0 {name=N7p1 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} -20 1250 0 0 {name=l81 lab=REFI}
C {lab_pin.sym} 20 1220 0 1 {name=l82 lab=PULSEB}
C {lab_pin.sym} 20 1280 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 1250 0 1 {name=l84 lab=VDD}
T {4 fins, REFI next to the output: PULSEB falls fully within the pulse at ss} 60 1210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 1250 0 0 {name=N7p2 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 480 1250 0 0 {name=l85 lab=DELAYB}
C {lab_pin.sym} 520 1220 0 1 {name=l86 lab=PULSEB}
C {lab_pin.sym} 520 1280 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 520 1250 0 1 {name=l88 lab=VDD}
C {asap7/pfet.sym} 1000 1250 0 0 {name=N7p3 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 980 1250 0 0 {name=l89 lab=INJ}
C {lab_pin.sym} 1020 1220 0 1 {name=l90 lab=PULSEB}
C {lab_pin.sym} 1020 1280 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1020 1250 0 1 {name=l92 lab=VDD}
C {asap7/nfet.sym} 1500 1250 0 0 {name=N7n1 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1480 1250 0 0 {name=l93 lab=REFI}
C {lab_pin.sym} 1520 1220 0 1 {name=l94 lab=PULSEB}
C {lab_pin.sym} 1520 1280 0 1 {name=l95 lab=PULSEB_STACK1}
C {lab_pin.sym} 1520 1250 0 1 {name=l96 lab=VSS}
C {asap7/nfet.sym} 0 1500 0 0 {name=N7n2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} -20 1500 0 0 {name=l97 lab=DELAYB}
C {lab_pin.sym} 20 1470 0 1 {name=l98 lab=PULSEB_STACK1}
C {lab_pin.sym} 20 1530 0 1 {name=l99 lab=PULSEB_STACK2}
C {lab_pin.sym} 20 1500 0 1 {name=l100 lab=VSS}
C {asap7/nfet.sym} 500 1500 0 0 {name=N7n3 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 480 1500 0 0 {name=l101 lab=INJ}
C {lab_pin.sym} 520 1470 0 1 {name=l102 lab=PULSEB_STACK2}
C {lab_pin.sym} 520 1530 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 520 1500 0 1 {name=l104 lab=VSS}
C {asap7/pfet.sym} 1000 1500 0 0 {name=N8p model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 980 1500 0 0 {name=l105 lab=PULSEB}
C {lab_pin.sym} 1020 1470 0 1 {name=l106 lab=PULSE}
C {lab_pin.sym} 1020 1530 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1020 1500 0 1 {name=l108 lab=VDD}
T {4 fins: PULSE edges 14 and 10 ps at tt, 22 and 15 ps at ss, peak 0.657 V at ss into nfin=8 plus 1 fF} 1060 1460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 1500 0 0 {name=N8n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1480 1500 0 0 {name=l109 lab=PULSEB}
C {lab_pin.sym} 1520 1470 0 1 {name=l110 lab=PULSE}
C {lab_pin.sym} 1520 1530 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l112 lab=VSS}
C {asap7/pfet.sym} 0 1750 0 0 {name=N9p1 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} -20 1750 0 0 {name=l113 lab=REFI}
C {lab_pin.sym} 20 1720 0 1 {name=l114 lab=GATED}
C {lab_pin.sym} 20 1780 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 20 1750 0 1 {name=l116 lab=VDD}
T {3 fins, PREF path from the same REFI edge} 60 1710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 1750 0 0 {name=N9p2 model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 480 1750 0 0 {name=l117 lab=EN}
C {lab_pin.sym} 520 1720 0 1 {name=l118 lab=GATED}
C {lab_pin.sym} 520 1780 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 520 1750 0 1 {name=l120 lab=VDD}
C {asap7/nfet.sym} 1000 1750 0 0 {name=N9n1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 980 1750 0 0 {name=l121 lab=REFI}
C {lab_pin.sym} 1020 1720 0 1 {name=l122 lab=GATED}
C {lab_pin.sym} 1020 1780 0 1 {name=l123 lab=GATED_STACK1}
C {lab_pin.sym} 1020 1750 0 1 {name=l124 lab=VSS}
C {asap7/nfet.sym} 1500 1750 0 0 {name=N9n2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1480 1750 0 0 {name=l125 lab=EN}
C {lab_pin.sym} 1520 1720 0 1 {name=l126 lab=GATED_STACK1}
C {lab_pin.sym} 1520 1780 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1520 1750 0 1 {name=l128 lab=VSS}
C {asap7/pfet.sym} 0 2000 0 0 {name=N10p model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} -20 2000 0 0 {name=l129 lab=GATED}
C {lab_pin.sym} 20 1970 0 1 {name=l130 lab=PREF1}
C {lab_pin.sym} 20 2030 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l132 lab=VDD}
T {3 fins} 60 1960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 2000 0 0 {name=N10n model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 480 2000 0 0 {name=l133 lab=GATED}
C {lab_pin.sym} 520 1970 0 1 {name=l134 lab=PREF1}
C {lab_pin.sym} 520 2030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 520 2000 0 1 {name=l136 lab=VSS}
C {asap7/pfet.sym} 1000 2000 0 0 {name=N11p model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 980 2000 0 0 {name=l137 lab=PREF1}
C {lab_pin.sym} 1020 1970 0 1 {name=l138 lab=PREF2}
C {lab_pin.sym} 1020 2030 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1020 2000 0 1 {name=l140 lab=VDD}
T {3 fins} 1060 1960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 2000 0 0 {name=N11n model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1480 2000 0 0 {name=l141 lab=PREF1}
C {lab_pin.sym} 1520 1970 0 1 {name=l142 lab=PREF2}
C {lab_pin.sym} 1520 2030 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1520 2000 0 1 {name=l144 lab=VSS}
C {asap7/pfet.sym} 0 2250 0 0 {name=N12p model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} -20 2250 0 0 {name=l145 lab=PREF2}
C {lab_pin.sym} 20 2220 0 1 {name=l146 lab=PREF}
C {lab_pin.sym} 20 2280 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 20 2250 0 1 {name=l148 lab=VDD}
T {trim stage, 2 fins: PREF 3.4 ps after PULSE rise at tt with a fast edge; 1 fin at l=32n put PREF mid-pulse but left the loop balance 12 ps late of PREF} 60 2210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 2250 0 0 {name=N12n model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 480 2250 0 0 {name=l149 lab=PREF2}
C {lab_pin.sym} 520 2220 0 1 {name=l150 lab=PREF}
C {lab_pin.sym} 520 2280 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 520 2250 0 1 {name=l152 lab=VSS}
T {Generated by tools/schematics/pump_cells.py from pulse_gen.spec} -400 -800 0 0 0.3 0.3 {}
