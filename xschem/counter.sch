v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 200 0 0 {name=p1 lab=CLK}
C {ipin.sym} 600 680 0 0 {name=p2 lab=NSEL0}
C {ipin.sym} 600 640 0 0 {name=p3 lab=NSEL1}
C {ipin.sym} 600 600 0 0 {name=p4 lab=NSEL2}
C {ipin.sym} -900 -250 0 0 {name=p5 lab=RSTN}
C {ipin.sym} -700 2400 0 0 {name=p6 lab=NODE}
C {opin.sym} 4900 2050 0 0 {name=p7 lab=WIN}
C {opin.sym} 3700 -900 0 0 {name=p8 lab=DIVCLK}
C {opin.sym} 3700 -950 0 0 {name=p9 lab=STATE0}
C {opin.sym} 3700 -850 0 0 {name=p10 lab=STATE1}
C {opin.sym} 3700 -800 0 0 {name=p11 lab=STATE2}
C {iopin.sym} -900 -1100 0 1 {name=p12 lab=VDD}
C {iopin.sym} -900 -1070 0 1 {name=p13 lab=VSS}
T {OUTPUTS} 460 -1100 0 0 0.3 0.3 {}
T {1 fin: static outputs, each into 1 fF and one logic input} 460 -1050 0 0 0.2 0.2 {}
C {gates/counter_inv.sym} 540 -600 0 0 {name=xstate0 nn=1 np=1}
C {lab_pin.sym} 540 -640 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 540 -560 0 1 {name=l2 lab=VSS}
N 500 -600 500 0 {lab=q1_b}
N 500 0 500 1900 {lab=q1_b}
N 580 -600 620 -600 {lab=STATE0}
N 620 -600 620 -950 {lab=STATE0}
N 620 -950 3700 -950 {lab=STATE0}
C {gates/counter_inv.sym} 1140 -600 0 0 {name=xdivclk nn=1 np=1}
C {lab_pin.sym} 1140 -640 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 1140 -560 0 1 {name=l4 lab=VSS}
N 1100 0 1100 -600 {lab=q2}
N 1180 -600 1300 -600 {lab=DIVCLK}
N 1220 -600 1220 -900 {lab=DIVCLK}
N 1220 -900 3700 -900 {lab=DIVCLK}
C {gates/counter_inv.sym} 1340 -600 0 0 {name=xstate1 nn=1 np=1}
C {lab_pin.sym} 1340 -640 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 1340 -560 0 1 {name=l6 lab=VSS}
N 1380 -600 1420 -600 {lab=STATE1}
N 1420 -600 1420 -850 {lab=STATE1}
N 1420 -850 3700 -850 {lab=STATE1}
C {gates/counter_inv.sym} 1740 -600 0 0 {name=xstate2 nn=1 np=1}
C {lab_pin.sym} 1740 -640 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 1740 -560 0 1 {name=l8 lab=VSS}
N 1700 0 1700 -600 {lab=q3_b}
N 1780 -600 1820 -600 {lab=STATE2}
N 1820 -600 1820 -800 {lab=STATE2}
N 1820 -800 3700 -800 {lab=STATE2}
T {JOHNSON CHAIN} -60 -340 0 0 0.3 0.3 {}
N -900 -250 2560 -250 {lab=RSTN}
N -700 200 2920 200 {lab=CLK}
C {gates/counter_flop.sym} 0 0 0 0 {name=x1 fins=2}
C {lab_pin.sym} 0 -60 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 0 80 0 1 {name=l10 lab=VSS}
T {fins=2: q1 settles 57 ps before the sampling
NODE fall at ss and 6.3 GHz, 32 ps at 1 fin} -40 -200 0 0 0.2 0.2 {}
N -80 200 -80 40 {lab=CLK}
N -80 40 -60 40 {lab=CLK}
N 60 0 540 0 {lab=q1_b}
C {lab_wire.sym} 300 0 0 0 {name=l11 lab=q1_b}
C {asap7/nfet.sym} 180 100 0 0 {name=NNR1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 200 100 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 200 130 0 1 {name=l13 lab=VSS}
T {holds q1_b low in reset, so the
count restarts from state 1} 270 85 0 0 0.2 0.2 {}
N 200 0 200 70 {lab=q1_b}
N 160 300 160 100 {lab=reset}
C {gates/counter_flop.sym} 600 0 0 0 {name=x2 fins=1}
C {lab_pin.sym} 600 -60 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 600 80 0 1 {name=l15 lab=VSS}
T {fins=1: the count chain still
counts with a 12 GHz ring at ss} 560 -200 0 0 0.2 0.2 {}
N 520 200 520 40 {lab=CLK}
N 520 40 540 40 {lab=CLK}
N 660 0 1140 0 {lab=q2}
C {lab_wire.sym} 960 0 0 0 {name=l16 lab=q2}
C {asap7/nfet.sym} 780 100 0 0 {name=NNR2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 800 100 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 800 130 0 1 {name=l18 lab=VSS}
T {holds q2 low in reset} 870 85 0 0 0.2 0.2 {}
N 800 0 800 70 {lab=q2}
N 760 300 760 100 {lab=reset}
C {gates/counter_flop_gated.sym} 1200 0 0 0 {name=x3 fins=1}
C {lab_pin.sym} 1200 -60 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1200 120 0 1 {name=l20 lab=VSS}
T {fins=1, as x2} 1160 -200 0 0 0.2 0.2 {}
N 1120 200 1120 40 {lab=CLK}
N 1120 40 1140 40 {lab=CLK}
N 1260 0 1740 0 {lab=q3_b}
C {lab_wire.sym} 1560 0 0 0 {name=l21 lab=q3_b}
C {asap7/pfet.sym} 1380 -100 2 1 {name=NPR3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1400 -130 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1400 -100 0 1 {name=l23 lab=VDD}
T {holds q3_b high in reset} 1450 -115 0 0 0.2 0.2 {}
N 1400 -70 1400 0 {lab=q3_b}
N 1360 -250 1360 -100 {lab=RSTN}
C {gates/counter_flop.sym} 1800 0 0 0 {name=x4 fins=1}
C {lab_pin.sym} 1800 -60 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1800 80 0 1 {name=l25 lab=VSS}
T {fins=1, as x2} 1760 -200 0 0 0.2 0.2 {}
N 1720 200 1720 40 {lab=CLK}
N 1720 40 1740 40 {lab=CLK}
N 1860 0 2340 0 {lab=q4}
C {lab_wire.sym} 2160 0 0 0 {name=l26 lab=q4}
C {asap7/nfet.sym} 1980 100 0 0 {name=NNR4 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2000 100 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2000 130 0 1 {name=l28 lab=VSS}
T {holds q4 low in reset} 2070 85 0 0 0.2 0.2 {}
N 2000 0 2000 70 {lab=q4}
N 1960 300 1960 100 {lab=reset}
C {gates/counter_flop_gated.sym} 2400 0 0 0 {name=x5 fins=1}
C {lab_pin.sym} 2400 -60 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2400 120 0 1 {name=l30 lab=VSS}
T {fins=1, as x2} 2360 -200 0 0 0.2 0.2 {}
N 2320 200 2320 40 {lab=CLK}
N 2320 40 2340 40 {lab=CLK}
N 2460 0 2940 0 {lab=q5_b}
C {lab_wire.sym} 2700 0 0 0 {name=l31 lab=q5_b}
C {asap7/pfet.sym} 2580 -100 2 1 {name=NPR5 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2600 -130 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 2600 -100 0 1 {name=l33 lab=VDD}
T {holds q5_b high in reset} 2650 -115 0 0 0.2 0.2 {}
N 2600 -70 2600 0 {lab=q5_b}
N 2560 -250 2560 -100 {lab=RSTN}
C {gates/counter_flop.sym} 3000 0 0 0 {name=x6 fins=1}
C {lab_pin.sym} 3000 -60 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 3000 80 0 1 {name=l35 lab=VSS}
T {fins=1, as x2} 2960 -200 0 0 0.2 0.2 {}
N 2920 200 2920 40 {lab=CLK}
N 2920 40 2940 40 {lab=CLK}
N 3060 0 3500 0 {lab=q6}
C {lab_wire.sym} 3300 0 0 0 {name=l36 lab=q6}
C {asap7/nfet.sym} 3180 100 0 0 {name=NNR6 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3200 100 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 3200 130 0 1 {name=l38 lab=VSS}
T {holds q6 low in reset} 3270 85 0 0 0.2 0.2 {}
N 3200 0 3200 70 {lab=q6}
N 3160 300 3160 100 {lab=reset}
T {SELF-CORRECTION} 2400 -720 0 0 0.3 0.3 {}
T {x3 takes q2(q3 + q5_b) and x5 takes q4(q3 + q5) in place of q2 and q4. The legal
cycle of every ratio is unchanged, and every other state, such as one that an NSEL
change without a reset leaves, returns to the legal cycle of the selected ratio
within 10 counter clocks (4 after a change between legal cycles).} 2400 -680 0 0 0.2 0.2 {}
C {gates/counter_inv.sym} 1780 -450 0 0 {name=xq3 nn=1 np=1}
C {lab_pin.sym} 1780 -490 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 1780 -410 0 1 {name=l145 lab=VSS}
T {1 fin: q3 feeds the two correcting inputs only} 1860 -440 0 0 0.2 0.2 {}
N 1700 -450 1740 -450 {lab=q3_b}
N 1820 -450 1820 -350 {lab=q3}
N 1080 -350 2300 -350 {lab=q3}
C {lab_wire.sym} 1500 -350 0 0 {name=l146 lab=q3}
N 1080 -350 1080 60 {lab=q3}
N 1080 60 1140 60 {lab=q3}
N 2300 -350 2300 60 {lab=q3}
N 2300 60 2340 60 {lab=q3}
N 1140 80 1060 80 {lab=q5_b}
N 1060 80 1060 480 {lab=q5_b}
N 1060 480 2800 480 {lab=q5_b}
C {lab_wire.sym} 2500 480 0 0 {name=l147 lab=q5_b}
N 2340 80 2260 80 {lab=q5}
N 2260 80 2260 760 {lab=q5}
N 2260 760 1940 760 {lab=q5}
N 1940 760 1940 800 {lab=q5}
C {lab_wire.sym} 2100 760 0 0 {name=l148 lab=q5}
T {RESET INVERTER} -760 420 0 0 0.3 0.3 {}
C {gates/counter_inv.sym} -440 300 0 0 {name=xreset nn=1 np=1}
C {lab_pin.sym} -440 260 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -440 340 0 1 {name=l40 lab=VSS}
T {1 fin: reset drives four single-fin
gates and is static} -760 470 0 0 0.2 0.2 {}
N -800 -250 -800 2500 {lab=RSTN}
N -800 300 -480 300 {lab=RSTN}
N -400 300 3160 300 {lab=reset}
C {lab_wire.sym} 0 300 0 0 {name=l41 lab=reset}
T {JOHNSON FEEDBACK} 1500 540 0 0 0.3 0.3 {}
N 1560 400 1560 1490 {lab=feedback}
N 1560 400 -200 400 {lab=feedback}
N -200 400 -200 0 {lab=feedback}
N -200 0 -60 0 {lab=feedback}
C {lab_wire.sym} 600 400 0 0 {name=l42 lab=feedback}
C {asap7/pfet.sym} 1600 700 2 1 {name=NP21 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 700 0 1 {name=l43 lab=VDD}
C {asap7/pfet.sym} 1800 700 2 0 {name=NP20 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1780 700 0 0 {name=l44 lab=VDD}
N 1620 650 1780 650 {lab=VDD}
N 1620 650 1620 670 {lab=VDD}
N 1780 650 1780 670 {lab=VDD}
C {lab_pin.sym} 1620 650 0 0 {name=l45 lab=VDD}
N 1620 730 1620 770 {lab=feedback_p1}
N 1780 730 1780 770 {lab=feedback_p1}
N 1620 750 1780 750 {lab=feedback_p1}
C {asap7/pfet.sym} 1600 800 2 1 {name=NP23 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 800 0 1 {name=l46 lab=VDD}
C {asap7/pfet.sym} 1800 800 2 0 {name=NP22 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1780 800 0 0 {name=l47 lab=VDD}
N 1620 830 1620 870 {lab=feedback_p2}
N 1780 830 1780 870 {lab=feedback_p2}
N 1620 850 1780 850 {lab=feedback_p2}
C {asap7/pfet.sym} 1600 900 2 1 {name=NP25 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 900 0 1 {name=l48 lab=VDD}
C {asap7/pfet.sym} 1800 900 2 0 {name=NP24 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1780 900 0 0 {name=l49 lab=VDD}
N 1620 930 1620 950 {lab=feedback}
N 1780 930 1780 950 {lab=feedback}
N 1560 950 1780 950 {lab=feedback}
C {lab_wire.sym} 1700 750 0 0 {name=l50 lab=feedback_p1}
C {lab_wire.sym} 1700 850 0 0 {name=l51 lab=feedback_p2}
T {2 fins, three high: feedback settles 56 ps after Q
and 262 ps before the next Q rise at ss and 6.3 GHz} 2040 660 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1720 1050 0 1 {name=NN20 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1700 1050 0 0 {name=l52 lab=VSS}
C {asap7/nfet.sym} 1680 1150 0 0 {name=NN21 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1700 1150 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1700 1180 0 1 {name=l54 lab=VSS}
N 1700 950 1700 1020 {lab=feedback}
N 1700 1080 1700 1120 {lab=feedback_n1}
C {lab_pin.sym} 1700 1100 0 1 {name=l55 lab=feedback_n1}
C {asap7/nfet.sym} 1720 1300 0 1 {name=NN22 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1700 1300 0 0 {name=l56 lab=VSS}
C {asap7/nfet.sym} 1680 1400 0 0 {name=NN23 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1700 1400 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1700 1430 0 1 {name=l58 lab=VSS}
N 1560 1240 1700 1240 {lab=feedback}
N 1700 1240 1700 1270 {lab=feedback}
N 1700 1330 1700 1370 {lab=feedback_n2}
C {lab_pin.sym} 1700 1350 0 1 {name=l59 lab=feedback_n2}
C {asap7/nfet.sym} 1720 1550 0 1 {name=NN24 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1700 1550 0 0 {name=l60 lab=VSS}
C {asap7/nfet.sym} 1680 1650 0 0 {name=NN25 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1700 1650 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1700 1680 0 1 {name=l62 lab=VSS}
N 1560 1490 1700 1490 {lab=feedback}
N 1700 1490 1700 1520 {lab=feedback}
N 1700 1580 1700 1620 {lab=feedback_n3}
C {lab_pin.sym} 1700 1600 0 1 {name=l63 lab=feedback_n3}
T {1 fin, two high: feedback falls
faster than it rises} 2040 1020 0 0 0.2 0.2 {}
N 1900 0 1900 1050 {lab=q4}
N 1900 700 1820 700 {lab=q4}
N 1900 1050 1740 1050 {lab=q4}
N 1940 800 1940 1300 {lab=q5}
N 1940 800 1820 800 {lab=q5}
N 1940 1300 1740 1300 {lab=q5}
N 1980 900 1980 1550 {lab=q6}
N 1980 900 1820 900 {lab=q6}
N 3500 0 3500 1550 {lab=q6}
N 3500 1550 1740 1550 {lab=q6}
C {gates/counter_inv.sym} 2100 1200 0 1 {name=xq5 nn=1 np=1}
C {lab_pin.sym} 2100 1160 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 2100 1240 0 1 {name=l65 lab=VSS}
T {1 fin: q5 feeds the select gate only} 2180 1260 0 0 0.2 0.2 {}
N 1940 1200 2060 1200 {lab=q5}
N 2800 0 2800 1200 {lab=q5_b}
N 2800 1200 2140 1200 {lab=q5_b}
N 1440 700 1440 1150 {lab=sel4}
N 1440 700 1580 700 {lab=sel4}
N 1440 1150 1660 1150 {lab=sel4}
N 1480 800 1480 1400 {lab=sel5}
N 1480 800 1580 800 {lab=sel5}
N 1480 1400 1660 1400 {lab=sel5}
N 1520 900 1520 1650 {lab=sel6}
N 1520 900 1580 900 {lab=sel6}
N 1520 1650 1660 1650 {lab=sel6}
T {RATIO SELECT} 560 480 0 0 0.3 0.3 {}
T {sel4 is high for N = 16 and 18, sel5 for 18, 20 and 22,
sel6 for 22 and 24. All at 1 fin and static.} 560 520 0 0 0.2 0.2 {}
N 600 600 780 600 {lab=NSEL2}
N 780 600 780 1480 {lab=NSEL2}
N 600 640 740 640 {lab=NSEL1}
N 740 640 740 1320 {lab=NSEL1}
N 600 680 700 680 {lab=NSEL0}
N 700 680 700 1500 {lab=NSEL0}
C {gates/counter_nor2.sym} 920 760 0 0 {name=xsel4}
C {lab_pin.sym} 920 720 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 920 800 0 1 {name=l67 lab=VSS}
N 740 750 880 750 {lab=NSEL1}
N 780 770 880 770 {lab=NSEL2}
N 960 760 1440 760 {lab=sel4}
C {lab_wire.sym} 1200 760 0 0 {name=l68 lab=sel4}
C {gates/counter_nor2.sym} 920 900 0 0 {name=xlow}
C {lab_pin.sym} 920 860 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 920 940 0 1 {name=l70 lab=VSS}
N 700 890 880 890 {lab=NSEL0}
N 740 910 880 910 {lab=NSEL1}
N 960 900 1020 900 {lab=nsel_low}
N 1020 900 1020 950 {lab=nsel_low}
N 1020 950 1080 950 {lab=nsel_low}
C {gates/counter_nor2.sym} 1120 960 0 0 {name=xsel5}
C {lab_pin.sym} 1120 920 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1120 1000 0 1 {name=l72 lab=VSS}
N 780 970 1080 970 {lab=NSEL2}
N 1160 960 1480 960 {lab=sel5}
C {lab_wire.sym} 1300 960 0 0 {name=l73 lab=sel5}
C {asap7/pfet.sym} 920 1120 2 1 {name=NP16 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 940 1090 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 940 1120 0 1 {name=l75 lab=VDD}
N 780 1120 900 1120 {lab=NSEL2}
C {asap7/pfet.sym} 920 1220 2 1 {name=NP17 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 940 1220 0 1 {name=l76 lab=VDD}
N 740 1220 900 1220 {lab=NSEL1}
C {asap7/pfet.sym} 1100 1220 2 0 {name=NP18 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 1220 0 0 {name=l77 lab=VDD}
N 940 1150 940 1190 {lab=sel6_p}
N 940 1170 1080 1170 {lab=sel6_p}
N 1080 1170 1080 1190 {lab=sel6_p}
C {lab_wire.sym} 1010 1170 0 0 {name=l78 lab=sel6_p}
N 940 1250 940 1290 {lab=sel6_b}
N 1080 1250 1080 1290 {lab=sel6_b}
N 940 1270 1080 1270 {lab=sel6_b}
N 1080 1270 1240 1270 {lab=sel6_b}
C {asap7/nfet.sym} 920 1320 0 0 {name=NN17 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 940 1320 0 1 {name=l79 lab=VSS}
N 740 1320 900 1320 {lab=NSEL1}
C {asap7/nfet.sym} 920 1420 0 0 {name=NN18 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 940 1420 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 940 1450 0 1 {name=l81 lab=VSS}
N 700 1420 900 1420 {lab=NSEL0}
N 940 1350 940 1390 {lab=sel6_n}
C {lab_pin.sym} 940 1370 0 1 {name=l82 lab=sel6_n}
C {asap7/nfet.sym} 1100 1320 0 1 {name=NN16 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1080 1320 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1080 1350 0 0 {name=l84 lab=VSS}
N 700 1500 1200 1500 {lab=NSEL0}
N 1200 1500 1200 1220 {lab=NSEL0}
N 1200 1220 1120 1220 {lab=NSEL0}
N 780 1480 1160 1480 {lab=NSEL2}
N 1160 1480 1160 1320 {lab=NSEL2}
N 1160 1320 1120 1320 {lab=NSEL2}
C {gates/counter_inv.sym} 1280 1270 0 0 {name=xsel6 nn=1 np=1}
C {lab_pin.sym} 1280 1230 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1280 1310 0 1 {name=l86 lab=VSS}
N 1320 1270 1520 1270 {lab=sel6}
T {Q1 FOR THE WINDOW} 420 1640 0 0 0.3 0.3 {}
C {gates/counter_inv.sym} 540 1900 0 0 {name=xq1 nn=2 np=2}
C {lab_pin.sym} 540 1860 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 540 1940 0 1 {name=l88 lab=VSS}
T {2 fins: q1 drives the two window flip-flops,
private so the STATE0 load stays off the window path} 420 1700 0 0 0.2 0.2 {}
N 580 1900 2300 1900 {lab=q1}
C {lab_wire.sym} 1500 1900 0 0 {name=l89 lab=q1}
T {SAMPLE ON NODE FALLING} 760 1780 0 0 0.3 0.3 {}
T {1 fin: sample_b settles 17 to 29 ps after the
NODE fall at ss, a whole period before it is used} 900 1950 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 2000 2 1 {name=NP30 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 1970 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 820 2000 0 1 {name=l91 lab=VDD}
C {asap7/nfet.sym} 800 2100 0 0 {name=NN30 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 2100 0 1 {name=l92 lab=VSS}
T {NODE on the device next to the output,
as in the window input stage} 900 2110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 2200 0 0 {name=NN31 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 2200 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 820 2230 0 1 {name=l94 lab=VSS}
N 820 2030 820 2070 {lab=sample_x}
N 820 2130 820 2170 {lab=sample_n1}
C {lab_pin.sym} 820 2150 0 1 {name=l95 lab=sample_n1}
N 720 1900 720 2200 {lab=q1}
N 720 2000 780 2000 {lab=q1}
N 720 2200 780 2200 {lab=q1}
N 760 2400 760 2100 {lab=NODE}
N 760 2100 780 2100 {lab=NODE}
N 820 2050 1160 2050 {lab=sample_x}
N 1160 2050 1160 2100 {lab=sample_x}
N 1160 2100 1280 2100 {lab=sample_x}
C {lab_wire.sym} 1000 2050 0 0 {name=l96 lab=sample_x}
C {asap7/pfet.sym} 1300 2000 2 1 {name=NP32 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1320 1970 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1320 2000 0 1 {name=l98 lab=VDD}
C {asap7/pfet.sym} 1300 2100 2 1 {name=NP31 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1320 2100 0 1 {name=l99 lab=VDD}
C {asap7/nfet.sym} 1300 2200 0 0 {name=NN32 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1320 2200 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 1320 2230 0 1 {name=l101 lab=VSS}
N 1320 2030 1320 2070 {lab=sample_p1}
C {lab_pin.sym} 1320 2050 0 1 {name=l102 lab=sample_p1}
N 1320 2130 1320 2170 {lab=sample_y}
N 1240 2400 1240 2000 {lab=NODE}
N 1240 2000 1280 2000 {lab=NODE}
N 1240 2200 1280 2200 {lab=NODE}
N 1320 2150 1700 2150 {lab=sample_y}
C {lab_wire.sym} 1500 2150 0 0 {name=l103 lab=sample_y}
C {asap7/pfet.sym} 1800 2000 2 1 {name=NP34 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 1970 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 1820 2000 0 1 {name=l105 lab=VDD}
C {asap7/pfet.sym} 1800 2100 2 1 {name=NP33 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 2100 0 1 {name=l106 lab=VDD}
C {asap7/nfet.sym} 1800 2200 0 0 {name=NN33 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1820 2200 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1820 2230 0 1 {name=l108 lab=VSS}
N 1820 2030 1820 2070 {lab=sample_p2}
C {lab_pin.sym} 1820 2050 0 1 {name=l109 lab=sample_p2}
N 1820 2130 1820 2170 {lab=sample_b}
N 1700 2000 1700 2200 {lab=sample_y}
N 1700 2000 1780 2000 {lab=sample_y}
N 1700 2200 1780 2200 {lab=sample_y}
N 1740 2400 1740 2100 {lab=NODE}
N 1740 2100 1780 2100 {lab=NODE}
T {WINDOW ON NODE FALLING} 2260 1780 0 0 0.3 0.3 {}
N 1820 2150 2100 2150 {lab=sample_b}
N 2100 1940 2100 2300 {lab=sample_b}
N 2100 2300 2380 2300 {lab=sample_b}
N 2100 1940 2640 1940 {lab=sample_b}
N 2640 1940 2640 2000 {lab=sample_b}
N 2640 2000 2600 2000 {lab=sample_b}
C {lab_wire.sym} 1960 2150 0 0 {name=l110 lab=sample_b}
C {asap7/pfet.sym} 2400 2000 2 1 {name=NP40 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 1970 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2420 2000 0 1 {name=l112 lab=VDD}
C {asap7/pfet.sym} 2580 2000 2 0 {name=NP41 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2560 1970 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2560 2000 0 0 {name=l114 lab=VDD}
T {1 fin: window input pull-up,
a whole NODE period to settle} 2680 1950 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2400 2100 0 0 {name=NN40 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 2100 0 1 {name=l115 lab=VSS}
C {asap7/nfet.sym} 2400 2200 0 0 {name=NN41 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 2200 0 1 {name=l116 lab=VSS}
C {asap7/nfet.sym} 2400 2300 0 0 {name=NN42 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 2300 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2420 2330 0 1 {name=l118 lab=VSS}
T {2 fins: three-high pull-down of the input stage.
NODE sits next to window_x, because with the data
device there charge sharing pulled window_x from
0.74 to 0.33 V while NODE was low and two NODE
rises passed at ff and 4 GHz} 2480 2080 0 0 0.2 0.2 {}
N 2420 2030 2420 2070 {lab=window_x}
N 2420 2050 2560 2050 {lab=window_x}
N 2560 2030 2560 2050 {lab=window_x}
N 2420 2130 2420 2170 {lab=window_n1}
C {lab_pin.sym} 2420 2150 0 1 {name=l119 lab=window_n1}
N 2420 2230 2420 2270 {lab=window_n2}
C {lab_pin.sym} 2420 2250 0 1 {name=l120 lab=window_n2}
N 2300 1900 2300 2200 {lab=q1}
N 2300 2000 2380 2000 {lab=q1}
N 2300 2200 2380 2200 {lab=q1}
N 2340 2400 2340 2100 {lab=NODE}
N 2340 2100 2380 2100 {lab=NODE}
N 2560 2050 2960 2050 {lab=window_x}
N 2960 2050 2960 2100 {lab=window_x}
N 2960 2100 3080 2100 {lab=window_x}
C {lab_wire.sym} 2800 2050 0 0 {name=l121 lab=window_x}
C {asap7/pfet.sym} 3100 2000 2 1 {name=NP43 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3120 1970 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 3120 2000 0 1 {name=l123 lab=VDD}
C {asap7/pfet.sym} 3100 2100 2 1 {name=NP42 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3120 2100 0 1 {name=l124 lab=VDD}
T {4 fins LVT: window_y charge, WIN rises
25 ps after the NODE fall at ss, 33 ps
with 2 RVT fins} 3180 1840 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3100 2200 0 0 {name=NN43 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 3120 2200 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 3120 2230 0 1 {name=l126 lab=VSS}
T {1 fin: predischarges window_y
while NODE is high} 3180 2250 0 0 0.2 0.2 {}
N 3120 2030 3120 2070 {lab=window_p1}
C {lab_pin.sym} 3120 2050 0 1 {name=l127 lab=window_p1}
N 3120 2130 3120 2170 {lab=window_y}
N 3040 2400 3040 2000 {lab=NODE}
N 3040 2000 3080 2000 {lab=NODE}
N 3040 2200 3080 2200 {lab=NODE}
N 3120 2150 3600 2150 {lab=window_y}
N 3600 1900 3600 2150 {lab=window_y}
N 3600 1900 3680 1900 {lab=window_y}
N 3600 2100 3680 2100 {lab=window_y}
C {lab_wire.sym} 3400 2150 0 0 {name=l128 lab=window_y}
C {asap7/pfet.sym} 3700 1900 2 1 {name=NP45 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3720 1870 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 3720 1900 0 1 {name=l130 lab=VDD}
C {asap7/pfet.sym} 3700 2000 2 1 {name=NP44 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3720 2000 0 1 {name=l131 lab=VDD}
T {2 fins LVT: the window_b pull-up sets the
WIN fall, 25 ps after the NODE fall at ss} 3800 1880 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 3700 2100 0 0 {name=NN44 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3720 2100 0 1 {name=l132 lab=VSS}
C {asap7/nfet.sym} 3700 2200 0 0 {name=NN45 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3720 2200 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 3720 2230 0 1 {name=l134 lab=VSS}
T {4 fins LVT: the window_b pull-down with
its reset foot sets the WIN rise} 3850 2130 0 0 0.2 0.2 {}
N 3720 1930 3720 1970 {lab=window_p2}
C {lab_pin.sym} 3720 1950 0 1 {name=l135 lab=window_p2}
N 3720 2030 3720 2070 {lab=window_b}
N 3720 2130 3720 2170 {lab=window_n3}
C {lab_pin.sym} 3720 2150 0 1 {name=l136 lab=window_n3}
N 3640 2400 3640 2000 {lab=NODE}
N 3640 2000 3680 2000 {lab=NODE}
N 3660 2500 3660 2200 {lab=RSTN}
N 3660 2200 3680 2200 {lab=RSTN}
C {asap7/pfet.sym} 4180 2000 2 0 {name=NP46 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4160 1970 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 4160 2000 0 0 {name=l138 lab=VDD}
T {1 fin LVT: holds window_b high in reset,
so WIN is low with NODE stopped} 4060 1880 0 0 0.2 0.2 {}
N 3720 2050 4580 2050 {lab=window_b}
N 4160 2030 4160 2050 {lab=window_b}
C {lab_wire.sym} 3900 2050 0 0 {name=l139 lab=window_b}
N 4260 2500 4260 2000 {lab=RSTN}
N 4260 2000 4200 2000 {lab=RSTN}
C {asap7/pfet.sym} 4600 2000 2 1 {name=NP47 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 4620 1970 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 4620 2000 0 1 {name=l141 lab=VDD}
T {5 fins LVT: WIN into 1 fF and the PFD gate,
43 ps at 1 fin at ss} 4560 1880 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 4600 2100 0 0 {name=NN47 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 4620 2100 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 4620 2130 0 1 {name=l143 lab=VSS}
T {5 fins LVT, matched to the pull-up} 4680 2150 0 0 0.2 0.2 {}
N 4580 2000 4580 2100 {lab=window_b}
N 4620 2030 4620 2070 {lab=WIN}
N 4620 2050 4900 2050 {lab=WIN}
N -700 2400 3640 2400 {lab=NODE}
N -800 2500 4260 2500 {lab=RSTN}
C {lab_wire.sym} 2010 1200 0 0 {name=l144 lab=q5}
C {lab_wire.sym} 1420 1270 0 0 {name=l145 lab=sel6}
C {lab_wire.sym} 990 900 0 0 {name=l146 lab=nsel_low}
C {lab_wire.sym} 1150 1270 0 0 {name=l147 lab=sel6_b}
