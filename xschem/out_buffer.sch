v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=EN}
C {opin.sym} -400 -360 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VSS}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=X1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {NAND with EN: EN low holds OUT low} 45 -15 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 160 0 0 {name=N2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=X1}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
C {asap7/nfet.sym} 0 320 0 0 {name=N3 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} -20 320 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=X1}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=XS}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
C {asap7/nfet.sym} 0 480 0 0 {name=N4 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} -20 480 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 20 450 0 1 {name=l14 lab=XS}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VSS}
C {asap7/pfet.sym} 0 640 0 0 {name=N5 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} -20 640 0 0 {name=l17 lab=X1}
C {lab_pin.sym} 20 610 0 1 {name=l18 lab=X2}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=VDD}
T {nfin=4/6} 45 625 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 800 0 0 {name=N6 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} -20 800 0 0 {name=l21 lab=X1}
C {lab_pin.sym} 20 770 0 1 {name=l22 lab=X2}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=VSS}
C {asap7/pfet.sym} 0 960 0 0 {name=N7 model=pmos_rvt l=20n nfin=18}
C {lab_pin.sym} -20 960 0 0 {name=l25 lab=X2}
C {lab_pin.sym} 20 930 0 1 {name=l26 lab=X3}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=VDD}
T {nfin=12/18: taper of 3} 45 945 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 1120 0 0 {name=N8 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} -20 1120 0 0 {name=l29 lab=X2}
C {lab_pin.sym} 20 1090 0 1 {name=l30 lab=X3}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=VSS}
C {asap7/pfet.sym} 260 0 0 0 {name=N9 model=pmos_rvt l=20n nfin=54}
C {lab_pin.sym} 240 0 0 0 {name=l33 lab=X3}
C {lab_pin.sym} 280 -30 0 1 {name=l34 lab=OUT}
C {lab_pin.sym} 280 30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l36 lab=VDD}
T {nfin=36/54: 50 fF at 6 GHz, 0.18 mW} 305 -15 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 160 0 0 {name=N10 model=nmos_rvt l=20n nfin=36}
C {lab_pin.sym} 240 160 0 0 {name=l37 lab=X3}
C {lab_pin.sym} 280 130 0 1 {name=l38 lab=OUT}
C {lab_pin.sym} 280 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 280 160 0 1 {name=l40 lab=VSS}
