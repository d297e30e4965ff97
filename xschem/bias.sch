v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=PD}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=FAST}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ICP0}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ICP1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=ICP2}
C {opin.sym} -400 -280 0 0 {name=p7 lab=VBN}
C {opin.sym} -400 -260 0 0 {name=p8 lab=VBP}
C {opin.sym} -400 -240 0 0 {name=p9 lab=IREF}
C {opin.sym} -400 -220 0 0 {name=p10 lab=VPRE}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=VSS}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=PDB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {kit-size inverters: static control lines} 45 -15 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 160 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=PDB}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
C {asap7/pfet.sym} 0 320 0 0 {name=N3 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 320 0 0 {name=l9 lab=FAST}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=FASTB}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VDD}
C {asap7/nfet.sym} 0 480 0 0 {name=N4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 480 0 0 {name=l13 lab=FAST}
C {lab_pin.sym} 20 450 0 1 {name=l14 lab=FASTB}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
C {asap7/pfet.sym} 0 640 0 0 {name=N5 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 640 0 0 {name=l17 lab=ICP0}
C {lab_pin.sym} 20 610 0 1 {name=l18 lab=ICP0B}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=VDD}
C {asap7/nfet.sym} 0 800 0 0 {name=N6 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 800 0 0 {name=l21 lab=ICP0}
C {lab_pin.sym} 20 770 0 1 {name=l22 lab=ICP0B}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=VSS}
C {asap7/pfet.sym} 0 960 0 0 {name=N7 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 960 0 0 {name=l25 lab=ICP1}
C {lab_pin.sym} 20 930 0 1 {name=l26 lab=ICP1B}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=VDD}
C {asap7/nfet.sym} 0 1120 0 0 {name=N8 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 1120 0 0 {name=l29 lab=ICP1}
C {lab_pin.sym} 20 1090 0 1 {name=l30 lab=ICP1B}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=VSS}
C {asap7/pfet.sym} 260 0 0 0 {name=N9 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 240 0 0 0 {name=l33 lab=ICP2}
C {lab_pin.sym} 280 -30 0 1 {name=l34 lab=ICP2B}
C {lab_pin.sym} 280 30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l36 lab=VDD}
C {asap7/nfet.sym} 260 160 0 0 {name=N10 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 240 160 0 0 {name=l37 lab=ICP2}
C {lab_pin.sym} 280 130 0 1 {name=l38 lab=ICP2B}
C {lab_pin.sym} 280 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 280 160 0 1 {name=l40 lab=VSS}
C {asap7/nfet.sym} 260 320 0 0 {name=N11 model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 240 320 0 0 {name=l41 lab=VCTRL}
C {lab_pin.sym} 280 290 0 1 {name=l42 lab=PM}
C {lab_pin.sym} 280 350 0 1 {name=l43 lab=SV}
C {lab_pin.sym} 280 320 0 1 {name=l44 lab=VSS}
T {SLVT nfin=4 l=40n: still conducting at VCTRL 0.2 V} 305 305 0 0 0.15 0.15 {}
C {res.sym} 260 480 0 0 {name=R1 value="\{18k*rscale\}"}
C {lab_pin.sym} 260 450 0 1 {name=l45 lab=SV}
C {lab_pin.sym} 260 510 0 1 {name=l46 lab=SW}
T {sets the VCTRL share of the ring current, fine range at least 6.1% at ss} 290 465 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 640 0 0 {name=N12 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 240 640 0 0 {name=l47 lab=PDB}
C {lab_pin.sym} 280 610 0 1 {name=l48 lab=SW}
C {lab_pin.sym} 280 670 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 280 640 0 1 {name=l50 lab=VSS}
T {PD high opens every current path} 305 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 800 0 0 {name=N13 model=nmos_rvt l=40n nfin=2}
C {lab_pin.sym} 240 800 0 0 {name=l51 lab=PDB}
C {lab_pin.sym} 280 770 0 1 {name=l52 lab=PM}
C {lab_pin.sym} 280 830 0 1 {name=l53 lab=SF}
C {lab_pin.sym} 280 800 0 1 {name=l54 lab=VSS}
T {fixed share of the ring current through R2} 305 785 0 0 0.15 0.15 {}
C {res.sym} 260 960 0 0 {name=R2 value="\{12.5k*rscale\}"}
C {lab_pin.sym} 260 930 0 1 {name=l55 lab=SF}
C {lab_pin.sym} 260 990 0 1 {name=l56 lab=VSS}
T {fixed share, about 14 uA at tt} 290 945 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 260 1120 0 0 {name=N14 model=pmos_rvt l=60n nfin=8}
C {lab_pin.sym} 240 1120 0 0 {name=l57 lab=PM}
C {lab_pin.sym} 280 1090 0 1 {name=l58 lab=PM}
C {lab_pin.sym} 280 1150 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 280 1120 0 1 {name=l60 lab=VDD}
T {nfin=8 l=60n: PM stays above 0.25 V so the VCTRL device stays saturated} 305 1105 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 520 0 0 0 {name=N15 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 500 0 0 0 {name=l61 lab=PDB}
C {lab_pin.sym} 540 -30 0 1 {name=l62 lab=PM}
C {lab_pin.sym} 540 30 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l64 lab=VDD}
T {PD high pulls the PMOS gates to VDD} 565 -15 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 520 160 0 0 {name=N16 model=pmos_rvt l=60n nfin=24}
C {lab_pin.sym} 500 160 0 0 {name=l65 lab=PM}
C {lab_pin.sym} 540 130 0 1 {name=l66 lab=VBN}
C {lab_pin.sym} 540 190 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 540 160 0 1 {name=l68 lab=VDD}
C {asap7/nfet.sym} 520 320 0 0 {name=N17 model=nmos_rvt l=60n nfin=15}
C {lab_pin.sym} 500 320 0 0 {name=l69 lab=VBN}
C {lab_pin.sym} 540 290 0 1 {name=l70 lab=VBN}
C {lab_pin.sym} 540 350 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 540 320 0 1 {name=l72 lab=VSS}
T {nfin=15: stiff VBN, ring frequency settled within 0.1% by cycle 2} 565 305 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 520 480 0 0 {name=N18 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 500 480 0 0 {name=l73 lab=PD}
C {lab_pin.sym} 540 450 0 1 {name=l74 lab=VBN}
C {lab_pin.sym} 540 510 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 540 480 0 1 {name=l76 lab=VSS}
T {PD high pulls VBN to VSS} 565 465 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 520 640 0 0 {name=N19 model=nmos_rvt l=60n nfin=15}
C {lab_pin.sym} 500 640 0 0 {name=l77 lab=VBN}
C {lab_pin.sym} 540 610 0 1 {name=l78 lab=VBP}
C {lab_pin.sym} 540 670 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 540 640 0 1 {name=l80 lab=VSS}
C {asap7/pfet.sym} 520 800 0 0 {name=N20 model=pmos_rvt l=60n nfin=15}
C {lab_pin.sym} 500 800 0 0 {name=l81 lab=VBP}
C {lab_pin.sym} 540 770 0 1 {name=l82 lab=VBP}
C {lab_pin.sym} 540 830 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 540 800 0 1 {name=l84 lab=VDD}
T {nfin=15: stiff VBP, same current as the VBN diode} 565 785 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 520 960 0 0 {name=N21 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 500 960 0 0 {name=l85 lab=PDB}
C {lab_pin.sym} 540 930 0 1 {name=l86 lab=VBP}
C {lab_pin.sym} 540 990 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 540 960 0 1 {name=l88 lab=VDD}
C {asap7/pfet.sym} 520 1120 0 0 {name=N22 model=pmos_rvt l=80n nfin=8}
C {lab_pin.sym} 500 1120 0 0 {name=l89 lab=PR}
C {lab_pin.sym} 540 1090 0 1 {name=l90 lab=PR}
C {lab_pin.sym} 540 1150 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 540 1120 0 1 {name=l92 lab=VDD}
T {nfin=8 l=80n: low current density for matching} 565 1105 0 0 0.15 0.15 {}
C {res.sym} 780 0 0 0 {name=R3 value="\{110k*rscale\}"}
C {lab_pin.sym} 780 -30 0 1 {name=l93 lab=PR}
C {lab_pin.sym} 780 30 0 1 {name=l94 lab=SR}
T {sets 3.33 uA at ICP code 0} 810 -15 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 780 160 0 0 {name=N23 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 760 160 0 0 {name=l95 lab=PDB}
C {lab_pin.sym} 800 130 0 1 {name=l96 lab=SR}
C {lab_pin.sym} 800 190 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 800 160 0 1 {name=l98 lab=VSS}
C {asap7/pfet.sym} 780 320 0 0 {name=N24 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 760 320 0 0 {name=l99 lab=PDB}
C {lab_pin.sym} 800 290 0 1 {name=l100 lab=PR}
C {lab_pin.sym} 800 350 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 800 320 0 1 {name=l102 lab=VDD}
C {asap7/pfet.sym} 780 480 0 0 {name=N25 model=pmos_rvt l=80n nfin=8}
C {lab_pin.sym} 760 480 0 0 {name=l103 lab=PR}
C {lab_pin.sym} 800 450 0 1 {name=l104 lab=IREF}
C {lab_pin.sym} 800 510 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 800 480 0 1 {name=l106 lab=VDD}
T {16 units of 5/24 uA always on} 825 465 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 780 640 0 0 {name=N26 model=pmos_rvt l=80n nfin=1}
C {lab_pin.sym} 760 640 0 0 {name=l107 lab=PR}
C {lab_pin.sym} 800 610 0 1 {name=l108 lab=IREF}
C {lab_pin.sym} 800 670 0 1 {name=l109 lab=SI0}
C {lab_pin.sym} 800 640 0 1 {name=l110 lab=VDD}
T {binary 2, 4 and 8 units switched by ICP0..2} 825 625 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 780 800 0 0 {name=N27 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 760 800 0 0 {name=l111 lab=ICP0B}
C {lab_pin.sym} 800 770 0 1 {name=l112 lab=SI0}
C {lab_pin.sym} 800 830 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 800 800 0 1 {name=l114 lab=VDD}
T {switches at VDD, off when ICPk is low} 825 785 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 780 960 0 0 {name=N28 model=pmos_rvt l=80n nfin=2}
C {lab_pin.sym} 760 960 0 0 {name=l115 lab=PR}
C {lab_pin.sym} 800 930 0 1 {name=l116 lab=IREF}
C {lab_pin.sym} 800 990 0 1 {name=l117 lab=SI1}
C {lab_pin.sym} 800 960 0 1 {name=l118 lab=VDD}
C {asap7/pfet.sym} 780 1120 0 0 {name=N29 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 760 1120 0 0 {name=l119 lab=ICP1B}
C {lab_pin.sym} 800 1090 0 1 {name=l120 lab=SI1}
C {lab_pin.sym} 800 1150 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 800 1120 0 1 {name=l122 lab=VDD}
C {asap7/pfet.sym} 1040 0 0 0 {name=N30 model=pmos_rvt l=80n nfin=4}
C {lab_pin.sym} 1020 0 0 0 {name=l123 lab=PR}
C {lab_pin.sym} 1060 -30 0 1 {name=l124 lab=IREF}
C {lab_pin.sym} 1060 30 0 1 {name=l125 lab=SI2}
C {lab_pin.sym} 1060 0 0 1 {name=l126 lab=VDD}
C {asap7/pfet.sym} 1040 160 0 0 {name=N31 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 160 0 0 {name=l127 lab=ICP2B}
C {lab_pin.sym} 1060 130 0 1 {name=l128 lab=SI2}
C {lab_pin.sym} 1060 190 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1060 160 0 1 {name=l130 lab=VDD}
C {asap7/pfet.sym} 1040 320 0 0 {name=N32 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1020 320 0 0 {name=l131 lab=FASTB}
C {lab_pin.sym} 1060 290 0 1 {name=l132 lab=VF}
C {lab_pin.sym} 1060 350 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1060 320 0 1 {name=l134 lab=VDD}
T {nfin=16: header for the three extra copies while FAST is high} 1085 305 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1040 480 0 0 {name=N33 model=pmos_rvt l=80n nfin=24}
C {lab_pin.sym} 1020 480 0 0 {name=l135 lab=PR}
C {lab_pin.sym} 1060 450 0 1 {name=l136 lab=IREF}
C {lab_pin.sym} 1060 510 0 1 {name=l137 lab=VF}
C {lab_pin.sym} 1060 480 0 1 {name=l138 lab=VDD}
T {three times the normal set, so FAST gives four times the current} 1085 465 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1040 640 0 0 {name=N34 model=pmos_rvt l=80n nfin=3}
C {lab_pin.sym} 1020 640 0 0 {name=l139 lab=PR}
C {lab_pin.sym} 1060 610 0 1 {name=l140 lab=IREF}
C {lab_pin.sym} 1060 670 0 1 {name=l141 lab=SF0}
C {lab_pin.sym} 1060 640 0 1 {name=l142 lab=VDD}
C {asap7/pfet.sym} 1040 800 0 0 {name=N35 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 800 0 0 {name=l143 lab=ICP0B}
C {lab_pin.sym} 1060 770 0 1 {name=l144 lab=SF0}
C {lab_pin.sym} 1060 830 0 1 {name=l145 lab=VF}
C {lab_pin.sym} 1060 800 0 1 {name=l146 lab=VDD}
C {asap7/pfet.sym} 1040 960 0 0 {name=N36 model=pmos_rvt l=80n nfin=6}
C {lab_pin.sym} 1020 960 0 0 {name=l147 lab=PR}
C {lab_pin.sym} 1060 930 0 1 {name=l148 lab=IREF}
C {lab_pin.sym} 1060 990 0 1 {name=l149 lab=SF1}
C {lab_pin.sym} 1060 960 0 1 {name=l150 lab=VDD}
C {asap7/pfet.sym} 1040 1120 0 0 {name=N37 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 1120 0 0 {name=l151 lab=ICP1B}
C {lab_pin.sym} 1060 1090 0 1 {name=l152 lab=SF1}
C {lab_pin.sym} 1060 1150 0 1 {name=l153 lab=VF}
C {lab_pin.sym} 1060 1120 0 1 {name=l154 lab=VDD}
C {asap7/pfet.sym} 1300 0 0 0 {name=N38 model=pmos_rvt l=80n nfin=12}
C {lab_pin.sym} 1280 0 0 0 {name=l155 lab=PR}
C {lab_pin.sym} 1320 -30 0 1 {name=l156 lab=IREF}
C {lab_pin.sym} 1320 30 0 1 {name=l157 lab=SF2}
C {lab_pin.sym} 1320 0 0 1 {name=l158 lab=VDD}
C {asap7/pfet.sym} 1300 160 0 0 {name=N39 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1280 160 0 0 {name=l159 lab=ICP2B}
C {lab_pin.sym} 1320 130 0 1 {name=l160 lab=SF2}
C {lab_pin.sym} 1320 190 0 1 {name=l161 lab=VF}
C {lab_pin.sym} 1320 160 0 1 {name=l162 lab=VDD}
C {asap7/pfet.sym} 1300 320 0 0 {name=N40 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1280 320 0 0 {name=l163 lab=PD}
C {lab_pin.sym} 1320 290 0 1 {name=l164 lab=VT}
C {lab_pin.sym} 1320 350 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1320 320 0 1 {name=l166 lab=VDD}
T {PD high lets VPRE collapse with no static current} 1345 305 0 0 0.15 0.15 {}
C {res.sym} 1300 480 0 0 {name=R4 value="\{10.7k*rscale\}"}
C {lab_pin.sym} 1300 450 0 1 {name=l167 lab=VT}
C {lab_pin.sym} 1300 510 0 1 {name=l168 lab=VPRE}
T {divider ratio 0.465 for mid-window VPRE} 1330 465 0 0 0.15 0.15 {}
C {res.sym} 1300 640 0 0 {name=R5 value="\{9.3k*rscale\}"}
C {lab_pin.sym} 1300 610 0 1 {name=l169 lab=VPRE}
C {lab_pin.sym} 1300 670 0 1 {name=l170 lab=VSS}
T {Generated by tools/schematics/vco_cells.py from vco_cells.json} -400 -800 0 0 0.3 0.3 {}
