v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 760 -200 0 0 {name=p1 lab=UP}
C {ipin.sym} 920 0 0 0 {name=p2 lab=UPB}
C {ipin.sym} 920 360 0 0 {name=p3 lab=DN}
C {ipin.sym} 760 -170 0 0 {name=p4 lab=DNB}
T {UP and DNB are not used: the PMOS switch takes UPB and the NMOS switch takes DN} 790 -195 0 0 0.2 0.2 {}
C {iopin.sym} 740 150 3 0 {name=p5 lab=IREF}
C {iopin.sym} 1160 180 0 1 {name=p6 lab=CPOUT}
C {iopin.sym} -160 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -160 420 0 0 {name=p8 lab=VSS}
N -160 -60 -20 -60 {lab=VDD}
N -20 -60 1020 -60 {lab=VDD}
N -160 420 -20 420 {lab=VSS}
N -20 420 520 420 {lab=VSS}
N 520 420 1020 420 {lab=VSS}
T {PMOS LEG} -420 -30 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 0 0 2 0 {name=N6 model=pmos_rvt l=20n nfin=4}
N -20 -60 -20 -30 {lab=VDD}
N -20 0 -60 0 {lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=VDD}
N 20 0 50 0 {lab=VSS}
C {lab_pin.sym} 50 0 0 1 {name=l2 lab=VSS}
T {replica of the UP switch, always on,
so the diode sees the switch drop} -420 10 0 0 0.2 0.2 {}
N -20 30 -20 60 {lab=PDIODE}
N -20 60 -20 90 {lab=PDIODE}
C {lab_wire.sym} -20 60 0 0 {name=l14 lab=PDIODE}
C {asap7/pfet.sym} 0 120 2 0 {name=N5 model=pmos_sram l=80n nfin=48}
N -20 120 -60 120 {lab=VDD}
C {lab_pin.sym} -60 120 0 0 {name=l3 lab=VDD}
T {PMOS diode, SRAM flavour, 48 fins l=80n: 1.5 times the
NMOS fins centres the nominal offset at tt (-1.8 and +1.5 ps
at 0.20 and 0.45 V); 48 fins on both sides gave +4.5 and +8.1 ps.
RVT and LVT moved it 2.3 and 3.0 ps further from zero at 0.20 V at ss} -420 90 0 0 0.2 0.2 {}
N -20 150 -20 180 {lab=PBIAS}
N -20 180 -20 210 {lab=PBIAS}
N -20 180 40 180 {lab=PBIAS}
N 40 180 40 120 {lab=PBIAS}
N 40 120 20 120 {lab=PBIAS}
N 40 120 980 120 {lab=PBIAS}
C {lab_wire.sym} 40 120 0 0 {name=l19 lab=PBIAS}
C {asap7/nfet.sym} 0 240 0 1 {name=N3 model=nmos_rvt l=80n nfin=32}
N -20 240 -60 240 {lab=VSS}
C {lab_pin.sym} -60 240 0 0 {name=l4 lab=VSS}
T {copy of IREF into the PMOS diode, matched to N1 and N9} -420 230 0 0 0.2 0.2 {}
N -20 270 -20 300 {lab=NCOPY}
N -20 300 -20 330 {lab=NCOPY}
C {lab_wire.sym} -20 300 0 0 {name=l15 lab=NCOPY}
C {asap7/nfet.sym} 0 360 0 1 {name=N4 model=nmos_rvt l=20n nfin=4}
N -20 360 -60 360 {lab=VSS}
C {lab_pin.sym} -60 360 0 0 {name=l5 lab=VSS}
N 20 360 50 360 {lab=VDD}
C {lab_pin.sym} 50 360 0 1 {name=l6 lab=VDD}
T {replica of the DN switch, always on} -420 350 0 0 0.2 0.2 {}
N -20 390 -20 420 {lab=VSS}
T {NMOS DIODE} 440 -30 0 0 0.3 0.3 {}
N 20 240 460 240 {lab=IREF}
N 520 210 520 180 {lab=IREF}
N 520 180 460 180 {lab=IREF}
N 460 180 460 240 {lab=IREF}
N 460 240 480 240 {lab=IREF}
N 520 180 740 180 {lab=IREF}
N 740 150 740 180 {lab=IREF}
N 740 180 960 180 {lab=IREF}
N 960 180 960 240 {lab=IREF}
N 960 240 980 240 {lab=IREF}
C {asap7/nfet.sym} 500 240 0 0 {name=N1 model=nmos_rvt l=80n nfin=32}
N 520 240 560 240 {lab=VSS}
C {lab_pin.sym} 560 240 0 1 {name=l7 lab=VSS}
T {IREF diode, 32 fins l=80n, weak inversion at 2.5 uA:
di/I spreads 16.1% over the 20 seeds at tt, against 24.1%
with 12 fins, and the worst offset falls from 19.3 to 12.4 ps} 600 205 0 0 0.2 0.2 {}
N 520 270 520 300 {lab=NDIODE}
N 520 300 520 330 {lab=NDIODE}
C {lab_wire.sym} 520 300 0 0 {name=l16 lab=NDIODE}
C {asap7/nfet.sym} 500 360 0 0 {name=N2 model=nmos_rvt l=20n nfin=4}
N 520 360 560 360 {lab=VSS}
C {lab_pin.sym} 560 360 0 1 {name=l8 lab=VSS}
N 480 360 450 360 {lab=VDD}
C {lab_pin.sym} 450 360 0 0 {name=l9 lab=VDD}
T {replica of the DN switch, always on} 600 345 0 0 0.2 0.2 {}
N 520 390 520 420 {lab=VSS}
T {OUTPUT STACK} 940 -130 0 0 0.3 0.3 {}
N 1020 -60 1020 -30 {lab=VDD}
C {asap7/pfet.sym} 1000 0 2 1 {name=N8 model=pmos_rvt l=20n nfin=4}
N 920 0 980 0 {lab=UPB}
N 1020 0 1060 0 {lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l10 lab=VDD}
T {UP switch at the rail, 4 fins: 2 fins widened the spread of the
nominal offset over the window at ss by 1.2 ps} 1120 -20 0 0 0.2 0.2 {}
N 1020 30 1020 60 {lab=PSOURCE}
N 1020 60 1020 90 {lab=PSOURCE}
C {lab_wire.sym} 1020 60 0 0 {name=l17 lab=PSOURCE}
C {asap7/pfet.sym} 1000 120 2 1 {name=N7 model=pmos_sram l=80n nfin=48}
N 1020 120 1060 120 {lab=VDD}
C {lab_pin.sym} 1060 120 0 1 {name=l11 lab=VDD}
T {48 fins l=80n, as N5: Iup 2.46 and 2.34 uA at 0.20 and 0.45 V
at ss; with 10 uA (FAST) at 0.665 V it stays 36 mV above vdsat at 0.45 V} 1120 100 0 0 0.2 0.2 {}
N 1020 150 1020 180 {lab=CPOUT}
N 1020 180 1020 210 {lab=CPOUT}
N 1020 180 1160 180 {lab=CPOUT}
C {asap7/nfet.sym} 1000 240 0 0 {name=N9 model=nmos_rvt l=80n nfin=32}
N 1020 240 1060 240 {lab=VSS}
C {lab_pin.sym} 1060 240 0 1 {name=l12 lab=VSS}
T {32 fins l=80n, as N1: Idn 2.22 and 2.37 uA at 0.20 and 0.45 V
at ss; with 10 uA (FAST) at 0.665 V it stays 44 mV above vdsat at 0.20 V} 1120 220 0 0 0.2 0.2 {}
N 1020 270 1020 300 {lab=NSOURCE}
N 1020 300 1020 330 {lab=NSOURCE}
C {lab_wire.sym} 1020 300 0 0 {name=l18 lab=NSOURCE}
C {asap7/nfet.sym} 1000 360 0 0 {name=N10 model=nmos_rvt l=20n nfin=4}
N 920 360 980 360 {lab=DN}
N 1020 360 1060 360 {lab=VSS}
C {lab_pin.sym} 1060 360 0 1 {name=l13 lab=VSS}
T {DN switch at the rail, 4 fins, as N8} 1120 340 0 0 0.2 0.2 {}
N 1020 390 1020 420 {lab=VSS}
