v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT BUFFER} -860 -180 0 0 0.4 0.4 {}
T {LEAD REPLICA} -300 -330 0 0 0.4 0.4 {}
T {WIDTH REPLICA} 900 -330 0 0 0.4 0.4 {}
T {PULSE GATE} 1460 -1000 0 0 0.4 0.4 {}
T {REFERENCE PATH, TAP COPY FROM RW} 20 820 0 0 0.4 0.4 {}
T {BAND INVERTERS} 20 1300 0 0 0.4 0.4 {}
C {ipin.sym} -820 0 0 0 {name=p1 lab=REF}
C {ipin.sym} 560 1250 0 0 {name=p2 lab=EN}
C {ipin.sym} 1800 -300 0 0 {name=p3 lab=INJ}
C {ipin.sym} -820 -400 0 0 {name=p4 lab=VBN}
C {ipin.sym} -820 -360 0 0 {name=p5 lab=VBP}
C {ipin.sym} 20 1400 0 0 {name=p6 lab=BAND0}
C {ipin.sym} 220 1400 0 0 {name=p7 lab=BAND1}
C {ipin.sym} 420 1400 0 0 {name=p8 lab=BAND2}
C {ipin.sym} 620 1400 0 0 {name=p9 lab=BAND3}
C {ipin.sym} 820 1400 0 0 {name=p10 lab=BAND4}
C {opin.sym} 2320 -600 0 0 {name=p11 lab=PULSE}
C {opin.sym} 1120 1000 0 0 {name=p12 lab=PREF}
C {iopin.sym} -820 -480 0 1 {name=p13 lab=VDD}
C {iopin.sym} -820 -440 0 1 {name=p14 lab=VSS}

N -820 0 -720 0 {lab=REF}
C {asap7/pfet.sym} -700 -60 2 1 {name=N1p model=pmos_slvt l=20n nfin=8}
C {asap7/nfet.sym} -700 60 0 0 {name=N1n model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} -680 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -680 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -680 90 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -680 60 0 1 {name=l4 lab=VSS}
N -720 -60 -720 0 {lab=REF}
N -720 0 -720 60 {lab=REF}
N -680 -30 -680 0 {lab=REFB}
N -680 0 -680 30 {lab=REFB}
N -680 0 -600 0 {lab=REFB}
N -600 0 -520 0 {lab=REFB}
C {lab_pin.sym} -600 0 3 0 {name=l5 lab=REFB}
T {8 fins: REFB falls in 3.5 ps at tt, 5.6 ps at ss} -780 110 0 0 0.2 0.2 {}

