v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=NODE}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=BAND0}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=BAND1}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=BAND2}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=BAND3}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=BAND4}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=BANDB0}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=BANDB1}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=BANDB2}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=BANDB3}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=BANDB4}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=VSS}
T {One bank on each ring node. A high BAND bit opens its switch and the plate floats up to the bit through its resistor, so the band code counts up in frequency.} 0 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 0 0 0 {name=l1 lab=NODE}
N 40 0 60 0 {lab=NODE}
N 60 0 200 0 {lab=NODE}
N 200 0 360 0 {lab=NODE}
N 360 0 520 0 {lab=NODE}
N 520 0 680 0 {lab=NODE}
N 680 0 840 0 {lab=NODE}
C {capa.sym} 60 60 0 0 {name=C0 value="\{5.5f*cscale\}"}
N 60 0 60 30 {lab=NODE}
C {lab_pin.sym} 60 90 0 0 {name=l2 lab=VSS}
T {fixed 5.5 fF: ff band 31 falls from 14.6 to 10.7 GHz, where the fine range is 6.7% instead of 3.0%; ss band 31 still reaches 6.86 GHz} -40 280 0 0 0.15 0.15 {}
C {capa.sym} 200 60 0 0 {name=C1 value="\{0.82f*cscale\}"}
N 200 0 200 30 {lab=NODE}
N 200 90 200 120 {lab=PLATE0}
N 200 90 260 90 {lab=PLATE0}
C {lab_pin.sym} 260 90 0 1 {name=lp0 lab=PLATE0}
C {asap7/nfet.sym} 180 150 0 0 {name=N1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 160 150 0 0 {name=l3 lab=BANDB0}
C {lab_pin.sym} 200 180 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 200 150 0 1 {name=l5 lab=VSS}
C {res.sym} 260 120 0 0 {name=R1 value="\{250k*rscale\}"}
C {lab_pin.sym} 260 150 0 1 {name=l6 lab=BAND0}
C {capa.sym} 360 60 0 0 {name=C2 value="\{1.64f*cscale\}"}
N 360 0 360 30 {lab=NODE}
N 360 90 360 120 {lab=PLATE1}
N 360 90 420 90 {lab=PLATE1}
C {lab_pin.sym} 420 90 0 1 {name=lp1 lab=PLATE1}
C {asap7/nfet.sym} 340 150 0 0 {name=N2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 320 150 0 0 {name=l7 lab=BANDB1}
C {lab_pin.sym} 360 180 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 360 150 0 1 {name=l9 lab=VSS}
C {res.sym} 420 120 0 0 {name=R2 value="\{125k*rscale\}"}
C {lab_pin.sym} 420 150 0 1 {name=l10 lab=BAND1}
C {capa.sym} 520 60 0 0 {name=C3 value="\{3.28f*cscale\}"}
N 520 0 520 30 {lab=NODE}
N 520 90 520 120 {lab=PLATE2}
N 520 90 580 90 {lab=PLATE2}
C {lab_pin.sym} 580 90 0 1 {name=lp2 lab=PLATE2}
C {asap7/nfet.sym} 500 150 0 0 {name=N3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 480 150 0 0 {name=l11 lab=BANDB2}
C {lab_pin.sym} 520 180 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 520 150 0 1 {name=l13 lab=VSS}
C {res.sym} 580 120 0 0 {name=R3 value="\{62.5k*rscale\}"}
C {lab_pin.sym} 580 150 0 1 {name=l14 lab=BAND2}
C {capa.sym} 680 60 0 0 {name=C4 value="\{6.56f*cscale\}"}
N 680 0 680 30 {lab=NODE}
N 680 90 680 120 {lab=PLATE3}
N 680 90 740 90 {lab=PLATE3}
C {lab_pin.sym} 740 90 0 1 {name=lp3 lab=PLATE3}
C {asap7/nfet.sym} 660 150 0 0 {name=N4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 640 150 0 0 {name=l15 lab=BANDB3}
C {lab_pin.sym} 680 180 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 680 150 0 1 {name=l17 lab=VSS}
C {res.sym} 740 120 0 0 {name=R4 value="\{31.25k*rscale\}"}
C {lab_pin.sym} 740 150 0 1 {name=l18 lab=BAND3}
C {capa.sym} 840 60 0 0 {name=C5 value="\{13.12f*cscale\}"}
N 840 0 840 30 {lab=NODE}
N 840 90 840 120 {lab=PLATE4}
N 840 90 900 90 {lab=PLATE4}
C {lab_pin.sym} 900 90 0 1 {name=lp4 lab=PLATE4}
C {asap7/nfet.sym} 820 150 0 0 {name=N5 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 800 150 0 0 {name=l19 lab=BANDB4}
C {lab_pin.sym} 840 180 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 840 150 0 1 {name=l21 lab=VSS}
C {res.sym} 900 120 0 0 {name=R5 value="\{15.625k*rscale\}"}
C {lab_pin.sym} 900 150 0 1 {name=l22 lab=BAND4}
T {unit 0.82 fF, binary: ff band 0 at 0.20 V runs 3.53 GHz, ss band 31 at 0.45 V 6.86 GHz, and 4 GHz stays reachable at ff, 0.665 V and 125 C (VCTRL 0.243 V, against 0.18 V with a 0.72 fF unit)} -40 300 0 0 0.15 0.15 {}
T {switches 2 fins a unit at l=20n: on-resistance times capacitance about 4 ps; 4 fins a unit moved the temperature drift of band 10 by 0.3% only} -40 320 0 0 0.15 0.15 {}
T {plate resistors 250k over the weight: an open plate is held at its BAND bit against switch leakage and settles within 2 ns of the supply ramp} -40 340 0 0 0.15 0.15 {}
