v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=NSEL0}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=NSEL1}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=NSEL2}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=RSTN}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=NODE}
C {opin.sym} -400 -480 0 0 {name=p7 lab=WIN}
C {opin.sym} -400 -460 0 0 {name=p8 lab=DIVCLK}
C {opin.sym} -400 -440 0 0 {name=p9 lab=STATE0}
C {opin.sym} -400 -420 0 0 {name=p10 lab=STATE1}
C {opin.sym} -400 -400 0 0 {name=p11 lab=STATE2}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=VSS}
T {RESET INVERTER} -40 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 0 0 0 {name=NP0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=RSTN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=reset}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {nfin=1: reset drives four single-fin gates, static} 60 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 140 0 0 {name=NN0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -20 140 0 0 {name=l5 lab=RSTN}
C {lab_pin.sym} 20 110 0 1 {name=l6 lab=reset}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VSS}
T {nfin=1: reset pull-down} 60 120 0 0 0.2 0.2 {}
T {JOHNSON STAGE 1} 1060 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1100 0 0 0 {name=NP101 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 0 0 0 {name=l9 lab=feedback}
C {lab_pin.sym} 1120 -30 0 1 {name=l10 lab=s1_a}
C {lab_pin.sym} 1120 30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1120 0 0 1 {name=l12 lab=VDD}
T {nfin=2: q1 settles 57 ps before the sampling NODE fall at ss 6.3 GHz, 32 ps with nfin=1} 1160 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1100 140 0 0 {name=NP102 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 140 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 1120 110 0 1 {name=l14 lab=s1_x}
C {lab_pin.sym} 1120 170 0 1 {name=l15 lab=s1_a}
C {lab_pin.sym} 1120 140 0 1 {name=l16 lab=VDD}
T {nfin=2: q1 settles 57 ps before the sampling NODE fall at ss 6.3 GHz, 32 ps with nfin=1} 1160 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 280 0 0 {name=NN101 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 280 0 0 {name=l17 lab=feedback}
C {lab_pin.sym} 1120 250 0 1 {name=l18 lab=s1_x}
C {lab_pin.sym} 1120 310 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1120 280 0 1 {name=l20 lab=VSS}
T {nfin=2: q1 settles 57 ps before the sampling NODE fall at ss 6.3 GHz, 32 ps with nfin=1} 1160 260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1100 420 0 0 {name=NP103 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 420 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 1120 390 0 1 {name=l22 lab=s1_y}
C {lab_pin.sym} 1120 450 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1120 420 0 1 {name=l24 lab=VDD}
T {nfin=2: q1 settles 57 ps before the sampling NODE fall at ss 6.3 GHz, 32 ps with nfin=1} 1160 400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 560 0 0 {name=NN102 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 560 0 0 {name=l25 lab=s1_x}
C {lab_pin.sym} 1120 530 0 1 {name=l26 lab=s1_y}
C {lab_pin.sym} 1120 590 0 1 {name=l27 lab=s1_b}
C {lab_pin.sym} 1120 560 0 1 {name=l28 lab=VSS}
T {nfin=2: q1 settles 57 ps before the sampling NODE fall at ss 6.3 GHz, 32 ps with nfin=1} 1160 540 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 700 0 0 {name=NN103 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 700 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} 1120 670 0 1 {name=l30 lab=s1_b}
C {lab_pin.sym} 1120 730 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 700 0 1 {name=l32 lab=VSS}
T {nfin=2: q1 settles 57 ps before the sampling NODE fall at ss 6.3 GHz, 32 ps with nfin=1} 1160 680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1100 840 0 0 {name=NP104 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 840 0 0 {name=l33 lab=s1_y}
C {lab_pin.sym} 1120 810 0 1 {name=l34 lab=q1_b}
C {lab_pin.sym} 1120 870 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1120 840 0 1 {name=l36 lab=VDD}
T {nfin=2: q1 settles 57 ps before the sampling NODE fall at ss 6.3 GHz, 32 ps with nfin=1} 1160 820 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 980 0 0 {name=NN104 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 980 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} 1120 950 0 1 {name=l38 lab=q1_b}
C {lab_pin.sym} 1120 1010 0 1 {name=l39 lab=s1_c}
C {lab_pin.sym} 1120 980 0 1 {name=l40 lab=VSS}
T {nfin=2: q1 settles 57 ps before the sampling NODE fall at ss 6.3 GHz, 32 ps with nfin=1} 1160 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 1120 0 0 {name=NN105 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1080 1120 0 0 {name=l41 lab=s1_y}
C {lab_pin.sym} 1120 1090 0 1 {name=l42 lab=s1_c}
C {lab_pin.sym} 1120 1150 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1120 1120 0 1 {name=l44 lab=VSS}
T {nfin=2: q1 settles 57 ps before the sampling NODE fall at ss 6.3 GHz, 32 ps with nfin=1} 1160 1100 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 1260 0 0 {name=NNR1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 1260 0 0 {name=l45 lab=reset}
C {lab_pin.sym} 1120 1230 0 1 {name=l46 lab=q1_b}
C {lab_pin.sym} 1120 1290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 1260 0 1 {name=l48 lab=VSS}
T {nfin=1: holds q1_b low in reset, so the count restarts from state 1} 1160 1240 0 0 0.2 0.2 {}
T {JOHNSON STAGE 2} 2160 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2200 0 0 0 {name=NP201 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 0 0 0 {name=l49 lab=q1_b}
C {lab_pin.sym} 2220 -30 0 1 {name=l50 lab=s2_a}
C {lab_pin.sym} 2220 30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l52 lab=VDD}
T {nfin=1: the count chain runs with a 12 GHz ring at ss with minimum fins} 2260 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 140 0 0 {name=NP202 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 140 0 0 {name=l53 lab=CLK}
C {lab_pin.sym} 2220 110 0 1 {name=l54 lab=s2_x}
C {lab_pin.sym} 2220 170 0 1 {name=l55 lab=s2_a}
C {lab_pin.sym} 2220 140 0 1 {name=l56 lab=VDD}
T {nfin=1: clocked pull-up, keeps the div2 load at 24 fins} 2260 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 280 0 0 {name=NN201 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 280 0 0 {name=l57 lab=q1_b}
C {lab_pin.sym} 2220 250 0 1 {name=l58 lab=s2_x}
C {lab_pin.sym} 2220 310 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2220 280 0 1 {name=l60 lab=VSS}
T {nfin=1: input pull-down, a whole count period to settle} 2260 260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 420 0 0 {name=NP203 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 420 0 0 {name=l61 lab=CLK}
C {lab_pin.sym} 2220 390 0 1 {name=l62 lab=s2_y}
C {lab_pin.sym} 2220 450 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2220 420 0 1 {name=l64 lab=VDD}
T {nfin=1: precharge, 160 ps half period at 6.3 GHz} 2260 400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 560 0 0 {name=NN202 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 560 0 0 {name=l65 lab=s2_x}
C {lab_pin.sym} 2220 530 0 1 {name=l66 lab=s2_y}
C {lab_pin.sym} 2220 590 0 1 {name=l67 lab=s2_b}
C {lab_pin.sym} 2220 560 0 1 {name=l68 lab=VSS}
T {nfin=1: evaluate, minimum fins} 2260 540 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 700 0 0 {name=NN203 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 700 0 0 {name=l69 lab=CLK}
C {lab_pin.sym} 2220 670 0 1 {name=l70 lab=s2_b}
C {lab_pin.sym} 2220 730 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2220 700 0 1 {name=l72 lab=VSS}
T {nfin=1: clocked foot} 2260 680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 840 0 0 {name=NP204 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 840 0 0 {name=l73 lab=s2_y}
C {lab_pin.sym} 2220 810 0 1 {name=l74 lab=q2}
C {lab_pin.sym} 2220 870 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2220 840 0 1 {name=l76 lab=VDD}
T {nfin=1: output pull-up, count edge 19 to 37 ps after Q at ss} 2260 820 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 980 0 0 {name=NN204 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 980 0 0 {name=l77 lab=CLK}
C {lab_pin.sym} 2220 950 0 1 {name=l78 lab=q2}
C {lab_pin.sym} 2220 1010 0 1 {name=l79 lab=s2_c}
C {lab_pin.sym} 2220 980 0 1 {name=l80 lab=VSS}
T {nfin=1: clocked output pull-down} 2260 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 1120 0 0 {name=NN205 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 1120 0 0 {name=l81 lab=s2_y}
C {lab_pin.sym} 2220 1090 0 1 {name=l82 lab=s2_c}
C {lab_pin.sym} 2220 1150 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2220 1120 0 1 {name=l84 lab=VSS}
T {nfin=1: output pull-down} 2260 1100 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 1260 0 0 {name=NNR2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 1260 0 0 {name=l85 lab=reset}
C {lab_pin.sym} 2220 1230 0 1 {name=l86 lab=q2}
C {lab_pin.sym} 2220 1290 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2220 1260 0 1 {name=l88 lab=VSS}
T {nfin=1: holds the output low in reset} 2260 1240 0 0 0.2 0.2 {}
T {JOHNSON STAGE 3} 3260 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 3300 0 0 0 {name=NP301 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 0 0 0 {name=l89 lab=q2}
C {lab_pin.sym} 3320 -30 0 1 {name=l90 lab=s3_a}
C {lab_pin.sym} 3320 30 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 3320 0 0 1 {name=l92 lab=VDD}
T {nfin=1: the count chain runs with a 12 GHz ring at ss with minimum fins} 3360 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 140 0 0 {name=NP302 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 140 0 0 {name=l93 lab=CLK}
C {lab_pin.sym} 3320 110 0 1 {name=l94 lab=s3_x}
C {lab_pin.sym} 3320 170 0 1 {name=l95 lab=s3_a}
C {lab_pin.sym} 3320 140 0 1 {name=l96 lab=VDD}
T {nfin=1: clocked pull-up, keeps the div2 load at 24 fins} 3360 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 280 0 0 {name=NN301 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 280 0 0 {name=l97 lab=q2}
C {lab_pin.sym} 3320 250 0 1 {name=l98 lab=s3_x}
C {lab_pin.sym} 3320 310 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 3320 280 0 1 {name=l100 lab=VSS}
T {nfin=1: input pull-down, a whole count period to settle} 3360 260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 420 0 0 {name=NP303 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 420 0 0 {name=l101 lab=CLK}
C {lab_pin.sym} 3320 390 0 1 {name=l102 lab=s3_y}
C {lab_pin.sym} 3320 450 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 3320 420 0 1 {name=l104 lab=VDD}
T {nfin=1: precharge, 160 ps half period at 6.3 GHz} 3360 400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 560 0 0 {name=NN302 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 560 0 0 {name=l105 lab=s3_x}
C {lab_pin.sym} 3320 530 0 1 {name=l106 lab=s3_y}
C {lab_pin.sym} 3320 590 0 1 {name=l107 lab=s3_b}
C {lab_pin.sym} 3320 560 0 1 {name=l108 lab=VSS}
T {nfin=1: evaluate, minimum fins} 3360 540 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 700 0 0 {name=NN303 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 700 0 0 {name=l109 lab=CLK}
C {lab_pin.sym} 3320 670 0 1 {name=l110 lab=s3_b}
C {lab_pin.sym} 3320 730 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3320 700 0 1 {name=l112 lab=VSS}
T {nfin=1: clocked foot} 3360 680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 840 0 0 {name=NP304 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 840 0 0 {name=l113 lab=s3_y}
C {lab_pin.sym} 3320 810 0 1 {name=l114 lab=q3_b}
C {lab_pin.sym} 3320 870 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 3320 840 0 1 {name=l116 lab=VDD}
T {nfin=1: output pull-up, count edge 19 to 37 ps after Q at ss} 3360 820 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 980 0 0 {name=NN304 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 980 0 0 {name=l117 lab=CLK}
C {lab_pin.sym} 3320 950 0 1 {name=l118 lab=q3_b}
C {lab_pin.sym} 3320 1010 0 1 {name=l119 lab=s3_c}
C {lab_pin.sym} 3320 980 0 1 {name=l120 lab=VSS}
T {nfin=1: clocked output pull-down} 3360 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 1120 0 0 {name=NN305 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 1120 0 0 {name=l121 lab=s3_y}
C {lab_pin.sym} 3320 1090 0 1 {name=l122 lab=s3_c}
C {lab_pin.sym} 3320 1150 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3320 1120 0 1 {name=l124 lab=VSS}
T {nfin=1: output pull-down} 3360 1100 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 1260 0 0 {name=NPR3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 1260 0 0 {name=l125 lab=RSTN}
C {lab_pin.sym} 3320 1230 0 1 {name=l126 lab=q3_b}
C {lab_pin.sym} 3320 1290 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 3320 1260 0 1 {name=l128 lab=VDD}
T {nfin=1: holds the inverted output high in reset} 3360 1240 0 0 0.2 0.2 {}
T {JOHNSON STAGE 4} 4360 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 4400 0 0 0 {name=NP401 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 0 0 0 {name=l129 lab=q3_b}
C {lab_pin.sym} 4420 -30 0 1 {name=l130 lab=s4_a}
C {lab_pin.sym} 4420 30 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 4420 0 0 1 {name=l132 lab=VDD}
T {nfin=1: the count chain runs with a 12 GHz ring at ss with minimum fins} 4460 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4400 140 0 0 {name=NP402 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 140 0 0 {name=l133 lab=CLK}
C {lab_pin.sym} 4420 110 0 1 {name=l134 lab=s4_x}
C {lab_pin.sym} 4420 170 0 1 {name=l135 lab=s4_a}
C {lab_pin.sym} 4420 140 0 1 {name=l136 lab=VDD}
T {nfin=1: clocked pull-up, keeps the div2 load at 24 fins} 4460 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4400 280 0 0 {name=NN401 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 280 0 0 {name=l137 lab=q3_b}
C {lab_pin.sym} 4420 250 0 1 {name=l138 lab=s4_x}
C {lab_pin.sym} 4420 310 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 4420 280 0 1 {name=l140 lab=VSS}
T {nfin=1: input pull-down, a whole count period to settle} 4460 260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4400 420 0 0 {name=NP403 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 420 0 0 {name=l141 lab=CLK}
C {lab_pin.sym} 4420 390 0 1 {name=l142 lab=s4_y}
C {lab_pin.sym} 4420 450 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 4420 420 0 1 {name=l144 lab=VDD}
T {nfin=1: precharge, 160 ps half period at 6.3 GHz} 4460 400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4400 560 0 0 {name=NN402 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 560 0 0 {name=l145 lab=s4_x}
C {lab_pin.sym} 4420 530 0 1 {name=l146 lab=s4_y}
C {lab_pin.sym} 4420 590 0 1 {name=l147 lab=s4_b}
C {lab_pin.sym} 4420 560 0 1 {name=l148 lab=VSS}
T {nfin=1: evaluate, minimum fins} 4460 540 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4400 700 0 0 {name=NN403 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 700 0 0 {name=l149 lab=CLK}
C {lab_pin.sym} 4420 670 0 1 {name=l150 lab=s4_b}
C {lab_pin.sym} 4420 730 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 4420 700 0 1 {name=l152 lab=VSS}
T {nfin=1: clocked foot} 4460 680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4400 840 0 0 {name=NP404 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 840 0 0 {name=l153 lab=s4_y}
C {lab_pin.sym} 4420 810 0 1 {name=l154 lab=q4}
C {lab_pin.sym} 4420 870 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 4420 840 0 1 {name=l156 lab=VDD}
T {nfin=1: output pull-up, count edge 19 to 37 ps after Q at ss} 4460 820 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4400 980 0 0 {name=NN404 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 980 0 0 {name=l157 lab=CLK}
C {lab_pin.sym} 4420 950 0 1 {name=l158 lab=q4}
C {lab_pin.sym} 4420 1010 0 1 {name=l159 lab=s4_c}
C {lab_pin.sym} 4420 980 0 1 {name=l160 lab=VSS}
T {nfin=1: clocked output pull-down} 4460 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4400 1120 0 0 {name=NN405 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 1120 0 0 {name=l161 lab=s4_y}
C {lab_pin.sym} 4420 1090 0 1 {name=l162 lab=s4_c}
C {lab_pin.sym} 4420 1150 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 4420 1120 0 1 {name=l164 lab=VSS}
T {nfin=1: output pull-down} 4460 1100 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4400 1260 0 0 {name=NNR4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 1260 0 0 {name=l165 lab=reset}
C {lab_pin.sym} 4420 1230 0 1 {name=l166 lab=q4}
C {lab_pin.sym} 4420 1290 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 4420 1260 0 1 {name=l168 lab=VSS}
T {nfin=1: holds the output low in reset} 4460 1240 0 0 0.2 0.2 {}
T {JOHNSON STAGE 5} 5460 -80 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 5500 0 0 0 {name=NP501 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 0 0 0 {name=l169 lab=q4}
C {lab_pin.sym} 5520 -30 0 1 {name=l170 lab=s5_a}
C {lab_pin.sym} 5520 30 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 5520 0 0 1 {name=l172 lab=VDD}
T {nfin=1: the count chain runs with a 12 GHz ring at ss with minimum fins} 5560 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 5500 140 0 0 {name=NP502 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 140 0 0 {name=l173 lab=CLK}
C {lab_pin.sym} 5520 110 0 1 {name=l174 lab=s5_x}
C {lab_pin.sym} 5520 170 0 1 {name=l175 lab=s5_a}
C {lab_pin.sym} 5520 140 0 1 {name=l176 lab=VDD}
T {nfin=1: clocked pull-up, keeps the div2 load at 24 fins} 5560 120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5500 280 0 0 {name=NN501 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 280 0 0 {name=l177 lab=q4}
C {lab_pin.sym} 5520 250 0 1 {name=l178 lab=s5_x}
C {lab_pin.sym} 5520 310 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 5520 280 0 1 {name=l180 lab=VSS}
T {nfin=1: input pull-down, a whole count period to settle} 5560 260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 5500 420 0 0 {name=NP503 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 420 0 0 {name=l181 lab=CLK}
C {lab_pin.sym} 5520 390 0 1 {name=l182 lab=s5_y}
C {lab_pin.sym} 5520 450 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 5520 420 0 1 {name=l184 lab=VDD}
T {nfin=1: precharge, 160 ps half period at 6.3 GHz} 5560 400 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5500 560 0 0 {name=NN502 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 560 0 0 {name=l185 lab=s5_x}
C {lab_pin.sym} 5520 530 0 1 {name=l186 lab=s5_y}
C {lab_pin.sym} 5520 590 0 1 {name=l187 lab=s5_b}
C {lab_pin.sym} 5520 560 0 1 {name=l188 lab=VSS}
T {nfin=1: evaluate, minimum fins} 5560 540 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5500 700 0 0 {name=NN503 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 700 0 0 {name=l189 lab=CLK}
C {lab_pin.sym} 5520 670 0 1 {name=l190 lab=s5_b}
C {lab_pin.sym} 5520 730 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 5520 700 0 1 {name=l192 lab=VSS}
T {nfin=1: clocked foot} 5560 680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 5500 840 0 0 {name=NP504 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 840 0 0 {name=l193 lab=s5_y}
C {lab_pin.sym} 5520 810 0 1 {name=l194 lab=q5_b}
C {lab_pin.sym} 5520 870 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 5520 840 0 1 {name=l196 lab=VDD}
T {nfin=1: output pull-up, count edge 19 to 37 ps after Q at ss} 5560 820 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5500 980 0 0 {name=NN504 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 980 0 0 {name=l197 lab=CLK}
C {lab_pin.sym} 5520 950 0 1 {name=l198 lab=q5_b}
C {lab_pin.sym} 5520 1010 0 1 {name=l199 lab=s5_c}
C {lab_pin.sym} 5520 980 0 1 {name=l200 lab=VSS}
T {nfin=1: clocked output pull-down} 5560 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5500 1120 0 0 {name=NN505 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 1120 0 0 {name=l201 lab=s5_y}
C {lab_pin.sym} 5520 1090 0 1 {name=l202 lab=s5_c}
C {lab_pin.sym} 5520 1150 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 5520 1120 0 1 {name=l204 lab=VSS}
T {nfin=1: output pull-down} 5560 1100 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 5500 1260 0 0 {name=NPR5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 1260 0 0 {name=l205 lab=RSTN}
C {lab_pin.sym} 5520 1230 0 1 {name=l206 lab=q5_b}
C {lab_pin.sym} 5520 1290 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 5520 1260 0 1 {name=l208 lab=VDD}
T {nfin=1: holds the inverted output high in reset} 5560 1240 0 0 0.2 0.2 {}
T {JOHNSON STAGE 6} -40 2120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 2200 0 0 {name=NP601 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -20 2200 0 0 {name=l209 lab=q5_b}
C {lab_pin.sym} 20 2170 0 1 {name=l210 lab=s6_a}
C {lab_pin.sym} 20 2230 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 20 2200 0 1 {name=l212 lab=VDD}
T {nfin=1: the count chain runs with a 12 GHz ring at ss with minimum fins} 60 2180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2340 0 0 {name=NP602 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -20 2340 0 0 {name=l213 lab=CLK}
C {lab_pin.sym} 20 2310 0 1 {name=l214 lab=s6_x}
C {lab_pin.sym} 20 2370 0 1 {name=l215 lab=s6_a}
C {lab_pin.sym} 20 2340 0 1 {name=l216 lab=VDD}
T {nfin=1: clocked pull-up, keeps the div2 load at 24 fins} 60 2320 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2480 0 0 {name=NN601 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -20 2480 0 0 {name=l217 lab=q5_b}
C {lab_pin.sym} 20 2450 0 1 {name=l218 lab=s6_x}
C {lab_pin.sym} 20 2510 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 20 2480 0 1 {name=l220 lab=VSS}
T {nfin=1: input pull-down, a whole count period to settle} 60 2460 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 2620 0 0 {name=NP603 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -20 2620 0 0 {name=l221 lab=CLK}
C {lab_pin.sym} 20 2590 0 1 {name=l222 lab=s6_y}
C {lab_pin.sym} 20 2650 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 20 2620 0 1 {name=l224 lab=VDD}
T {nfin=1: precharge, 160 ps half period at 6.3 GHz} 60 2600 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2760 0 0 {name=NN602 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -20 2760 0 0 {name=l225 lab=s6_x}
C {lab_pin.sym} 20 2730 0 1 {name=l226 lab=s6_y}
C {lab_pin.sym} 20 2790 0 1 {name=l227 lab=s6_b}
C {lab_pin.sym} 20 2760 0 1 {name=l228 lab=VSS}
T {nfin=1: evaluate, minimum fins} 60 2740 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2900 0 0 {name=NN603 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -20 2900 0 0 {name=l229 lab=CLK}
C {lab_pin.sym} 20 2870 0 1 {name=l230 lab=s6_b}
C {lab_pin.sym} 20 2930 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 20 2900 0 1 {name=l232 lab=VSS}
T {nfin=1: clocked foot} 60 2880 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 3040 0 0 {name=NP604 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -20 3040 0 0 {name=l233 lab=s6_y}
C {lab_pin.sym} 20 3010 0 1 {name=l234 lab=q6}
C {lab_pin.sym} 20 3070 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 20 3040 0 1 {name=l236 lab=VDD}
T {nfin=1: output pull-up, count edge 19 to 37 ps after Q at ss} 60 3020 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 3180 0 0 {name=NN604 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -20 3180 0 0 {name=l237 lab=CLK}
C {lab_pin.sym} 20 3150 0 1 {name=l238 lab=q6}
C {lab_pin.sym} 20 3210 0 1 {name=l239 lab=s6_c}
C {lab_pin.sym} 20 3180 0 1 {name=l240 lab=VSS}
T {nfin=1: clocked output pull-down} 60 3160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 3320 0 0 {name=NN605 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -20 3320 0 0 {name=l241 lab=s6_y}
C {lab_pin.sym} 20 3290 0 1 {name=l242 lab=s6_c}
C {lab_pin.sym} 20 3350 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 20 3320 0 1 {name=l244 lab=VSS}
T {nfin=1: output pull-down} 60 3300 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 3460 0 0 {name=NNR6 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -20 3460 0 0 {name=l245 lab=reset}
C {lab_pin.sym} 20 3430 0 1 {name=l246 lab=q6}
C {lab_pin.sym} 20 3490 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 20 3460 0 1 {name=l248 lab=VSS}
T {nfin=1: holds the output low in reset} 60 3440 0 0 0.2 0.2 {}
T {Q5 FOR THE RATIO SELECT} 1060 2120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1100 2200 0 0 {name=NP7 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 2200 0 0 {name=l249 lab=q5_b}
C {lab_pin.sym} 1120 2170 0 1 {name=l250 lab=q5}
C {lab_pin.sym} 1120 2230 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 1120 2200 0 1 {name=l252 lab=VDD}
T {nfin=1: q5 feeds the select gate only} 1160 2180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 2340 0 0 {name=NN7 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 2340 0 0 {name=l253 lab=q5_b}
C {lab_pin.sym} 1120 2310 0 1 {name=l254 lab=q5}
C {lab_pin.sym} 1120 2370 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 1120 2340 0 1 {name=l256 lab=VSS}
T {nfin=1: q5 pull-down} 1160 2320 0 0 0.2 0.2 {}
T {RATIO SELECT, SEL4 FOR N = 16 AND 18} 2160 2120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2200 2200 0 0 {name=NP10 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 2200 0 0 {name=l257 lab=NSEL2}
C {lab_pin.sym} 2220 2170 0 1 {name=l258 lab=sel4_p}
C {lab_pin.sym} 2220 2230 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 2220 2200 0 1 {name=l260 lab=VDD}
T {nfin=1: static ratio select, changes only in reset} 2260 2180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 2340 0 0 {name=NP11 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 2340 0 0 {name=l261 lab=NSEL1}
C {lab_pin.sym} 2220 2310 0 1 {name=l262 lab=sel4}
C {lab_pin.sym} 2220 2370 0 1 {name=l263 lab=sel4_p}
C {lab_pin.sym} 2220 2340 0 1 {name=l264 lab=VDD}
T {nfin=1: static ratio select, changes only in reset} 2260 2320 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 2480 0 0 {name=NN10 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 2480 0 0 {name=l265 lab=NSEL2}
C {lab_pin.sym} 2220 2450 0 1 {name=l266 lab=sel4}
C {lab_pin.sym} 2220 2510 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 2220 2480 0 1 {name=l268 lab=VSS}
T {nfin=1: static ratio select, changes only in reset} 2260 2460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 2620 0 0 {name=NN11 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 2620 0 0 {name=l269 lab=NSEL1}
C {lab_pin.sym} 2220 2590 0 1 {name=l270 lab=sel4}
C {lab_pin.sym} 2220 2650 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 2220 2620 0 1 {name=l272 lab=VSS}
T {nfin=1: static ratio select, changes only in reset} 2260 2600 0 0 0.2 0.2 {}
T {SEL5 FOR N = 18, 20 AND 22} 3260 2120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 3300 2200 0 0 {name=NP12 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 2200 0 0 {name=l273 lab=NSEL1}
C {lab_pin.sym} 3320 2170 0 1 {name=l274 lab=nsel_low_p}
C {lab_pin.sym} 3320 2230 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 3320 2200 0 1 {name=l276 lab=VDD}
T {nfin=1: static ratio select, changes only in reset} 3360 2180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 2340 0 0 {name=NP13 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 2340 0 0 {name=l277 lab=NSEL0}
C {lab_pin.sym} 3320 2310 0 1 {name=l278 lab=nsel_low}
C {lab_pin.sym} 3320 2370 0 1 {name=l279 lab=nsel_low_p}
C {lab_pin.sym} 3320 2340 0 1 {name=l280 lab=VDD}
T {nfin=1: static ratio select, changes only in reset} 3360 2320 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 2480 0 0 {name=NN12 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 2480 0 0 {name=l281 lab=NSEL1}
C {lab_pin.sym} 3320 2450 0 1 {name=l282 lab=nsel_low}
C {lab_pin.sym} 3320 2510 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 3320 2480 0 1 {name=l284 lab=VSS}
T {nfin=1: static ratio select, changes only in reset} 3360 2460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 2620 0 0 {name=NN13 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 2620 0 0 {name=l285 lab=NSEL0}
C {lab_pin.sym} 3320 2590 0 1 {name=l286 lab=nsel_low}
C {lab_pin.sym} 3320 2650 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 3320 2620 0 1 {name=l288 lab=VSS}
T {nfin=1: static ratio select, changes only in reset} 3360 2600 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 2760 0 0 {name=NP14 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 2760 0 0 {name=l289 lab=NSEL2}
C {lab_pin.sym} 3320 2730 0 1 {name=l290 lab=sel5_p}
C {lab_pin.sym} 3320 2790 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 3320 2760 0 1 {name=l292 lab=VDD}
T {nfin=1: static ratio select, changes only in reset} 3360 2740 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 2900 0 0 {name=NP15 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 2900 0 0 {name=l293 lab=nsel_low}
C {lab_pin.sym} 3320 2870 0 1 {name=l294 lab=sel5}
C {lab_pin.sym} 3320 2930 0 1 {name=l295 lab=sel5_p}
C {lab_pin.sym} 3320 2900 0 1 {name=l296 lab=VDD}
T {nfin=1: static ratio select, changes only in reset} 3360 2880 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 3040 0 0 {name=NN14 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 3040 0 0 {name=l297 lab=NSEL2}
C {lab_pin.sym} 3320 3010 0 1 {name=l298 lab=sel5}
C {lab_pin.sym} 3320 3070 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 3320 3040 0 1 {name=l300 lab=VSS}
T {nfin=1: static ratio select, changes only in reset} 3360 3020 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 3180 0 0 {name=NN15 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 3180 0 0 {name=l301 lab=nsel_low}
C {lab_pin.sym} 3320 3150 0 1 {name=l302 lab=sel5}
C {lab_pin.sym} 3320 3210 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 3320 3180 0 1 {name=l304 lab=VSS}
T {nfin=1: static ratio select, changes only in reset} 3360 3160 0 0 0.2 0.2 {}
T {SEL6 FOR N = 22 AND 24} 4360 2120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 4400 2200 0 0 {name=NP16 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 2200 0 0 {name=l305 lab=NSEL2}
C {lab_pin.sym} 4420 2170 0 1 {name=l306 lab=sel6_p}
C {lab_pin.sym} 4420 2230 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 4420 2200 0 1 {name=l308 lab=VDD}
T {nfin=1: static ratio select, changes only in reset} 4460 2180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4400 2340 0 0 {name=NP17 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 2340 0 0 {name=l309 lab=NSEL1}
C {lab_pin.sym} 4420 2310 0 1 {name=l310 lab=sel6_b}
C {lab_pin.sym} 4420 2370 0 1 {name=l311 lab=sel6_p}
C {lab_pin.sym} 4420 2340 0 1 {name=l312 lab=VDD}
T {nfin=1: static ratio select, changes only in reset} 4460 2320 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4400 2480 0 0 {name=NP18 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 2480 0 0 {name=l313 lab=NSEL0}
C {lab_pin.sym} 4420 2450 0 1 {name=l314 lab=sel6_b}
C {lab_pin.sym} 4420 2510 0 1 {name=l315 lab=sel6_p}
C {lab_pin.sym} 4420 2480 0 1 {name=l316 lab=VDD}
T {nfin=1: static ratio select, changes only in reset} 4460 2460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4400 2620 0 0 {name=NN16 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 2620 0 0 {name=l317 lab=NSEL2}
C {lab_pin.sym} 4420 2590 0 1 {name=l318 lab=sel6_b}
C {lab_pin.sym} 4420 2650 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 4420 2620 0 1 {name=l320 lab=VSS}
T {nfin=1: static ratio select, changes only in reset} 4460 2600 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4400 2760 0 0 {name=NN17 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 2760 0 0 {name=l321 lab=NSEL1}
C {lab_pin.sym} 4420 2730 0 1 {name=l322 lab=sel6_b}
C {lab_pin.sym} 4420 2790 0 1 {name=l323 lab=sel6_n}
C {lab_pin.sym} 4420 2760 0 1 {name=l324 lab=VSS}
T {nfin=1: static ratio select, changes only in reset} 4460 2740 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4400 2900 0 0 {name=NN18 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 2900 0 0 {name=l325 lab=NSEL0}
C {lab_pin.sym} 4420 2870 0 1 {name=l326 lab=sel6_n}
C {lab_pin.sym} 4420 2930 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 4420 2900 0 1 {name=l328 lab=VSS}
T {nfin=1: static ratio select, changes only in reset} 4460 2880 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 4400 3040 0 0 {name=NP19 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 3040 0 0 {name=l329 lab=sel6_b}
C {lab_pin.sym} 4420 3010 0 1 {name=l330 lab=sel6}
C {lab_pin.sym} 4420 3070 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 4420 3040 0 1 {name=l332 lab=VDD}
T {nfin=1: static ratio select, changes only in reset} 4460 3020 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4400 3180 0 0 {name=NN19 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 4380 3180 0 0 {name=l333 lab=sel6_b}
C {lab_pin.sym} 4420 3150 0 1 {name=l334 lab=sel6}
C {lab_pin.sym} 4420 3210 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 4420 3180 0 1 {name=l336 lab=VSS}
T {nfin=1: static ratio select, changes only in reset} 4460 3160 0 0 0.2 0.2 {}
T {JOHNSON FEEDBACK} 5460 2120 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 5500 2200 0 0 {name=NP20 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 5480 2200 0 0 {name=l337 lab=q4}
C {lab_pin.sym} 5520 2170 0 1 {name=l338 lab=feedback_p1}
C {lab_pin.sym} 5520 2230 0 1 {name=l339 lab=VDD}
C {lab_pin.sym} 5520 2200 0 1 {name=l340 lab=VDD}
T {nfin=2: three-high pull-up, feedback settles 56 ps after Q and 262 ps before the next Q rise at ss 6.3 GHz} 5560 2180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 5500 2340 0 0 {name=NP21 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 5480 2340 0 0 {name=l341 lab=sel4}
C {lab_pin.sym} 5520 2310 0 1 {name=l342 lab=feedback_p1}
C {lab_pin.sym} 5520 2370 0 1 {name=l343 lab=VDD}
C {lab_pin.sym} 5520 2340 0 1 {name=l344 lab=VDD}
T {nfin=2: three-high pull-up, feedback settles 56 ps after Q and 262 ps before the next Q rise at ss 6.3 GHz} 5560 2320 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 5500 2480 0 0 {name=NP22 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 5480 2480 0 0 {name=l345 lab=q5}
C {lab_pin.sym} 5520 2450 0 1 {name=l346 lab=feedback_p2}
C {lab_pin.sym} 5520 2510 0 1 {name=l347 lab=feedback_p1}
C {lab_pin.sym} 5520 2480 0 1 {name=l348 lab=VDD}
T {nfin=2: three-high pull-up, feedback settles 56 ps after Q and 262 ps before the next Q rise at ss 6.3 GHz} 5560 2460 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 5500 2620 0 0 {name=NP23 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 5480 2620 0 0 {name=l349 lab=sel5}
C {lab_pin.sym} 5520 2590 0 1 {name=l350 lab=feedback_p2}
C {lab_pin.sym} 5520 2650 0 1 {name=l351 lab=feedback_p1}
C {lab_pin.sym} 5520 2620 0 1 {name=l352 lab=VDD}
T {nfin=2: three-high pull-up, feedback settles 56 ps after Q and 262 ps before the next Q rise at ss 6.3 GHz} 5560 2600 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 5500 2760 0 0 {name=NP24 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 5480 2760 0 0 {name=l353 lab=q6}
C {lab_pin.sym} 5520 2730 0 1 {name=l354 lab=feedback}
C {lab_pin.sym} 5520 2790 0 1 {name=l355 lab=feedback_p2}
C {lab_pin.sym} 5520 2760 0 1 {name=l356 lab=VDD}
T {nfin=2: three-high pull-up, feedback settles 56 ps after Q and 262 ps before the next Q rise at ss 6.3 GHz} 5560 2740 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 5500 2900 0 0 {name=NP25 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 5480 2900 0 0 {name=l357 lab=sel6}
C {lab_pin.sym} 5520 2870 0 1 {name=l358 lab=feedback}
C {lab_pin.sym} 5520 2930 0 1 {name=l359 lab=feedback_p2}
C {lab_pin.sym} 5520 2900 0 1 {name=l360 lab=VDD}
T {nfin=2: three-high pull-up, feedback settles 56 ps after Q and 262 ps before the next Q rise at ss 6.3 GHz} 5560 2880 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5500 3040 0 0 {name=NN20 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 3040 0 0 {name=l361 lab=q4}
C {lab_pin.sym} 5520 3010 0 1 {name=l362 lab=feedback}
C {lab_pin.sym} 5520 3070 0 1 {name=l363 lab=feedback_n1}
C {lab_pin.sym} 5520 3040 0 1 {name=l364 lab=VSS}
T {nfin=1: two-high pull-down, feedback falls faster than it rises} 5560 3020 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5500 3180 0 0 {name=NN21 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 3180 0 0 {name=l365 lab=sel4}
C {lab_pin.sym} 5520 3150 0 1 {name=l366 lab=feedback_n1}
C {lab_pin.sym} 5520 3210 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 5520 3180 0 1 {name=l368 lab=VSS}
T {nfin=1: two-high pull-down, feedback falls faster than it rises} 5560 3160 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5500 3320 0 0 {name=NN22 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 3320 0 0 {name=l369 lab=q5}
C {lab_pin.sym} 5520 3290 0 1 {name=l370 lab=feedback}
C {lab_pin.sym} 5520 3350 0 1 {name=l371 lab=feedback_n2}
C {lab_pin.sym} 5520 3320 0 1 {name=l372 lab=VSS}
T {nfin=1: two-high pull-down, feedback falls faster than it rises} 5560 3300 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5500 3460 0 0 {name=NN23 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 3460 0 0 {name=l373 lab=sel5}
C {lab_pin.sym} 5520 3430 0 1 {name=l374 lab=feedback_n2}
C {lab_pin.sym} 5520 3490 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 5520 3460 0 1 {name=l376 lab=VSS}
T {nfin=1: two-high pull-down, feedback falls faster than it rises} 5560 3440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5500 3600 0 0 {name=NN24 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 3600 0 0 {name=l377 lab=q6}
C {lab_pin.sym} 5520 3570 0 1 {name=l378 lab=feedback}
C {lab_pin.sym} 5520 3630 0 1 {name=l379 lab=feedback_n3}
C {lab_pin.sym} 5520 3600 0 1 {name=l380 lab=VSS}
T {nfin=1: two-high pull-down, feedback falls faster than it rises} 5560 3580 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 5500 3740 0 0 {name=NN25 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 5480 3740 0 0 {name=l381 lab=sel6}
C {lab_pin.sym} 5520 3710 0 1 {name=l382 lab=feedback_n3}
C {lab_pin.sym} 5520 3770 0 1 {name=l383 lab=VSS}
C {lab_pin.sym} 5520 3740 0 1 {name=l384 lab=VSS}
T {nfin=1: two-high pull-down, feedback falls faster than it rises} 5560 3720 0 0 0.2 0.2 {}
T {Q1 FOR THE WINDOW} -40 4320 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 4400 0 0 {name=NP8 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 4400 0 0 {name=l385 lab=q1_b}
C {lab_pin.sym} 20 4370 0 1 {name=l386 lab=q1}
C {lab_pin.sym} 20 4430 0 1 {name=l387 lab=VDD}
C {lab_pin.sym} 20 4400 0 1 {name=l388 lab=VDD}
T {nfin=2: q1 drives the two window flip-flops, private so the STATE0 load stays off the window path} 60 4380 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 4540 0 0 {name=NN8 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 4540 0 0 {name=l389 lab=q1_b}
C {lab_pin.sym} 20 4510 0 1 {name=l390 lab=q1}
C {lab_pin.sym} 20 4570 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 20 4540 0 1 {name=l392 lab=VSS}
T {nfin=2: q1 drives the two window flip-flops, private so the STATE0 load stays off the window path} 60 4520 0 0 0.2 0.2 {}
T {SAMPLE ON NODE FALLING} 1060 4320 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1100 4400 0 0 {name=NP30 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 4400 0 0 {name=l393 lab=q1}
C {lab_pin.sym} 1120 4370 0 1 {name=l394 lab=sample_x}
C {lab_pin.sym} 1120 4430 0 1 {name=l395 lab=VDD}
C {lab_pin.sym} 1120 4400 0 1 {name=l396 lab=VDD}
T {nfin=1: sample_b settles 17 to 29 ps after NODE fall at ss, a whole period before it is used} 1160 4380 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 4540 0 0 {name=NN30 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 4540 0 0 {name=l397 lab=NODE}
C {lab_pin.sym} 1120 4510 0 1 {name=l398 lab=sample_x}
C {lab_pin.sym} 1120 4570 0 1 {name=l399 lab=sample_n1}
C {lab_pin.sym} 1120 4540 0 1 {name=l400 lab=VSS}
T {nfin=1: sample_b settles 17 to 29 ps after NODE fall at ss, a whole period before it is used} 1160 4520 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 4680 0 0 {name=NN31 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 4680 0 0 {name=l401 lab=q1}
C {lab_pin.sym} 1120 4650 0 1 {name=l402 lab=sample_n1}
C {lab_pin.sym} 1120 4710 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 1120 4680 0 1 {name=l404 lab=VSS}
T {nfin=1: sample_b settles 17 to 29 ps after NODE fall at ss, a whole period before it is used} 1160 4660 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 4820 0 0 {name=NN32 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 4820 0 0 {name=l405 lab=NODE}
C {lab_pin.sym} 1120 4790 0 1 {name=l406 lab=sample_y}
C {lab_pin.sym} 1120 4850 0 1 {name=l407 lab=VSS}
C {lab_pin.sym} 1120 4820 0 1 {name=l408 lab=VSS}
T {nfin=1: sample_b settles 17 to 29 ps after NODE fall at ss, a whole period before it is used} 1160 4800 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1100 4960 0 0 {name=NP31 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 4960 0 0 {name=l409 lab=sample_x}
C {lab_pin.sym} 1120 4930 0 1 {name=l410 lab=sample_y}
C {lab_pin.sym} 1120 4990 0 1 {name=l411 lab=sample_p1}
C {lab_pin.sym} 1120 4960 0 1 {name=l412 lab=VDD}
T {nfin=1: sample_b settles 17 to 29 ps after NODE fall at ss, a whole period before it is used} 1160 4940 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1100 5100 0 0 {name=NP32 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 5100 0 0 {name=l413 lab=NODE}
C {lab_pin.sym} 1120 5070 0 1 {name=l414 lab=sample_p1}
C {lab_pin.sym} 1120 5130 0 1 {name=l415 lab=VDD}
C {lab_pin.sym} 1120 5100 0 1 {name=l416 lab=VDD}
T {nfin=1: sample_b settles 17 to 29 ps after NODE fall at ss, a whole period before it is used} 1160 5080 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 5240 0 0 {name=NN33 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 5240 0 0 {name=l417 lab=sample_y}
C {lab_pin.sym} 1120 5210 0 1 {name=l418 lab=sample_b}
C {lab_pin.sym} 1120 5270 0 1 {name=l419 lab=VSS}
C {lab_pin.sym} 1120 5240 0 1 {name=l420 lab=VSS}
T {nfin=1: sample_b settles 17 to 29 ps after NODE fall at ss, a whole period before it is used} 1160 5220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1100 5380 0 0 {name=NP33 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 5380 0 0 {name=l421 lab=NODE}
C {lab_pin.sym} 1120 5350 0 1 {name=l422 lab=sample_b}
C {lab_pin.sym} 1120 5410 0 1 {name=l423 lab=sample_p2}
C {lab_pin.sym} 1120 5380 0 1 {name=l424 lab=VDD}
T {nfin=1: sample_b settles 17 to 29 ps after NODE fall at ss, a whole period before it is used} 1160 5360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1100 5520 0 0 {name=NP34 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 5520 0 0 {name=l425 lab=sample_y}
C {lab_pin.sym} 1120 5490 0 1 {name=l426 lab=sample_p2}
C {lab_pin.sym} 1120 5550 0 1 {name=l427 lab=VDD}
C {lab_pin.sym} 1120 5520 0 1 {name=l428 lab=VDD}
T {nfin=1: sample_b settles 17 to 29 ps after NODE fall at ss, a whole period before it is used} 1160 5500 0 0 0.2 0.2 {}
T {WINDOW ON NODE FALLING} 2160 4320 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 2200 4400 0 0 {name=NP40 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 4400 0 0 {name=l429 lab=q1}
C {lab_pin.sym} 2220 4370 0 1 {name=l430 lab=window_x}
C {lab_pin.sym} 2220 4430 0 1 {name=l431 lab=VDD}
C {lab_pin.sym} 2220 4400 0 1 {name=l432 lab=VDD}
T {nfin=1: window input pull-up, a whole NODE period to settle} 2260 4380 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 4540 0 0 {name=NP41 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 4540 0 0 {name=l433 lab=sample_b}
C {lab_pin.sym} 2220 4510 0 1 {name=l434 lab=window_x}
C {lab_pin.sym} 2220 4570 0 1 {name=l435 lab=VDD}
C {lab_pin.sym} 2220 4540 0 1 {name=l436 lab=VDD}
T {nfin=1: window input pull-up, a whole NODE period to settle} 2260 4520 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 4680 0 0 {name=NN40 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2180 4680 0 0 {name=l437 lab=NODE}
C {lab_pin.sym} 2220 4650 0 1 {name=l438 lab=window_x}
C {lab_pin.sym} 2220 4710 0 1 {name=l439 lab=window_n1}
C {lab_pin.sym} 2220 4680 0 1 {name=l440 lab=VSS}
T {nfin=2: three-high pull-down of the window input stage} 2260 4660 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 4820 0 0 {name=NN41 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2180 4820 0 0 {name=l441 lab=q1}
C {lab_pin.sym} 2220 4790 0 1 {name=l442 lab=window_n1}
C {lab_pin.sym} 2220 4850 0 1 {name=l443 lab=window_n2}
C {lab_pin.sym} 2220 4820 0 1 {name=l444 lab=VSS}
T {nfin=2: three-high pull-down of the window input stage} 2260 4800 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 4960 0 0 {name=NN42 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2180 4960 0 0 {name=l445 lab=sample_b}
C {lab_pin.sym} 2220 4930 0 1 {name=l446 lab=window_n2}
C {lab_pin.sym} 2220 4990 0 1 {name=l447 lab=VSS}
C {lab_pin.sym} 2220 4960 0 1 {name=l448 lab=VSS}
T {nfin=2: three-high pull-down of the window input stage} 2260 4940 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 5100 0 0 {name=NN43 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2180 5100 0 0 {name=l449 lab=NODE}
C {lab_pin.sym} 2220 5070 0 1 {name=l450 lab=window_y}
C {lab_pin.sym} 2220 5130 0 1 {name=l451 lab=VSS}
C {lab_pin.sym} 2220 5100 0 1 {name=l452 lab=VSS}
T {nfin=1: window_y predischarge while NODE is high} 2260 5080 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 5240 0 0 {name=NP42 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2180 5240 0 0 {name=l453 lab=window_x}
C {lab_pin.sym} 2220 5210 0 1 {name=l454 lab=window_y}
C {lab_pin.sym} 2220 5270 0 1 {name=l455 lab=window_p1}
C {lab_pin.sym} 2220 5240 0 1 {name=l456 lab=VDD}
T {nfin=4 lvt: window_y charge, WIN rise 33 ps after NODE fall at ss with rvt nfin=2, 25 ps here} 2260 5220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 5380 0 0 {name=NP43 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2180 5380 0 0 {name=l457 lab=NODE}
C {lab_pin.sym} 2220 5350 0 1 {name=l458 lab=window_p1}
C {lab_pin.sym} 2220 5410 0 1 {name=l459 lab=VDD}
C {lab_pin.sym} 2220 5380 0 1 {name=l460 lab=VDD}
T {nfin=4 lvt: window_y charge, WIN rise 33 ps after NODE fall at ss with rvt nfin=2, 25 ps here} 2260 5360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 5520 0 0 {name=NN44 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2180 5520 0 0 {name=l461 lab=window_y}
C {lab_pin.sym} 2220 5490 0 1 {name=l462 lab=window_b}
C {lab_pin.sym} 2220 5550 0 1 {name=l463 lab=window_n3}
C {lab_pin.sym} 2220 5520 0 1 {name=l464 lab=VSS}
T {nfin=4 lvt: window_b pull-down with the reset foot, sets the WIN rise} 2260 5500 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 5660 0 0 {name=NN45 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2180 5660 0 0 {name=l465 lab=RSTN}
C {lab_pin.sym} 2220 5630 0 1 {name=l466 lab=window_n3}
C {lab_pin.sym} 2220 5690 0 1 {name=l467 lab=VSS}
C {lab_pin.sym} 2220 5660 0 1 {name=l468 lab=VSS}
T {nfin=4 lvt: window_b pull-down with the reset foot, sets the WIN rise} 2260 5640 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 5800 0 0 {name=NP44 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2180 5800 0 0 {name=l469 lab=NODE}
C {lab_pin.sym} 2220 5770 0 1 {name=l470 lab=window_b}
C {lab_pin.sym} 2220 5830 0 1 {name=l471 lab=window_p2}
C {lab_pin.sym} 2220 5800 0 1 {name=l472 lab=VDD}
T {nfin=2 lvt: window_b pull-up sets the WIN fall, 25 ps after NODE fall at ss} 2260 5780 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 5940 0 0 {name=NP45 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2180 5940 0 0 {name=l473 lab=window_y}
C {lab_pin.sym} 2220 5910 0 1 {name=l474 lab=window_p2}
C {lab_pin.sym} 2220 5970 0 1 {name=l475 lab=VDD}
C {lab_pin.sym} 2220 5940 0 1 {name=l476 lab=VDD}
T {nfin=2 lvt: window_b pull-up sets the WIN fall, 25 ps after NODE fall at ss} 2260 5920 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 6080 0 0 {name=NP46 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2180 6080 0 0 {name=l477 lab=RSTN}
C {lab_pin.sym} 2220 6050 0 1 {name=l478 lab=window_b}
C {lab_pin.sym} 2220 6110 0 1 {name=l479 lab=VDD}
C {lab_pin.sym} 2220 6080 0 1 {name=l480 lab=VDD}
T {nfin=1 lvt: holds window_b high in reset so WIN is low with NODE stopped} 2260 6060 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 6220 0 0 {name=NP47 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 2180 6220 0 0 {name=l481 lab=window_b}
C {lab_pin.sym} 2220 6190 0 1 {name=l482 lab=WIN}
C {lab_pin.sym} 2220 6250 0 1 {name=l483 lab=VDD}
C {lab_pin.sym} 2220 6220 0 1 {name=l484 lab=VDD}
T {nfin=5 lvt: WIN into 1 fF and the pfd gate, nfin=1 gave 43 ps at ss} 2260 6200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 6360 0 0 {name=NN47 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 2180 6360 0 0 {name=l485 lab=window_b}
C {lab_pin.sym} 2220 6330 0 1 {name=l486 lab=WIN}
C {lab_pin.sym} 2220 6390 0 1 {name=l487 lab=VSS}
C {lab_pin.sym} 2220 6360 0 1 {name=l488 lab=VSS}
T {nfin=5 lvt: WIN pull-down, matched} 2260 6340 0 0 0.2 0.2 {}
T {OUTPUTS} 3260 4320 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 3300 4400 0 0 {name=NP50 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 4400 0 0 {name=l489 lab=q2}
C {lab_pin.sym} 3320 4370 0 1 {name=l490 lab=DIVCLK}
C {lab_pin.sym} 3320 4430 0 1 {name=l491 lab=VDD}
C {lab_pin.sym} 3320 4400 0 1 {name=l492 lab=VDD}
T {nfin=1: static outputs into 1 fF and one logic input} 3360 4380 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 4540 0 0 {name=NN50 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 4540 0 0 {name=l493 lab=q2}
C {lab_pin.sym} 3320 4510 0 1 {name=l494 lab=DIVCLK}
C {lab_pin.sym} 3320 4570 0 1 {name=l495 lab=VSS}
C {lab_pin.sym} 3320 4540 0 1 {name=l496 lab=VSS}
T {nfin=1: static outputs into 1 fF and one logic input} 3360 4520 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 4680 0 0 {name=NP51 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 4680 0 0 {name=l497 lab=q1_b}
C {lab_pin.sym} 3320 4650 0 1 {name=l498 lab=STATE0}
C {lab_pin.sym} 3320 4710 0 1 {name=l499 lab=VDD}
C {lab_pin.sym} 3320 4680 0 1 {name=l500 lab=VDD}
T {nfin=1: static outputs into 1 fF and one logic input} 3360 4660 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 4820 0 0 {name=NN51 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 4820 0 0 {name=l501 lab=q1_b}
C {lab_pin.sym} 3320 4790 0 1 {name=l502 lab=STATE0}
C {lab_pin.sym} 3320 4850 0 1 {name=l503 lab=VSS}
C {lab_pin.sym} 3320 4820 0 1 {name=l504 lab=VSS}
T {nfin=1: static outputs into 1 fF and one logic input} 3360 4800 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 4960 0 0 {name=NP52 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 4960 0 0 {name=l505 lab=DIVCLK}
C {lab_pin.sym} 3320 4930 0 1 {name=l506 lab=STATE1}
C {lab_pin.sym} 3320 4990 0 1 {name=l507 lab=VDD}
C {lab_pin.sym} 3320 4960 0 1 {name=l508 lab=VDD}
T {nfin=1: static outputs into 1 fF and one logic input} 3360 4940 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 5100 0 0 {name=NN52 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 5100 0 0 {name=l509 lab=DIVCLK}
C {lab_pin.sym} 3320 5070 0 1 {name=l510 lab=STATE1}
C {lab_pin.sym} 3320 5130 0 1 {name=l511 lab=VSS}
C {lab_pin.sym} 3320 5100 0 1 {name=l512 lab=VSS}
T {nfin=1: static outputs into 1 fF and one logic input} 3360 5080 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 3300 5240 0 0 {name=NP53 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 5240 0 0 {name=l513 lab=q3_b}
C {lab_pin.sym} 3320 5210 0 1 {name=l514 lab=STATE2}
C {lab_pin.sym} 3320 5270 0 1 {name=l515 lab=VDD}
C {lab_pin.sym} 3320 5240 0 1 {name=l516 lab=VDD}
T {nfin=1: static outputs into 1 fF and one logic input} 3360 5220 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3300 5380 0 0 {name=NN53 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3280 5380 0 0 {name=l517 lab=q3_b}
C {lab_pin.sym} 3320 5350 0 1 {name=l518 lab=STATE2}
C {lab_pin.sym} 3320 5410 0 1 {name=l519 lab=VSS}
C {lab_pin.sym} 3320 5380 0 1 {name=l520 lab=VSS}
T {nfin=1: static outputs into 1 fF and one logic input} 3360 5360 0 0 0.2 0.2 {}
T {Generated by tools/schematics/divider_cells.py from counter.sp and counter.reasons} -400 -800 0 0 0.3 0.3 {}