C {asap7/pfet.sym} -500 -60 2 1 {name=N2p model=pmos_slvt l=20n nfin=4}
C {asap7/nfet.sym} -500 60 0 0 {name=N2n model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} -480 -90 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -480 -60 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -480 90 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -480 60 0 1 {name=l9 lab=VSS}
N -520 -60 -520 0 {lab=REFB}
N -520 0 -520 60 {lab=REFB}
N -480 -30 -480 0 {lab=REFI}
N -480 0 -480 30 {lab=REFI}
N -480 0 -340 0 {lab=REFI}
N -340 0 -220 0 {lab=REFI}
C {lab_pin.sym} -340 0 3 0 {name=l10 lab=REFI}
T {4 fins into the lead replica's 100 fins: REFI rises in 25 ps at tt, about a ring edge} -560 130 0 0 0.2 0.2 {}

C {asap7/pfet.sym} -200 -200 2 1 {name=Nah model=pmos_slvt l=40n nfin=96}
C {lab_pin.sym} -180 -230 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -180 -200 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -220 -200 0 0 {name=l13 lab=VBP}
N -180 -170 -180 -130 {}
C {asap7/pfet.sym} -200 -100 2 1 {name=Nap model=pmos_slvt l=40n nfin=48}
C {lab_pin.sym} -180 -100 0 1 {name=l14 lab=VDD}
N -180 -70 -180 0 {lab=RA}
N -180 0 -180 70 {lab=RA}
C {asap7/nfet.sym} -200 100 0 0 {name=Nan model=nmos_slvt l=40n nfin=32}
C {lab_pin.sym} -180 100 0 1 {name=l15 lab=VSS}
N -180 130 -180 170 {}
C {asap7/nfet.sym} -200 200 0 0 {name=Nas model=nmos_slvt l=20n nfin=64}
C {lab_pin.sym} -180 200 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} -220 200 0 0 {name=l17 lab=VDD}
N -180 230 -180 270 {}
C {asap7/nfet.sym} -200 300 0 0 {name=Naf model=nmos_rvt l=40n nfin=64}
C {lab_pin.sym} -180 300 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -180 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -220 300 0 0 {name=l20 lab=VBN}
N -220 -100 -220 0 {lab=REFI}
N -220 0 -220 100 {lab=REFI}
N -180 0 0 0 {lab=RA}
C {lab_pin.sym} 0 0 3 1 {name=l21 lab=RA}
T {One ring stage scaled for a pulse of 0.15 T: starving devices 180 and 120 fins} -480 360 0 0 0.2 0.2 {}
T {(0.94 of the ring's), inverter pair 60/40 (0.63), bank copy at 0.75. The pulse} -480 380 0 0 0.2 0.2 {}
T {is 0.134 to 0.154 T over bands 0 to 31 at tt. RA falls like node A: 30.0 ps} -480 400 0 0 0.2 0.2 {}
T {against 31.3 ps at 6 GHz, tt. l=60n as the ring, so the delay tracks VBN, VBP.} -480 420 0 0 0.2 0.2 {}

N 0 0 0 450 {lab=RA}
N 0 450 50 450 {lab=RA}
N 50 450 100 450 {lab=RA}
N 50 450 50 470 {lab=RA}
C {capa.sym} 50 500 0 0 {name=Caf value="\{0.5*5.5f*cscale\}"}
C {lab_pin.sym} 50 530 0 0 {name=l151 lab=VSS}
N 100 450 250 450 {lab=RA}
N 250 450 400 450 {lab=RA}
N 400 450 550 450 {lab=RA}
N 550 450 700 450 {lab=RA}
N 100 450 100 470 {lab=RA}
C {capa.sym} 100 500 0 0 {name=Ca0 value="\{0.5*0.82f*cscale\}"}
N 100 530 100 545 {}
N 100 545 100 560 {}
N 100 545 160 545 {}
N 160 545 160 560 {}
C {asap7/nfet.sym} 80 590 0 0 {name=Na0 model=nmos_rvt l=20n nfin=1}
C {res.sym} 160 590 0 0 {name=Ra0 value="\{250k*rscale\}"}
C {lab_pin.sym} 60 590 0 0 {name=l22 lab=BB0}
C {lab_pin.sym} 100 620 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 100 590 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 160 620 0 1 {name=l25 lab=BAND0}
N 250 450 250 470 {lab=RA}
C {capa.sym} 250 500 0 0 {name=Ca1 value="\{0.5*1.64f*cscale\}"}
N 250 530 250 545 {}
N 250 545 250 560 {}
N 250 545 310 545 {}
N 310 545 310 560 {}
C {asap7/nfet.sym} 230 590 0 0 {name=Na1 model=nmos_rvt l=20n nfin=2}
C {res.sym} 310 590 0 0 {name=Ra1 value="\{125k*rscale\}"}
C {lab_pin.sym} 210 590 0 0 {name=l26 lab=BB1}
C {lab_pin.sym} 250 620 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 250 590 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 310 620 0 1 {name=l29 lab=BAND1}
N 400 450 400 470 {lab=RA}
C {capa.sym} 400 500 0 0 {name=Ca2 value="\{0.5*3.28f*cscale\}"}
N 400 530 400 545 {}
N 400 545 400 560 {}
N 400 545 460 545 {}
N 460 545 460 560 {}
C {asap7/nfet.sym} 380 590 0 0 {name=Na2 model=nmos_rvt l=20n nfin=4}
C {res.sym} 460 590 0 0 {name=Ra2 value="\{62.5k*rscale\}"}
C {lab_pin.sym} 360 590 0 0 {name=l30 lab=BB2}
C {lab_pin.sym} 400 620 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 400 590 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 460 620 0 1 {name=l33 lab=BAND2}
N 550 450 550 470 {lab=RA}
C {capa.sym} 550 500 0 0 {name=Ca3 value="\{0.5*6.56f*cscale\}"}
N 550 530 550 545 {}
N 550 545 550 560 {}
N 550 545 610 545 {}
N 610 545 610 560 {}
C {asap7/nfet.sym} 530 590 0 0 {name=Na3 model=nmos_rvt l=20n nfin=8}
C {res.sym} 610 590 0 0 {name=Ra3 value="\{31.25k*rscale\}"}
C {lab_pin.sym} 510 590 0 0 {name=l34 lab=BB3}
C {lab_pin.sym} 550 620 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 550 590 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 610 620 0 1 {name=l37 lab=BAND3}
N 700 450 700 470 {lab=RA}
C {capa.sym} 700 500 0 0 {name=Ca4 value="\{0.5*13.12f*cscale\}"}
N 700 530 700 545 {}
N 700 545 700 560 {}
N 700 545 760 545 {}
N 760 545 760 560 {}
C {asap7/nfet.sym} 680 590 0 0 {name=Na4 model=nmos_rvt l=20n nfin=16}
C {res.sym} 760 590 0 0 {name=Ra4 value="\{15.625k*rscale\}"}
C {lab_pin.sym} 660 590 0 0 {name=l38 lab=BB4}
C {lab_pin.sym} 700 620 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 700 590 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 760 620 0 1 {name=l41 lab=BAND4}
T {Switches 2, 3, 6, 12 and 24 fins: the ring's on-resistance times capacitance for bits 1 to 4} 100 660 0 0 0.2 0.2 {}
T {Plate resistors as in the ring, so a switched-off plate sits at VDD} 100 680 0 0 0.2 0.2 {}

N 0 0 980 0 {lab=RA}
C {asap7/pfet.sym} 1000 -200 2 1 {name=Nbh model=pmos_slvt l=40n nfin=144}
C {lab_pin.sym} 1020 -230 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l44 lab=VBP}
N 1020 -170 1020 -130 {}
C {asap7/pfet.sym} 1000 -100 2 1 {name=Nbp model=pmos_slvt l=40n nfin=72}
C {lab_pin.sym} 1020 -100 0 1 {name=l45 lab=VDD}
N 1020 -70 1020 0 {lab=RW}
N 1020 0 1020 70 {lab=RW}
C {asap7/nfet.sym} 1000 100 0 0 {name=Nbn model=nmos_slvt l=40n nfin=48}
C {lab_pin.sym} 1020 100 0 1 {name=l46 lab=VSS}
N 1020 130 1020 170 {}
C {asap7/nfet.sym} 1000 200 0 0 {name=Nbs model=nmos_slvt l=20n nfin=96}
C {lab_pin.sym} 1020 200 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=VDD}
N 1020 230 1020 270 {}
C {asap7/nfet.sym} 1000 300 0 0 {name=Nbf model=nmos_rvt l=40n nfin=96}
C {lab_pin.sym} 1020 300 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1020 330 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l51 lab=VBN}
N 980 -100 980 0 {lab=RA}
N 980 0 980 100 {lab=RA}
N 1020 0 1200 0 {lab=RW}
C {lab_pin.sym} 1200 0 3 1 {name=l52 lab=RW}
T {Same stage as the lead replica, driven by RA so that its input edge is a ring edge.} 720 360 0 0 0.2 0.2 {}
T {RW rises 0.16 T after RA falls. Pulse 0.153 T at tt, 0.151 at ss, 0.140 at ff, 6 GHz.} 720 380 0 0 0.2 0.2 {}

