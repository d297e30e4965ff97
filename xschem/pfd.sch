v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=PREF}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=NODE}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=WIN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -320 0 0 {name=p5 lab=UP}
C {opin.sym} -400 -300 0 0 {name=p6 lab=UPB}
C {opin.sym} -400 -280 0 0 {name=p7 lab=DN}
C {opin.sym} -400 -260 0 0 {name=p8 lab=DNB}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VSS}
C {asap7/pfet.sym} 0 0 0 0 {name=N1p1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PREF}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=CLKUPB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {matched gate pair: same NAND2 and inverter, PREF and NODE on the input next to the output} 60 -40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 0 0 0 {name=N1p2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=CLKUPB}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
C {asap7/nfet.sym} 1000 0 0 0 {name=N1n1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=PREF}
C {lab_pin.sym} 1020 -30 0 1 {name=l10 lab=CLKUPB}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=CLKUPB_STACK1}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
C {asap7/nfet.sym} 1500 0 0 0 {name=N1n2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 1520 -30 0 1 {name=l14 lab=CLKUPB_STACK1}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
C {asap7/pfet.sym} 0 250 0 0 {name=N2p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 250 0 0 {name=l17 lab=CLKUPB}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=CLKUP}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=VDD}
T {2 fins, same load as N4} 60 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 250 0 0 {name=N2n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 480 250 0 0 {name=l21 lab=CLKUPB}
C {lab_pin.sym} 520 220 0 1 {name=l22 lab=CLKUP}
C {lab_pin.sym} 520 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 250 0 1 {name=l24 lab=VSS}
C {asap7/pfet.sym} 1000 250 0 0 {name=N3p1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 250 0 0 {name=l25 lab=NODE}
C {lab_pin.sym} 1020 220 0 1 {name=l26 lab=CLKDNB}
C {lab_pin.sym} 1020 280 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 250 0 1 {name=l28 lab=VDD}
T {twin of N1} 1060 210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 250 0 0 {name=N3p2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1480 250 0 0 {name=l29 lab=WIN}
C {lab_pin.sym} 1520 220 0 1 {name=l30 lab=CLKDNB}
C {lab_pin.sym} 1520 280 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1520 250 0 1 {name=l32 lab=VDD}
C {asap7/nfet.sym} 0 500 0 0 {name=N3n1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=NODE}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=CLKDNB}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=CLKDNB_STACK1}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=VSS}
C {asap7/nfet.sym} 500 500 0 0 {name=N3n2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 480 500 0 0 {name=l37 lab=WIN}
C {lab_pin.sym} 520 470 0 1 {name=l38 lab=CLKDNB_STACK1}
C {lab_pin.sym} 520 530 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 500 0 1 {name=l40 lab=VSS}
C {asap7/pfet.sym} 1000 500 0 0 {name=N4p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 500 0 0 {name=l41 lab=CLKDNB}
C {lab_pin.sym} 1020 470 0 1 {name=l42 lab=CLKDN}
C {lab_pin.sym} 1020 530 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 500 0 1 {name=l44 lab=VDD}
T {twin of N2} 1060 460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 500 0 0 {name=N4n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1480 500 0 0 {name=l45 lab=CLKDNB}
C {lab_pin.sym} 1520 470 0 1 {name=l46 lab=CLKDN}
C {lab_pin.sym} 1520 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 500 0 1 {name=l48 lab=VSS}
C {asap7/pfet.sym} 0 750 0 0 {name=N5 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 750 0 0 {name=l49 lab=CLKUP}
C {lab_pin.sym} 20 720 0 1 {name=l50 lab=ARMUP_STACK}
C {lab_pin.sym} 20 780 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=VDD}
T {arming stack: ARMUP recharges only when CLKUP is low and RST is released} 60 710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 750 0 0 {name=N6 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 480 750 0 0 {name=l53 lab=RST}
C {lab_pin.sym} 520 720 0 1 {name=l54 lab=ARMUP}
C {lab_pin.sym} 520 780 0 1 {name=l55 lab=ARMUP_STACK}
C {lab_pin.sym} 520 750 0 1 {name=l56 lab=VDD}
C {asap7/nfet.sym} 1000 750 0 0 {name=N7 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 750 0 0 {name=l57 lab=RST}
C {lab_pin.sym} 1020 720 0 1 {name=l58 lab=ARMUP}
C {lab_pin.sym} 1020 780 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 750 0 1 {name=l60 lab=VSS}
T {2 fins: ARMUP falls 6 ps after RST at tt} 1060 710 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 750 0 0 {name=N8 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1480 750 0 0 {name=l61 lab=ARMUP}
C {lab_pin.sym} 1520 720 0 1 {name=l62 lab=SETUPB}
C {lab_pin.sym} 1520 780 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1520 750 0 1 {name=l64 lab=VDD}
T {SETB pull-up on reset, 2 fins} 1560 710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1000 0 0 {name=N9 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} -20 1000 0 0 {name=l65 lab=CLKUP}
C {lab_pin.sym} 20 970 0 1 {name=l66 lab=SETUPB}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=SETUPB_STACK}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=VSS}
T {3 fins: set path beats the keeper, UP rises 36 ps after PREF at tt} 60 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 1000 0 0 {name=N10 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 480 1000 0 0 {name=l69 lab=ARMUP}
C {lab_pin.sym} 520 970 0 1 {name=l70 lab=SETUPB_STACK}
C {lab_pin.sym} 520 1030 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 520 1000 0 1 {name=l72 lab=VSS}
C {asap7/pfet.sym} 1000 1000 0 0 {name=N11 model=pmos_rvt l=60n nfin=1}
C {lab_pin.sym} 980 1000 0 0 {name=l73 lab=UP}
C {lab_pin.sym} 1020 970 0 1 {name=l74 lab=SETUPB}
C {lab_pin.sym} 1020 1030 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1020 1000 0 1 {name=l76 lab=VDD}
T {weak keeper, 1 fin l=60n: holds SETB through the 2 to 4 ns waits and yields to N8 and N9} 1060 960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 1000 0 0 {name=N12 model=nmos_rvt l=60n nfin=1}
C {lab_pin.sym} 1480 1000 0 0 {name=l77 lab=UP}
C {lab_pin.sym} 1520 970 0 1 {name=l78 lab=SETUPB}
C {lab_pin.sym} 1520 1030 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 1000 0 1 {name=l80 lab=VSS}
C {asap7/pfet.sym} 0 1250 0 0 {name=N13p model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} -20 1250 0 0 {name=l81 lab=SETUPB}
C {lab_pin.sym} 20 1220 0 1 {name=l82 lab=UP}
C {lab_pin.sym} 20 1280 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 1250 0 1 {name=l84 lab=VDD}
T {4 fins: UP rises in 14 ps at tt with UPB, the reset NOR and 1 fF (2 fins gave a 47 ps overlap)} 60 1210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 1250 0 0 {name=N13n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 480 1250 0 0 {name=l85 lab=SETUPB}
C {lab_pin.sym} 520 1220 0 1 {name=l86 lab=UP}
C {lab_pin.sym} 520 1280 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 520 1250 0 1 {name=l88 lab=VSS}
C {asap7/pfet.sym} 1000 1250 0 0 {name=N14p model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 980 1250 0 0 {name=l89 lab=UP}
C {lab_pin.sym} 1020 1220 0 1 {name=l90 lab=UPB}
C {lab_pin.sym} 1020 1280 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1020 1250 0 1 {name=l92 lab=VDD}
T {4 fins: UPB drives the 4-fin pump switch one stage after UP, so it is made fast; 2 fins left 0.6 ps more static offset at tt} 1060 1210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 1250 0 0 {name=N14n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1480 1250 0 0 {name=l93 lab=UP}
C {lab_pin.sym} 1520 1220 0 1 {name=l94 lab=UPB}
C {lab_pin.sym} 1520 1280 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 1250 0 1 {name=l96 lab=VSS}
C {asap7/pfet.sym} 0 1500 0 0 {name=N15 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 1500 0 0 {name=l97 lab=CLKDN}
C {lab_pin.sym} 20 1470 0 1 {name=l98 lab=ARMDN_STACK}
C {lab_pin.sym} 20 1530 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l100 lab=VDD}
T {twin of N5} 60 1460 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 1500 0 0 {name=N16 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 480 1500 0 0 {name=l101 lab=RST}
C {lab_pin.sym} 520 1470 0 1 {name=l102 lab=ARMDN}
C {lab_pin.sym} 520 1530 0 1 {name=l103 lab=ARMDN_STACK}
C {lab_pin.sym} 520 1500 0 1 {name=l104 lab=VDD}
C {asap7/nfet.sym} 1000 1500 0 0 {name=N17 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 1500 0 0 {name=l105 lab=RST}
C {lab_pin.sym} 1020 1470 0 1 {name=l106 lab=ARMDN}
C {lab_pin.sym} 1020 1530 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1020 1500 0 1 {name=l108 lab=VSS}
C {asap7/pfet.sym} 1500 1500 0 0 {name=N18 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1480 1500 0 0 {name=l109 lab=ARMDN}
C {lab_pin.sym} 1520 1470 0 1 {name=l110 lab=SETDNB}
C {lab_pin.sym} 1520 1530 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1520 1500 0 1 {name=l112 lab=VDD}
C {asap7/nfet.sym} 0 1750 0 0 {name=N19 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} -20 1750 0 0 {name=l113 lab=CLKDN}
C {lab_pin.sym} 20 1720 0 1 {name=l114 lab=SETDNB}
C {lab_pin.sym} 20 1780 0 1 {name=l115 lab=SETDNB_STACK}
C {lab_pin.sym} 20 1750 0 1 {name=l116 lab=VSS}
T {twin of N9} 60 1710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 1750 0 0 {name=N20 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 480 1750 0 0 {name=l117 lab=ARMDN}
C {lab_pin.sym} 520 1720 0 1 {name=l118 lab=SETDNB_STACK}
C {lab_pin.sym} 520 1780 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 520 1750 0 1 {name=l120 lab=VSS}
C {asap7/pfet.sym} 1000 1750 0 0 {name=N21 model=pmos_rvt l=60n nfin=1}
C {lab_pin.sym} 980 1750 0 0 {name=l121 lab=DN}
C {lab_pin.sym} 1020 1720 0 1 {name=l122 lab=SETDNB}
C {lab_pin.sym} 1020 1780 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1020 1750 0 1 {name=l124 lab=VDD}
T {twin of N11} 1060 1710 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 1750 0 0 {name=N22 model=nmos_rvt l=60n nfin=1}
C {lab_pin.sym} 1480 1750 0 0 {name=l125 lab=DN}
C {lab_pin.sym} 1520 1720 0 1 {name=l126 lab=SETDNB}
C {lab_pin.sym} 1520 1780 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1520 1750 0 1 {name=l128 lab=VSS}
C {asap7/pfet.sym} 0 2000 0 0 {name=N23p model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} -20 2000 0 0 {name=l129 lab=SETDNB}
C {lab_pin.sym} 20 1970 0 1 {name=l130 lab=DN}
C {lab_pin.sym} 20 2030 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l132 lab=VDD}
T {twin of N13, DN drives the NMOS pump switch directly} 60 1960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 2000 0 0 {name=N23n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 480 2000 0 0 {name=l133 lab=SETDNB}
C {lab_pin.sym} 520 1970 0 1 {name=l134 lab=DN}
C {lab_pin.sym} 520 2030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 520 2000 0 1 {name=l136 lab=VSS}
C {asap7/pfet.sym} 1000 2000 0 0 {name=N24p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 2000 0 0 {name=l137 lab=DN}
C {lab_pin.sym} 1020 1970 0 1 {name=l138 lab=DNB}
C {lab_pin.sym} 1020 2030 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1020 2000 0 1 {name=l140 lab=VDD}
T {twin of N14} 1060 1960 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 2000 0 0 {name=N24n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1480 2000 0 0 {name=l141 lab=DN}
C {lab_pin.sym} 1520 1970 0 1 {name=l142 lab=DNB}
C {lab_pin.sym} 1520 2030 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1520 2000 0 1 {name=l144 lab=VSS}
C {asap7/pfet.sym} 0 2250 0 0 {name=N25 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} -20 2250 0 0 {name=l145 lab=SETUPB}
C {lab_pin.sym} 20 2220 0 1 {name=l146 lab=RST}
C {lab_pin.sym} 20 2280 0 1 {name=l147 lab=RST_STACK}
C {lab_pin.sym} 20 2250 0 1 {name=l148 lab=VDD}
T {reset from both SETB nodes in one gate: UP and DN overlap 27 ps at tt, 40 ss, 20 ff} 60 2210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 2250 0 0 {name=N26 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 480 2250 0 0 {name=l149 lab=SETDNB}
C {lab_pin.sym} 520 2220 0 1 {name=l150 lab=RST_STACK}
C {lab_pin.sym} 520 2280 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 520 2250 0 1 {name=l152 lab=VDD}
C {asap7/pfet.sym} 1000 2250 0 0 {name=N27 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 2250 0 0 {name=l153 lab=EN}
C {lab_pin.sym} 1020 2220 0 1 {name=l154 lab=RST}
C {lab_pin.sym} 1020 2280 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1020 2250 0 1 {name=l156 lab=VDD}
T {EN low holds both flip-flops reset, so a late NODE edge cannot leave DN high} 1060 2210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 2250 0 0 {name=N28 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1480 2250 0 0 {name=l157 lab=SETUPB}
C {lab_pin.sym} 1520 2220 0 1 {name=l158 lab=RST}
C {lab_pin.sym} 1520 2280 0 1 {name=l159 lab=RST_ENABLE}
C {lab_pin.sym} 1520 2250 0 1 {name=l160 lab=VSS}
C {asap7/nfet.sym} 0 2500 0 0 {name=N29 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 2500 0 0 {name=l161 lab=SETDNB}
C {lab_pin.sym} 20 2470 0 1 {name=l162 lab=RST}
C {lab_pin.sym} 20 2530 0 1 {name=l163 lab=RST_ENABLE}
C {lab_pin.sym} 20 2500 0 1 {name=l164 lab=VSS}
C {asap7/nfet.sym} 500 2500 0 0 {name=N30 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 480 2500 0 0 {name=l165 lab=EN}
C {lab_pin.sym} 520 2470 0 1 {name=l166 lab=RST_ENABLE}
C {lab_pin.sym} 520 2530 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 520 2500 0 1 {name=l168 lab=VSS}
T {4 fins in series with the release path} 560 2460 0 0 0.2 0.2 {}
T {Generated by tools/schematics/pump_cells.py from pfd.spec} -400 -800 0 0 0.3 0.3 {}
