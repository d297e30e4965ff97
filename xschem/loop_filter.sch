v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 0 -30 0 {lab=CPOUT}
N -200 -60 0 -60 {lab=TRACK}
N 0 -60 0 -40 {lab=TRACK}
N 30 0 150 0 {lab=VCTRL}
N 150 0 250 0 {lab=VCTRL}
N 250 0 300 0 {lab=VCTRL}
N 300 0 370 0 {lab=VCTRL}
N 300 0 300 120 {lab=VCTRL}
N 150 0 150 30 {lab=VCTRL}
N 250 -80 250 0 {lab=VCTRL}
N 430 0 580 0 {lab=ZERO}
N 580 0 700 0 {lab=ZERO}
N 580 -80 580 0 {lab=ZERO}
N 700 0 700 30 {lab=ZERO}
N 150 90 150 150 {lab=VSS}
N 700 90 700 150 {lab=VSS}
N 150 150 700 150 {lab=VSS}
N -200 150 150 150 {lab=VSS}
N 250 -140 250 -200 {lab=VPRE}
N 250 -200 420 -200 {lab=VPRE}
N 420 -200 580 -200 {lab=VPRE}
N 580 -200 580 -140 {lab=VPRE}
N 420 -260 420 -200 {lab=VPRE}
N -200 -110 150 -110 {lab=PRESET}
N 150 -110 210 -110 {lab=PRESET}
N 150 -110 150 -320 {lab=PRESET}
N 150 -320 700 -320 {lab=PRESET}
N 700 -320 700 -110 {lab=PRESET}
N 700 -110 620 -110 {lab=PRESET}
C {iopin.sym} -200 0 0 1 {name=p1 lab=CPOUT}
C {iopin.sym} 300 120 1 0 {name=p2 lab=VCTRL}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=TRACK}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=PRESET}
C {ipin.sym} 420 -260 1 0 {name=p5 lab=VPRE}
C {iopin.sym} -200 150 0 1 {name=p6 lab=VSS}
C {asap7/nfet.sym} 0 -20 1 0 {name=NHOLD model=nmos_lvt l=20n nfin=300}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=VSS}
C {asap7/nfet.sym} 230 -110 0 0 {name=NPRESET_VCTRL model=nmos_rvt l=20n nfin=24}
C {lab_pin.sym} 250 -110 0 1 {name=l2 lab=VSS}
C {asap7/nfet.sym} 600 -110 0 1 {name=NPRESET_C1 model=nmos_rvt l=20n nfin=25}
C {lab_pin.sym} 580 -110 0 0 {name=l3 lab=VSS}
C {res.sym} 400 0 3 0 {name=R1 value="\{11k*rscale\}"}
C {capa.sym} 150 60 0 0 {name=C2 value="\{5p*cscale\}"}
C {capa.sym} 700 60 0 0 {name=C1 value="\{70p*cscale\}"}
C {lab_wire.sym} 640 0 0 0 {name=l4 lab=ZERO}
T {LVT, 300 fins: CPOUT 48.6 mV above VCTRL
at the 10 uA FAST current, VCTRL 0.45 V,
ss -40 C. An RVT fin passes 1.3 nA there.} -190 20 0 0 0.15 0.15 {}
T {RVT, 24 fins: 2.9 kOhm near VPRE at
ss -40 C. RVT rather than LVT, because the
pair leaks 0.12 nA into VCTRL and C1 while
tracking at ff 125 C, against 0.16 nA for
the fewest LVT fins.} 270 -180 0 0 0.15 0.15 {}
T {RVT, 25 fins: C1 within 1% of VPRE
1.12 us after PRESET, from 0.45 V,
ss -40 C.} 720 -180 0 0 0.15 0.15 {}
