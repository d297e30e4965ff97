v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=UPB}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=DN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=DNB}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=IREF}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=CPOUT}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt l=80n nfin=12}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NDIODE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {diode, 12 fins l=80n: 0.34 V at 5 uA and 0.41 V at 20 uA at tt} 60 -40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=NDIODE}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {replica of the DN switch so the diode sees the same source drop} 560 -40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1000 0 0 0 {name=N3 model=nmos_rvt l=80n nfin=12}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} 1020 -30 0 1 {name=l10 lab=PBIAS}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=NCOPY}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {copy into the PMOS diode, matched to N1} 1060 -40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1500 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1520 -30 0 1 {name=l14 lab=NCOPY}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {replica switch} 1560 -40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 250 0 0 {name=N5 model=pmos_sram l=80n nfin=12}
C {lab_pin.sym} -20 250 0 0 {name=l17 lab=PBIAS}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=PBIAS}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=PDIODE}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=VDD}
T {PMOS diode, SRAM flavour: flattest Iup over 0.20 to 0.45 V of the flavours tried} 60 210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 250 0 0 {name=N6 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 480 250 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=l22 lab=PDIODE}
C {lab_pin.sym} 520 280 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 520 250 0 1 {name=l24 lab=VDD}
T {replica of the UP switch} 560 210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1000 250 0 0 {name=N7 model=pmos_sram l=80n nfin=12}
C {lab_pin.sym} 980 250 0 0 {name=l25 lab=PBIAS}
C {lab_pin.sym} 1020 220 0 1 {name=l26 lab=CPOUT}
C {lab_pin.sym} 1020 280 0 1 {name=l27 lab=PSOURCE}
C {lab_pin.sym} 1020 250 0 1 {name=l28 lab=VDD}
T {12 fins l=80n: Iup 5.05 to 4.76 uA over the window at ss; 20 uA FAST gives 15.2 uA at 0.45 V ss} 1060 210 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1500 250 0 0 {name=N8 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1480 250 0 0 {name=l29 lab=UPB}
C {lab_pin.sym} 1520 220 0 1 {name=l30 lab=PSOURCE}
C {lab_pin.sym} 1520 280 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1520 250 0 1 {name=l32 lab=VDD}
T {UP switch at the rail, 4 fins (8 fins raised FAST at ss only to 16.0 uA)} 1560 210 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 500 0 0 {name=N9 model=nmos_rvt l=80n nfin=12}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=IREF}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=CPOUT}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=NSOURCE}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=VSS}
T {12 fins l=80n: Idn 4.78 to 5.11 uA over the window; worst mismatch 7.3 percent at ss} 60 460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 500 0 0 {name=N10 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 480 500 0 0 {name=l37 lab=DN}
C {lab_pin.sym} 520 470 0 1 {name=l38 lab=NSOURCE}
C {lab_pin.sym} 520 530 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 500 0 1 {name=l40 lab=VSS}
T {DN switch at the rail, 4 fins} 560 460 0 0 0.2 0.2 {}
