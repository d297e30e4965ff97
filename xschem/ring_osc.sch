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
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=60n nfin=192}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=XP1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {nfin=192 l=60n, twice the inverter: light starving, ring 0.30 mW at 6 GHz tt} 45 -15 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 160 0 0 {name=N2 model=pmos_rvt l=60n nfin=96}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=B}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=XP1}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {nfin=96 l=60n: long for flicker, band 31 still above 7 GHz at ss} 45 145 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 320 0 0 {name=N3 model=nmos_rvt l=60n nfin=64}
C {lab_pin.sym} -20 320 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=B}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=XN1}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
T {nfin=64 l=60n: PMOS gives about half the NMOS current per fin} 45 305 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 480 0 0 {name=N4 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} -20 480 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 20 450 0 1 {name=l14 lab=XN1}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=XE1}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
T {nfin=128 l=20n, gate tied high: same stack in every stage} 45 465 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 640 0 0 {name=N5 model=nmos_rvt l=60n nfin=128}
C {lab_pin.sym} -20 640 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 20 610 0 1 {name=l18 lab=XE1}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=VSS}
T {nfin=128 l=60n: 8.5 times the VBN diode of the bias} 45 625 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 800 0 0 {name=N6 model=pmos_rvt l=60n nfin=192}
C {lab_pin.sym} -20 800 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 20 770 0 1 {name=l22 lab=XP2}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=VDD}
C {asap7/pfet.sym} 0 960 0 0 {name=N7 model=pmos_rvt l=60n nfin=96}
C {lab_pin.sym} -20 960 0 0 {name=l25 lab=B}
C {lab_pin.sym} 20 930 0 1 {name=l26 lab=C}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=XP2}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=VDD}
C {asap7/nfet.sym} 0 1120 0 0 {name=N8 model=nmos_rvt l=60n nfin=64}
C {lab_pin.sym} -20 1120 0 0 {name=l29 lab=B}
C {lab_pin.sym} 20 1090 0 1 {name=l30 lab=C}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=XN2}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=VSS}
C {asap7/nfet.sym} 260 0 0 0 {name=N9 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 240 0 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 280 -30 0 1 {name=l34 lab=XN2}
C {lab_pin.sym} 280 30 0 1 {name=l35 lab=XE2}
C {lab_pin.sym} 280 0 0 1 {name=l36 lab=VSS}
C {asap7/nfet.sym} 260 160 0 0 {name=N10 model=nmos_rvt l=60n nfin=128}
C {lab_pin.sym} 240 160 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 280 130 0 1 {name=l38 lab=XE2}
C {lab_pin.sym} 280 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 280 160 0 1 {name=l40 lab=VSS}
C {asap7/pfet.sym} 260 320 0 0 {name=N11 model=pmos_rvt l=60n nfin=192}
C {lab_pin.sym} 240 320 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 280 290 0 1 {name=l42 lab=XP3}
C {lab_pin.sym} 280 350 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 280 320 0 1 {name=l44 lab=VDD}
C {asap7/pfet.sym} 260 480 0 0 {name=N12 model=pmos_rvt l=60n nfin=96}
C {lab_pin.sym} 240 480 0 0 {name=l45 lab=C}
C {lab_pin.sym} 280 450 0 1 {name=l46 lab=A}
C {lab_pin.sym} 280 510 0 1 {name=l47 lab=XP3}
C {lab_pin.sym} 280 480 0 1 {name=l48 lab=VDD}
C {asap7/nfet.sym} 260 640 0 0 {name=N13 model=nmos_rvt l=60n nfin=64}
C {lab_pin.sym} 240 640 0 0 {name=l49 lab=C}
C {lab_pin.sym} 280 610 0 1 {name=l50 lab=A}
C {lab_pin.sym} 280 670 0 1 {name=l51 lab=XN3}
C {lab_pin.sym} 280 640 0 1 {name=l52 lab=VSS}
C {asap7/nfet.sym} 260 800 0 0 {name=N14 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 240 800 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 280 770 0 1 {name=l54 lab=XN3}
C {lab_pin.sym} 280 830 0 1 {name=l55 lab=XE3}
C {lab_pin.sym} 280 800 0 1 {name=l56 lab=VSS}
T {nfin=128 l=20n: EN low opens this stack so A stays high} 305 785 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 960 0 0 {name=N15 model=nmos_rvt l=60n nfin=128}
C {lab_pin.sym} 240 960 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 280 930 0 1 {name=l58 lab=XE3}
C {lab_pin.sym} 280 990 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 280 960 0 1 {name=l60 lab=VSS}
C {capa.sym} 260 1120 0 0 {name=C1 value="\{1.35f*cscale\}"}
C {lab_pin.sym} 260 1090 0 1 {name=l61 lab=A}
C {lab_pin.sym} 260 1150 0 1 {name=l62 lab=SA0}
T {1.35f unit: band 0 under 3.8 GHz at ff, band 31 above 6.3 GHz at ss} 290 1105 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 520 0 0 0 {name=N16 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 500 0 0 0 {name=l63 lab=BANDB0}
C {lab_pin.sym} 540 -30 0 1 {name=l64 lab=SA0}
C {lab_pin.sym} 540 30 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l66 lab=VSS}
T {2 fins a unit: on-resistance times capacitance about 4 ps} 565 -15 0 0 0.15 0.15 {}
C {res.sym} 520 160 0 0 {name=R1 value="\{250k*rscale\}"}
C {lab_pin.sym} 520 130 0 1 {name=l67 lab=SA0}
C {lab_pin.sym} 520 190 0 1 {name=l68 lab=BAND0}
T {250k over weight: holds an open plate near BAND high against switch leakage, frequency settled by cycle 2} 550 145 0 0 0.15 0.15 {}
C {capa.sym} 520 320 0 0 {name=C2 value="\{2.7f*cscale\}"}
C {lab_pin.sym} 520 290 0 1 {name=l69 lab=A}
C {lab_pin.sym} 520 350 0 1 {name=l70 lab=SA1}
C {asap7/nfet.sym} 520 480 0 0 {name=N17 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 500 480 0 0 {name=l71 lab=BANDB1}
C {lab_pin.sym} 540 450 0 1 {name=l72 lab=SA1}
C {lab_pin.sym} 540 510 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 540 480 0 1 {name=l74 lab=VSS}
C {res.sym} 520 640 0 0 {name=R2 value="\{125k*rscale\}"}
C {lab_pin.sym} 520 610 0 1 {name=l75 lab=SA1}
C {lab_pin.sym} 520 670 0 1 {name=l76 lab=BAND1}
C {capa.sym} 520 800 0 0 {name=C3 value="\{5.4f*cscale\}"}
C {lab_pin.sym} 520 770 0 1 {name=l77 lab=A}
C {lab_pin.sym} 520 830 0 1 {name=l78 lab=SA2}
C {asap7/nfet.sym} 520 960 0 0 {name=N18 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 500 960 0 0 {name=l79 lab=BANDB2}
C {lab_pin.sym} 540 930 0 1 {name=l80 lab=SA2}
C {lab_pin.sym} 540 990 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 540 960 0 1 {name=l82 lab=VSS}
C {res.sym} 520 1120 0 0 {name=R3 value="\{62.5k*rscale\}"}
C {lab_pin.sym} 520 1090 0 1 {name=l83 lab=SA2}
C {lab_pin.sym} 520 1150 0 1 {name=l84 lab=BAND2}
C {capa.sym} 780 0 0 0 {name=C4 value="\{10.8f*cscale\}"}
C {lab_pin.sym} 780 -30 0 1 {name=l85 lab=A}
C {lab_pin.sym} 780 30 0 1 {name=l86 lab=SA3}
C {asap7/nfet.sym} 780 160 0 0 {name=N19 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 760 160 0 0 {name=l87 lab=BANDB3}
C {lab_pin.sym} 800 130 0 1 {name=l88 lab=SA3}
C {lab_pin.sym} 800 190 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 800 160 0 1 {name=l90 lab=VSS}
C {res.sym} 780 320 0 0 {name=R4 value="\{31.25k*rscale\}"}
C {lab_pin.sym} 780 290 0 1 {name=l91 lab=SA3}
C {lab_pin.sym} 780 350 0 1 {name=l92 lab=BAND3}
C {capa.sym} 780 480 0 0 {name=C5 value="\{21.6f*cscale\}"}
C {lab_pin.sym} 780 450 0 1 {name=l93 lab=A}
C {lab_pin.sym} 780 510 0 1 {name=l94 lab=SA4}
C {asap7/nfet.sym} 780 640 0 0 {name=N20 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 760 640 0 0 {name=l95 lab=BANDB4}
C {lab_pin.sym} 800 610 0 1 {name=l96 lab=SA4}
C {lab_pin.sym} 800 670 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 800 640 0 1 {name=l98 lab=VSS}
C {res.sym} 780 800 0 0 {name=R5 value="\{15.625k*rscale\}"}
C {lab_pin.sym} 780 770 0 1 {name=l99 lab=SA4}
C {lab_pin.sym} 780 830 0 1 {name=l100 lab=BAND4}
C {capa.sym} 780 960 0 0 {name=C6 value="\{1.35f*cscale\}"}
C {lab_pin.sym} 780 930 0 1 {name=l101 lab=B}
C {lab_pin.sym} 780 990 0 1 {name=l102 lab=SB0}
C {asap7/nfet.sym} 780 1120 0 0 {name=N21 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 760 1120 0 0 {name=l103 lab=BANDB0}
C {lab_pin.sym} 800 1090 0 1 {name=l104 lab=SB0}
C {lab_pin.sym} 800 1150 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 800 1120 0 1 {name=l106 lab=VSS}
C {res.sym} 1040 0 0 0 {name=R6 value="\{250k*rscale\}"}
C {lab_pin.sym} 1040 -30 0 1 {name=l107 lab=SB0}
C {lab_pin.sym} 1040 30 0 1 {name=l108 lab=BAND0}
C {capa.sym} 1040 160 0 0 {name=C7 value="\{2.7f*cscale\}"}
C {lab_pin.sym} 1040 130 0 1 {name=l109 lab=B}
C {lab_pin.sym} 1040 190 0 1 {name=l110 lab=SB1}
C {asap7/nfet.sym} 1040 320 0 0 {name=N22 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1020 320 0 0 {name=l111 lab=BANDB1}
C {lab_pin.sym} 1060 290 0 1 {name=l112 lab=SB1}
C {lab_pin.sym} 1060 350 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1060 320 0 1 {name=l114 lab=VSS}
C {res.sym} 1040 480 0 0 {name=R7 value="\{125k*rscale\}"}
C {lab_pin.sym} 1040 450 0 1 {name=l115 lab=SB1}
C {lab_pin.sym} 1040 510 0 1 {name=l116 lab=BAND1}
C {capa.sym} 1040 640 0 0 {name=C8 value="\{5.4f*cscale\}"}
C {lab_pin.sym} 1040 610 0 1 {name=l117 lab=B}
C {lab_pin.sym} 1040 670 0 1 {name=l118 lab=SB2}
C {asap7/nfet.sym} 1040 800 0 0 {name=N23 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1020 800 0 0 {name=l119 lab=BANDB2}
C {lab_pin.sym} 1060 770 0 1 {name=l120 lab=SB2}
C {lab_pin.sym} 1060 830 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 1060 800 0 1 {name=l122 lab=VSS}
C {res.sym} 1040 960 0 0 {name=R8 value="\{62.5k*rscale\}"}
C {lab_pin.sym} 1040 930 0 1 {name=l123 lab=SB2}
C {lab_pin.sym} 1040 990 0 1 {name=l124 lab=BAND2}
C {capa.sym} 1040 1120 0 0 {name=C9 value="\{10.8f*cscale\}"}
C {lab_pin.sym} 1040 1090 0 1 {name=l125 lab=B}
C {lab_pin.sym} 1040 1150 0 1 {name=l126 lab=SB3}
C {asap7/nfet.sym} 1300 0 0 0 {name=N24 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1280 0 0 0 {name=l127 lab=BANDB3}
C {lab_pin.sym} 1320 -30 0 1 {name=l128 lab=SB3}
C {lab_pin.sym} 1320 30 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l130 lab=VSS}
C {res.sym} 1300 160 0 0 {name=R9 value="\{31.25k*rscale\}"}
C {lab_pin.sym} 1300 130 0 1 {name=l131 lab=SB3}
C {lab_pin.sym} 1300 190 0 1 {name=l132 lab=BAND3}
C {capa.sym} 1300 320 0 0 {name=C10 value="\{21.6f*cscale\}"}
C {lab_pin.sym} 1300 290 0 1 {name=l133 lab=B}
C {lab_pin.sym} 1300 350 0 1 {name=l134 lab=SB4}
C {asap7/nfet.sym} 1300 480 0 0 {name=N25 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1280 480 0 0 {name=l135 lab=BANDB4}
C {lab_pin.sym} 1320 450 0 1 {name=l136 lab=SB4}
C {lab_pin.sym} 1320 510 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1320 480 0 1 {name=l138 lab=VSS}
C {res.sym} 1300 640 0 0 {name=R10 value="\{15.625k*rscale\}"}
C {lab_pin.sym} 1300 610 0 1 {name=l139 lab=SB4}
C {lab_pin.sym} 1300 670 0 1 {name=l140 lab=BAND4}
C {capa.sym} 1300 800 0 0 {name=C11 value="\{1.35f*cscale\}"}
C {lab_pin.sym} 1300 770 0 1 {name=l141 lab=C}
C {lab_pin.sym} 1300 830 0 1 {name=l142 lab=SC0}
C {asap7/nfet.sym} 1300 960 0 0 {name=N26 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1280 960 0 0 {name=l143 lab=BANDB0}
C {lab_pin.sym} 1320 930 0 1 {name=l144 lab=SC0}
C {lab_pin.sym} 1320 990 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1320 960 0 1 {name=l146 lab=VSS}
C {res.sym} 1300 1120 0 0 {name=R11 value="\{250k*rscale\}"}
C {lab_pin.sym} 1300 1090 0 1 {name=l147 lab=SC0}
C {lab_pin.sym} 1300 1150 0 1 {name=l148 lab=BAND0}
C {capa.sym} 1560 0 0 0 {name=C12 value="\{2.7f*cscale\}"}
C {lab_pin.sym} 1560 -30 0 1 {name=l149 lab=C}
C {lab_pin.sym} 1560 30 0 1 {name=l150 lab=SC1}
C {asap7/nfet.sym} 1560 160 0 0 {name=N27 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1540 160 0 0 {name=l151 lab=BANDB1}
C {lab_pin.sym} 1580 130 0 1 {name=l152 lab=SC1}
C {lab_pin.sym} 1580 190 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1580 160 0 1 {name=l154 lab=VSS}
C {res.sym} 1560 320 0 0 {name=R12 value="\{125k*rscale\}"}
C {lab_pin.sym} 1560 290 0 1 {name=l155 lab=SC1}
C {lab_pin.sym} 1560 350 0 1 {name=l156 lab=BAND1}
C {capa.sym} 1560 480 0 0 {name=C13 value="\{5.4f*cscale\}"}
C {lab_pin.sym} 1560 450 0 1 {name=l157 lab=C}
C {lab_pin.sym} 1560 510 0 1 {name=l158 lab=SC2}
C {asap7/nfet.sym} 1560 640 0 0 {name=N28 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1540 640 0 0 {name=l159 lab=BANDB2}
C {lab_pin.sym} 1580 610 0 1 {name=l160 lab=SC2}
C {lab_pin.sym} 1580 670 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 1580 640 0 1 {name=l162 lab=VSS}
C {res.sym} 1560 800 0 0 {name=R13 value="\{62.5k*rscale\}"}
C {lab_pin.sym} 1560 770 0 1 {name=l163 lab=SC2}
C {lab_pin.sym} 1560 830 0 1 {name=l164 lab=BAND2}
C {capa.sym} 1560 960 0 0 {name=C14 value="\{10.8f*cscale\}"}
C {lab_pin.sym} 1560 930 0 1 {name=l165 lab=C}
C {lab_pin.sym} 1560 990 0 1 {name=l166 lab=SC3}
C {asap7/nfet.sym} 1560 1120 0 0 {name=N29 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1540 1120 0 0 {name=l167 lab=BANDB3}
C {lab_pin.sym} 1580 1090 0 1 {name=l168 lab=SC3}
C {lab_pin.sym} 1580 1150 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1580 1120 0 1 {name=l170 lab=VSS}
C {res.sym} 1820 0 0 0 {name=R14 value="\{31.25k*rscale\}"}
C {lab_pin.sym} 1820 -30 0 1 {name=l171 lab=SC3}
C {lab_pin.sym} 1820 30 0 1 {name=l172 lab=BAND3}
C {capa.sym} 1820 160 0 0 {name=C15 value="\{21.6f*cscale\}"}
C {lab_pin.sym} 1820 130 0 1 {name=l173 lab=C}
C {lab_pin.sym} 1820 190 0 1 {name=l174 lab=SC4}
C {asap7/nfet.sym} 1820 320 0 0 {name=N30 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1800 320 0 0 {name=l175 lab=BANDB4}
C {lab_pin.sym} 1840 290 0 1 {name=l176 lab=SC4}
C {lab_pin.sym} 1840 350 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1840 320 0 1 {name=l178 lab=VSS}
C {res.sym} 1820 480 0 0 {name=R15 value="\{15.625k*rscale\}"}
C {lab_pin.sym} 1820 450 0 1 {name=l179 lab=SC4}
C {lab_pin.sym} 1820 510 0 1 {name=l180 lab=BAND4}
C {asap7/pfet.sym} 1820 640 0 0 {name=N31 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1800 640 0 0 {name=l181 lab=BAND0}
C {lab_pin.sym} 1840 610 0 1 {name=l182 lab=BANDB0}
C {lab_pin.sym} 1840 670 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 1840 640 0 1 {name=l184 lab=VDD}
T {kit-size inverters: static band lines} 1865 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1820 800 0 0 {name=N32 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1800 800 0 0 {name=l185 lab=BAND0}
C {lab_pin.sym} 1840 770 0 1 {name=l186 lab=BANDB0}
C {lab_pin.sym} 1840 830 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1840 800 0 1 {name=l188 lab=VSS}
C {asap7/pfet.sym} 1820 960 0 0 {name=N33 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1800 960 0 0 {name=l189 lab=BAND1}
C {lab_pin.sym} 1840 930 0 1 {name=l190 lab=BANDB1}
C {lab_pin.sym} 1840 990 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 1840 960 0 1 {name=l192 lab=VDD}
C {asap7/nfet.sym} 1820 1120 0 0 {name=N34 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1800 1120 0 0 {name=l193 lab=BAND1}
C {lab_pin.sym} 1840 1090 0 1 {name=l194 lab=BANDB1}
C {lab_pin.sym} 1840 1150 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1840 1120 0 1 {name=l196 lab=VSS}
C {asap7/pfet.sym} 2080 0 0 0 {name=N35 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2060 0 0 0 {name=l197 lab=BAND2}
C {lab_pin.sym} 2100 -30 0 1 {name=l198 lab=BANDB2}
C {lab_pin.sym} 2100 30 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 2100 0 0 1 {name=l200 lab=VDD}
C {asap7/nfet.sym} 2080 160 0 0 {name=N36 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2060 160 0 0 {name=l201 lab=BAND2}
C {lab_pin.sym} 2100 130 0 1 {name=l202 lab=BANDB2}
C {lab_pin.sym} 2100 190 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2100 160 0 1 {name=l204 lab=VSS}
C {asap7/pfet.sym} 2080 320 0 0 {name=N37 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2060 320 0 0 {name=l205 lab=BAND3}
C {lab_pin.sym} 2100 290 0 1 {name=l206 lab=BANDB3}
C {lab_pin.sym} 2100 350 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 2100 320 0 1 {name=l208 lab=VDD}
C {asap7/nfet.sym} 2080 480 0 0 {name=N38 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2060 480 0 0 {name=l209 lab=BAND3}
C {lab_pin.sym} 2100 450 0 1 {name=l210 lab=BANDB3}
C {lab_pin.sym} 2100 510 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2100 480 0 1 {name=l212 lab=VSS}
C {asap7/pfet.sym} 2080 640 0 0 {name=N39 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2060 640 0 0 {name=l213 lab=BAND4}
C {lab_pin.sym} 2100 610 0 1 {name=l214 lab=BANDB4}
C {lab_pin.sym} 2100 670 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 2100 640 0 1 {name=l216 lab=VDD}
C {asap7/nfet.sym} 2080 800 0 0 {name=N40 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2060 800 0 0 {name=l217 lab=BAND4}
C {lab_pin.sym} 2100 770 0 1 {name=l218 lab=BANDB4}
C {lab_pin.sym} 2100 830 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2100 800 0 1 {name=l220 lab=VSS}
C {asap7/pfet.sym} 2080 960 0 0 {name=N41 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2060 960 0 0 {name=l221 lab=EN}
C {lab_pin.sym} 2100 930 0 1 {name=l222 lab=A}
C {lab_pin.sym} 2100 990 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 2100 960 0 1 {name=l224 lab=VDD}
T {nfin=4: holds A high while EN is low, NODE rises first after release} 2125 945 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2080 1120 0 0 {name=N42 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2060 1120 0 0 {name=l225 lab=PULSE}
C {lab_pin.sym} 2100 1090 0 1 {name=l226 lab=A}
C {lab_pin.sym} 2100 1150 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 2100 1120 0 1 {name=l228 lab=VSS}
T {nfin=8: beta 0.40 at tt and 0.49 at ff at 6 GHz} 2125 1105 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2340 0 0 0 {name=N43 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 2320 0 0 0 {name=l229 lab=A}
C {lab_pin.sym} 2360 -30 0 1 {name=l230 lab=TA1}
C {lab_pin.sym} 2360 30 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 2360 0 0 1 {name=l232 lab=VDD}
T {nfin=4/6: light first stage on the ring node} 2385 -15 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2340 160 0 0 {name=N44 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2320 160 0 0 {name=l233 lab=A}
C {lab_pin.sym} 2360 130 0 1 {name=l234 lab=TA1}
C {lab_pin.sym} 2360 190 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 2360 160 0 1 {name=l236 lab=VSS}
C {asap7/pfet.sym} 2340 320 0 0 {name=N45 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 2320 320 0 0 {name=l237 lab=TA1}
C {lab_pin.sym} 2360 290 0 1 {name=l238 lab=TA2}
C {lab_pin.sym} 2360 350 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 2360 320 0 1 {name=l240 lab=VDD}
T {nfin=8/12: taper of 2} 2385 305 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2340 480 0 0 {name=N46 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2320 480 0 0 {name=l241 lab=TA1}
C {lab_pin.sym} 2360 450 0 1 {name=l242 lab=TA2}
C {lab_pin.sym} 2360 510 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 2360 480 0 1 {name=l244 lab=VSS}
C {asap7/pfet.sym} 2340 640 0 0 {name=N47 model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 2320 640 0 0 {name=l245 lab=TA2}
C {lab_pin.sym} 2360 610 0 1 {name=l246 lab=NODE}
C {lab_pin.sym} 2360 670 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 2360 640 0 1 {name=l248 lab=VDD}
T {nfin=16/24: drives the buffer and divider loads} 2385 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2340 800 0 0 {name=N48 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 2320 800 0 0 {name=l249 lab=TA2}
C {lab_pin.sym} 2360 770 0 1 {name=l250 lab=NODE}
C {lab_pin.sym} 2360 830 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 2360 800 0 1 {name=l252 lab=VSS}
C {asap7/pfet.sym} 2340 960 0 0 {name=N49 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 2320 960 0 0 {name=l253 lab=B}
C {lab_pin.sym} 2360 930 0 1 {name=l254 lab=TB1}
C {lab_pin.sym} 2360 990 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 2360 960 0 1 {name=l256 lab=VDD}
C {asap7/nfet.sym} 2340 1120 0 0 {name=N50 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2320 1120 0 0 {name=l257 lab=B}
C {lab_pin.sym} 2360 1090 0 1 {name=l258 lab=TB1}
C {lab_pin.sym} 2360 1150 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 2360 1120 0 1 {name=l260 lab=VSS}
C {asap7/pfet.sym} 2600 0 0 0 {name=N51 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 2580 0 0 0 {name=l261 lab=TB1}
C {lab_pin.sym} 2620 -30 0 1 {name=l262 lab=TB2}
C {lab_pin.sym} 2620 30 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 2620 0 0 1 {name=l264 lab=VDD}
C {asap7/nfet.sym} 2600 160 0 0 {name=N52 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2580 160 0 0 {name=l265 lab=TB1}
C {lab_pin.sym} 2620 130 0 1 {name=l266 lab=TB2}
C {lab_pin.sym} 2620 190 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 2620 160 0 1 {name=l268 lab=VSS}
C {asap7/pfet.sym} 2600 320 0 0 {name=N53 model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 2580 320 0 0 {name=l269 lab=TB2}
C {lab_pin.sym} 2620 290 0 1 {name=l270 lab=CLK}
C {lab_pin.sym} 2620 350 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 2620 320 0 1 {name=l272 lab=VDD}
C {asap7/nfet.sym} 2600 480 0 0 {name=N54 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 2580 480 0 0 {name=l273 lab=TB2}
C {lab_pin.sym} 2620 450 0 1 {name=l274 lab=CLK}
C {lab_pin.sym} 2620 510 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 2620 480 0 1 {name=l276 lab=VSS}
C {asap7/pfet.sym} 2600 640 0 0 {name=N55 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 2580 640 0 0 {name=l277 lab=C}
C {lab_pin.sym} 2620 610 0 1 {name=l278 lab=TC1}
C {lab_pin.sym} 2620 670 0 1 {name=l279 lab=VDD}
C {lab_pin.sym} 2620 640 0 1 {name=l280 lab=VDD}
C {asap7/nfet.sym} 2600 800 0 0 {name=N56 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 2580 800 0 0 {name=l281 lab=C}
C {lab_pin.sym} 2620 770 0 1 {name=l282 lab=TC1}
C {lab_pin.sym} 2620 830 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 2620 800 0 1 {name=l284 lab=VSS}
C {asap7/pfet.sym} 2600 960 0 0 {name=N57 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 2580 960 0 0 {name=l285 lab=TC1}
C {lab_pin.sym} 2620 930 0 1 {name=l286 lab=TC2}
C {lab_pin.sym} 2620 990 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 2620 960 0 1 {name=l288 lab=VDD}
C {asap7/nfet.sym} 2600 1120 0 0 {name=N58 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 2580 1120 0 0 {name=l289 lab=TC1}
C {lab_pin.sym} 2620 1090 0 1 {name=l290 lab=TC2}
C {lab_pin.sym} 2620 1150 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 2620 1120 0 1 {name=l292 lab=VSS}
C {asap7/pfet.sym} 2860 0 0 0 {name=N59 model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 2840 0 0 0 {name=l293 lab=TC2}
C {lab_pin.sym} 2880 -30 0 1 {name=l294 lab=DUMMY}
C {lab_pin.sym} 2880 30 0 1 {name=l295 lab=VDD}
C {lab_pin.sym} 2880 0 0 1 {name=l296 lab=VDD}
C {asap7/nfet.sym} 2860 160 0 0 {name=N60 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 2840 160 0 0 {name=l297 lab=TC2}
C {lab_pin.sym} 2880 130 0 1 {name=l298 lab=DUMMY}
C {lab_pin.sym} 2880 190 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 2880 160 0 1 {name=l300 lab=VSS}
C {capa.sym} 2860 320 0 0 {name=C16 value="\{3f*cscale\}"}
C {lab_pin.sym} 2860 290 0 1 {name=l301 lab=DUMMY}
C {lab_pin.sym} 2860 350 0 1 {name=l302 lab=VSS}
T {3f: dummy tap loaded like NODE and CLK} 2890 305 0 0 0.15 0.15 {}
T {Generated by tools/schematics/vco_cells.py from vco_cells.json} -400 -800 0 0 0.3 0.3 {}