N 1200 0 1380 0 {lab=RW}
C {asap7/pfet.sym} 1400 -60 2 1 {name=Nlp model=pmos_slvt l=40n nfin=8}
C {asap7/nfet.sym} 1400 60 0 0 {name=Nln model=nmos_slvt l=40n nfin=6}
C {lab_pin.sym} 1420 -90 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1420 -60 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1420 90 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 60 0 1 {name=l56 lab=VSS}
N 1380 -60 1380 0 {lab=RW}
N 1380 0 1380 60 {lab=RW}
N 1420 -30 1420 0 {lab=RL}
N 1420 0 1420 30 {lab=RL}
N 1420 0 1500 0 {lab=RL}
C {capa.sym} 1500 30 0 0 {name=Cl value="\{0.5f*cscale\}"}
C {lab_pin.sym} 1500 60 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1500 0 3 1 {name=l58 lab=RL}
T {Next-stage load 34/22 fins: 60/40 widened the pulse to 0.180 T at tt and 0.192 T at ss, 4 GHz} 1240 110 0 0 0.2 0.2 {}

N 1200 0 1200 450 {lab=RW}
N 1200 450 1250 450 {lab=RW}
N 1250 450 1300 450 {lab=RW}
N 1250 450 1250 470 {lab=RW}
C {capa.sym} 1250 500 0 0 {name=Cbf value="\{5.5f*cscale\}"}
C {lab_pin.sym} 1250 530 0 0 {name=l152 lab=VSS}
N 1300 450 1450 450 {lab=RW}
N 1450 450 1600 450 {lab=RW}
N 1600 450 1750 450 {lab=RW}
N 1750 450 1900 450 {lab=RW}
N 1300 450 1300 470 {lab=RW}
C {capa.sym} 1300 500 0 0 {name=Cb0 value="\{0.82f*cscale\}"}
N 1300 530 1300 545 {}
N 1300 545 1300 560 {}
N 1300 545 1360 545 {}
N 1360 545 1360 560 {}
C {asap7/nfet.sym} 1280 590 0 0 {name=Nb0 model=nmos_rvt l=20n nfin=2}
C {res.sym} 1360 590 0 0 {name=Rb0 value="\{250k*rscale\}"}
C {lab_pin.sym} 1260 590 0 0 {name=l59 lab=BB0}
C {lab_pin.sym} 1300 620 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1300 590 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1360 620 0 1 {name=l62 lab=BAND0}
N 1450 450 1450 470 {lab=RW}
C {capa.sym} 1450 500 0 0 {name=Cb1 value="\{1.64f*cscale\}"}
N 1450 530 1450 545 {}
N 1450 545 1450 560 {}
N 1450 545 1510 545 {}
N 1510 545 1510 560 {}
C {asap7/nfet.sym} 1430 590 0 0 {name=Nb1 model=nmos_rvt l=20n nfin=4}
C {res.sym} 1510 590 0 0 {name=Rb1 value="\{125k*rscale\}"}
C {lab_pin.sym} 1410 590 0 0 {name=l63 lab=BB1}
C {lab_pin.sym} 1450 620 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1450 590 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1510 620 0 1 {name=l66 lab=BAND1}
N 1600 450 1600 470 {lab=RW}
C {capa.sym} 1600 500 0 0 {name=Cb2 value="\{3.28f*cscale\}"}
N 1600 530 1600 545 {}
N 1600 545 1600 560 {}
N 1600 545 1660 545 {}
N 1660 545 1660 560 {}
C {asap7/nfet.sym} 1580 590 0 0 {name=Nb2 model=nmos_rvt l=20n nfin=8}
C {res.sym} 1660 590 0 0 {name=Rb2 value="\{62.5k*rscale\}"}
C {lab_pin.sym} 1560 590 0 0 {name=l67 lab=BB2}
C {lab_pin.sym} 1600 620 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1600 590 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1660 620 0 1 {name=l70 lab=BAND2}
N 1750 450 1750 470 {lab=RW}
C {capa.sym} 1750 500 0 0 {name=Cb3 value="\{6.56f*cscale\}"}
N 1750 530 1750 545 {}
N 1750 545 1750 560 {}
N 1750 545 1810 545 {}
N 1810 545 1810 560 {}
C {asap7/nfet.sym} 1730 590 0 0 {name=Nb3 model=nmos_rvt l=20n nfin=16}
C {res.sym} 1810 590 0 0 {name=Rb3 value="\{31.25k*rscale\}"}
C {lab_pin.sym} 1710 590 0 0 {name=l71 lab=BB3}
C {lab_pin.sym} 1750 620 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1750 590 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1810 620 0 1 {name=l74 lab=BAND3}
N 1900 450 1900 470 {lab=RW}
C {capa.sym} 1900 500 0 0 {name=Cb4 value="\{13.12f*cscale\}"}
N 1900 530 1900 545 {}
N 1900 545 1900 560 {}
N 1900 545 1960 545 {}
N 1960 545 1960 560 {}
C {asap7/nfet.sym} 1880 590 0 0 {name=Nb4 model=nmos_rvt l=20n nfin=32}
C {res.sym} 1960 590 0 0 {name=Rb4 value="\{15.625k*rscale\}"}
C {lab_pin.sym} 1860 590 0 0 {name=l75 lab=BB4}
C {lab_pin.sym} 1900 620 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1900 590 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1960 620 0 1 {name=l78 lab=BAND4}

