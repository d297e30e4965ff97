v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=CPOUT}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VCTRL}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=TRACK}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=PRESET}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=VPRE}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=100}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=TRACK}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=CPOUT}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VCTRL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {hold switch, SLVT 100 fins: 292 Ohm at 0.45 V and gate 0.665 V at ss, 513 Ohm at ss -40 C; RVT would need about 800 fins} 60 -40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 0 0 0 {name=N2 model=nmos_slvt l=20n nfin=100}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=PRESET}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=VPRE}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VCTRL}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {preset switch, as N1; leaks 7 nA into VCTRL at 0.20 V while tracking at ff 125 C} 560 -40 0 0 0.2 0.2 {}
C {res.sym} 1000 0 0 0 {name=R1 value="\{11k*rscale\}" footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l9 lab=VCTRL}
C {lab_pin.sym} 1000 30 0 1 {name=l10 lab=ZERO}
C {capa.sym} 1500 0 0 0 {name=C1 value="\{70p*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l11 lab=ZERO}
C {lab_pin.sym} 1500 30 0 1 {name=l12 lab=VSS}
C {capa.sym} 0 250 0 0 {name=C2 value="\{5p*cscale\}" footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 0 220 0 1 {name=l13 lab=VCTRL}
C {lab_pin.sym} 0 280 0 1 {name=l14 lab=VSS}