N 0 0 0 -900 {lab=RA}
N 0 -900 1500 -900 {lab=RA}
N 1500 -900 1500 -800 {lab=RA}
N 1500 -800 1580 -800 {lab=RA}
N 1500 -800 1500 -500 {lab=RA}
N 1500 -500 1580 -500 {lab=RA}
N 1200 0 1200 -400 {lab=RW}
N 1200 -400 1200 -700 {lab=RW}
N 1200 -700 1580 -700 {lab=RW}
N 1200 -400 1660 -400 {lab=RW}
N 1660 -400 1660 -500 {lab=RW}
N 1660 -500 1700 -500 {lab=RW}
C {asap7/pfet.sym} 1600 -800 2 1 {name=N7p1 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1620 -830 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1620 -800 0 1 {name=l80 lab=VDD}
N 1620 -770 1620 -730 {}
C {asap7/pfet.sym} 1600 -700 2 1 {name=N7p2 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1620 -700 0 1 {name=l81 lab=VDD}
N 1620 -670 1620 -600 {lab=PW}
N 1620 -600 1620 -560 {lab=PW}
N 1620 -560 1620 -530 {lab=PW}
C {asap7/nfet.sym} 1600 -500 0 0 {name=N7n1 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1620 -470 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1620 -500 0 1 {name=l83 lab=VSS}
C {asap7/nfet.sym} 1720 -500 0 0 {name=N7n2 model=nmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1740 -470 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1740 -500 0 1 {name=l85 lab=VSS}
N 1740 -530 1740 -560 {lab=PW}
N 1740 -560 1620 -560 {lab=PW}
C {lab_pin.sym} 1620 -600 2 0 {name=l86 lab=PW}
T {NOR 6 P / 3 N: PW high from RA falling to RW rising.} 1440 -990 0 0 0.2 0.2 {}
T {A 5/4 NOR flattened the corners but left PULSE} 1440 -970 0 0 0.2 0.2 {}
T {at 0.63 V and 0.102 T at ss, 6 GHz.} 1440 -950 0 0 0.2 0.2 {}

N 1620 -600 1820 -600 {lab=PW}
N 1820 -600 1820 -700 {lab=PW}
N 1820 -700 1880 -700 {lab=PW}
N 1820 -600 1820 -500 {lab=PW}
N 1820 -500 1880 -500 {lab=PW}
N 1800 -300 1860 -300 {lab=INJ}
N 1860 -300 1860 -400 {lab=INJ}
N 1860 -400 1880 -400 {lab=INJ}
N 1860 -300 1980 -300 {lab=INJ}
N 1980 -300 1980 -700 {lab=INJ}
N 1980 -700 2000 -700 {lab=INJ}
C {asap7/pfet.sym} 1900 -700 2 1 {name=N8p1 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1920 -730 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1920 -700 0 1 {name=l88 lab=VDD}
C {asap7/pfet.sym} 2020 -700 2 1 {name=N8p2 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2040 -730 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2040 -700 0 1 {name=l90 lab=VDD}
N 1920 -670 1920 -640 {lab=PULSEB}
N 1920 -640 1920 -600 {lab=PULSEB}
N 2040 -670 2040 -640 {lab=PULSEB}
N 2040 -640 1920 -640 {lab=PULSEB}
N 1920 -600 1920 -530 {lab=PULSEB}
C {asap7/nfet.sym} 1900 -500 0 0 {name=N8n1 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1920 -500 0 1 {name=l91 lab=VSS}
N 1920 -470 1920 -430 {}
C {asap7/nfet.sym} 1900 -400 0 0 {name=N8n2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1920 -370 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1920 -400 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1920 -600 3 0 {name=l94 lab=PULSEB}
T {NAND 4 fins: INJ gates PULSE only} 1860 -330 0 0 0.2 0.2 {}

N 1920 -600 2180 -600 {lab=PULSEB}
C {asap7/pfet.sym} 2200 -660 2 1 {name=N9p model=pmos_slvt l=20n nfin=10}
C {lab_pin.sym} 2220 -690 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2220 -660 0 1 {name=l96 lab=VDD}
C {asap7/nfet.sym} 2200 -540 0 0 {name=N9n model=nmos_slvt l=20n nfin=10}
C {lab_pin.sym} 2220 -510 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2220 -540 0 1 {name=l98 lab=VSS}
N 2180 -660 2180 -600 {lab=PULSEB}
N 2180 -600 2180 -540 {lab=PULSEB}
N 2220 -630 2220 -600 {lab=PULSE}
N 2220 -600 2220 -570 {lab=PULSE}
N 2220 -600 2320 -600 {lab=PULSE}
T {10 fins into two injector gates (44 fins) and 1 fF: PULSE rises in 4.8 ps, falls} 2100 -480 0 0 0.2 0.2 {}
T {in 3.8 ps at tt and peaks at 0.681 V at ss, 6 GHz} 2100 -460 0 0 0.2 0.2 {}

N 1200 450 1200 800 {lab=RW}
N 1200 800 80 800 {lab=RW}
N 80 800 80 940 {lab=RW}
C {asap7/pfet.sym} 100 940 2 1 {name=Nt1p model=pmos_rvt l=20n nfin=4}
C {asap7/nfet.sym} 100 1060 0 0 {name=Nt1n model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 120 910 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 120 940 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 120 1090 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 120 1060 0 1 {name=l102 lab=VSS}
N 80 940 80 1000 {lab=RW}
N 80 1000 80 1060 {lab=RW}
N 120 970 120 1000 {lab=D1}
N 120 1000 120 1030 {lab=D1}
N 120 1000 200 1000 {lab=D1}
N 200 1000 280 1000 {lab=D1}
C {lab_pin.sym} 200 1000 3 0 {name=l103 lab=D1}
T {2 P / 24 N: switches low on RA, so PREF lands} -20 1110 0 0 0.2 0.2 {}
T {on the injector's zero: +0.7, -1.6, +1.7 ps at} -20 1130 0 0 0.2 0.2 {}
T {tt, ss, ff, 6 GHz. 10 N left it 4.2 ps early at tt} -20 1150 0 0 0.2 0.2 {}

C {asap7/pfet.sym} 300 940 2 1 {name=Nt2p model=pmos_rvt l=20n nfin=6}
C {asap7/nfet.sym} 300 1060 0 0 {name=Nt2n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 320 910 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 320 940 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 320 1090 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 320 1060 0 1 {name=l107 lab=VSS}
N 280 940 280 1000 {lab=D1}
N 280 1000 280 1060 {lab=D1}
N 320 970 320 1000 {lab=D2}
N 320 1000 320 1030 {lab=D2}
N 320 1000 400 1000 {lab=D2}
N 400 1000 480 1000 {lab=D2}
N 480 1000 620 1000 {lab=D2}
C {lab_pin.sym} 400 1000 3 0 {name=l108 lab=D2}

C {lab_pin.sym} 620 1000 3 0 {name=l113 lab=D2}
T {6/4 and 12/8: half of the ring's NODE tap, so PREF follows its RVT delay over corners} 260 1110 0 0 0.2 0.2 {}

N 620 1000 620 900 {lab=D2}
N 620 900 680 900 {lab=D2}
N 620 1000 620 1060 {lab=D2}
N 620 1060 680 1060 {lab=D2}
N 560 1250 660 1250 {lab=EN}
N 660 1250 660 1160 {lab=EN}
N 660 1160 680 1160 {lab=EN}
N 660 1250 780 1250 {lab=EN}
N 780 1250 780 900 {lab=EN}
N 780 900 800 900 {lab=EN}
C {asap7/pfet.sym} 700 900 2 1 {name=N11p1 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 720 870 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 720 900 0 1 {name=l115 lab=VDD}
C {asap7/pfet.sym} 820 900 2 1 {name=N11p2 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 840 870 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 840 900 0 1 {name=l117 lab=VDD}
N 720 930 720 960 {lab=PREFB}
N 720 960 720 1000 {lab=PREFB}
N 840 930 840 960 {lab=PREFB}
N 840 960 720 960 {lab=PREFB}
N 720 1000 720 1030 {lab=PREFB}
C {asap7/nfet.sym} 700 1060 0 0 {name=N11n1 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 720 1060 0 1 {name=l118 lab=VSS}
N 720 1090 720 1130 {}
C {asap7/nfet.sym} 700 1160 0 0 {name=N11n2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 720 1190 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 720 1160 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 720 1000 3 0 {name=l121 lab=PREFB}
T {NAND and inverter matched to the pulse gate's last two stages} 840 1060 0 0 0.2 0.2 {}

N 720 1000 980 1000 {lab=PREFB}
C {asap7/pfet.sym} 1000 940 2 1 {name=N12p model=pmos_slvt l=20n nfin=5}
C {asap7/nfet.sym} 1000 1060 0 0 {name=N12n model=nmos_slvt l=20n nfin=5}
C {lab_pin.sym} 1020 910 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 1020 940 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1020 1090 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1020 1060 0 1 {name=l125 lab=VSS}
N 980 940 980 1000 {lab=PREFB}
N 980 1000 980 1060 {lab=PREFB}
N 1020 970 1020 1000 {lab=PREF}
N 1020 1000 1020 1030 {lab=PREF}
N 1020 1000 1120 1000 {lab=PREF}
T {5 fins: going from 2 fins moved PREF 3.6 ps earlier at ss but 1.8 ps at tt, which brought the corners together} 840 1110 0 0 0.2 0.2 {}

N 20 1400 80 1400 {lab=BAND0}
C {asap7/pfet.sym} 100 1340 2 1 {name=Ni0p model=pmos_rvt l=20n nfin=1}
C {asap7/nfet.sym} 100 1460 0 0 {name=Ni0n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 120 1310 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 120 1340 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 120 1490 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 120 1460 0 1 {name=l129 lab=VSS}
N 80 1340 80 1400 {lab=BAND0}
N 80 1400 80 1460 {lab=BAND0}
N 120 1370 120 1400 {lab=BB0}
N 120 1400 120 1430 {lab=BB0}
N 120 1400 160 1400 {lab=BB0}
C {lab_pin.sym} 160 1400 0 1 {name=l130 lab=BB0}

N 220 1400 280 1400 {lab=BAND1}
C {asap7/pfet.sym} 300 1340 2 1 {name=Ni1p model=pmos_rvt l=20n nfin=1}
C {asap7/nfet.sym} 300 1460 0 0 {name=Ni1n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 320 1310 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 320 1340 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 320 1490 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 320 1460 0 1 {name=l134 lab=VSS}
N 280 1340 280 1400 {lab=BAND1}
N 280 1400 280 1460 {lab=BAND1}
N 320 1370 320 1400 {lab=BB1}
N 320 1400 320 1430 {lab=BB1}
N 320 1400 360 1400 {lab=BB1}
C {lab_pin.sym} 360 1400 0 1 {name=l135 lab=BB1}

N 420 1400 480 1400 {lab=BAND2}
C {asap7/pfet.sym} 500 1340 2 1 {name=Ni2p model=pmos_rvt l=20n nfin=1}
C {asap7/nfet.sym} 500 1460 0 0 {name=Ni2n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 520 1310 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 520 1340 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 520 1490 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 520 1460 0 1 {name=l139 lab=VSS}
N 480 1340 480 1400 {lab=BAND2}
N 480 1400 480 1460 {lab=BAND2}
N 520 1370 520 1400 {lab=BB2}
N 520 1400 520 1430 {lab=BB2}
N 520 1400 560 1400 {lab=BB2}
C {lab_pin.sym} 560 1400 0 1 {name=l140 lab=BB2}

N 620 1400 680 1400 {lab=BAND3}
C {asap7/pfet.sym} 700 1340 2 1 {name=Ni3p model=pmos_rvt l=20n nfin=1}
C {asap7/nfet.sym} 700 1460 0 0 {name=Ni3n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 720 1310 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 720 1340 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 720 1490 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 720 1460 0 1 {name=l144 lab=VSS}
N 680 1340 680 1400 {lab=BAND3}
N 680 1400 680 1460 {lab=BAND3}
N 720 1370 720 1400 {lab=BB3}
N 720 1400 720 1430 {lab=BB3}
N 720 1400 760 1400 {lab=BB3}
C {lab_pin.sym} 760 1400 0 1 {name=l145 lab=BB3}

N 820 1400 880 1400 {lab=BAND4}
C {asap7/pfet.sym} 900 1340 2 1 {name=Ni4p model=pmos_rvt l=20n nfin=1}
C {asap7/nfet.sym} 900 1460 0 0 {name=Ni4n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 920 1310 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 920 1340 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 920 1490 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 920 1460 0 1 {name=l149 lab=VSS}
N 880 1340 880 1400 {lab=BAND4}
N 880 1400 880 1460 {lab=BAND4}
N 920 1370 920 1400 {lab=BB4}
N 920 1400 920 1430 {lab=BB4}
N 920 1400 960 1400 {lab=BB4}
C {lab_pin.sym} 960 1400 0 1 {name=l150 lab=BB4}
T {1 fin each: they only hold the switch gates of both banks} 20 1520 0 0 0.2 0.2 {}
