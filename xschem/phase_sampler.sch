v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=PREF}
C {ipin.sym} -500 500 0 0 {name=p2 lab=NODE}
C {ipin.sym} -500 600 0 0 {name=p3 lab=WIN}
C {ipin.sym} -500 760 0 0 {name=p4 lab=EN}
C {ipin.sym} -500 100 0 0 {name=p5 lab=VBNR}
C {ipin.sym} 80 180 0 0 {name=p6 lab=BAND0}
C {ipin.sym} 260 180 0 0 {name=p7 lab=BAND1}
C {ipin.sym} 440 180 0 0 {name=p8 lab=BAND2}
C {ipin.sym} 620 180 0 0 {name=p9 lab=BAND3}
C {ipin.sym} 800 180 0 0 {name=p10 lab=BAND4}
C {opin.sym} 1300 510 0 0 {name=p11 lab=OK}
C {iopin.sym} -500 -300 0 1 {name=p12 lab=VDD}
C {iopin.sym} -500 -270 0 1 {name=p13 lab=VSS}

T {RAMP STAGE} -120 -300 0 0 0.3 0.3 {}
T {A copy of one ring stage, starved from the replica line VBNR and loaded with a copy of the
band bank, so the sampling edge follows the ring period over band and corner. A starved
stage without the bank took 42, 58 and 76 ps at the 6 GHz bands of ff, tt and ss, as
fixed gates do, because in the ring the band takes up the corner.} -120 -260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -100 2 1 {name=Nrecharge model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l2 lab=VDD}
T {1 fin: RAMP is back above mid-supply
11 to 30 ps after PREF falls (ff to ss)} -250 -170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Nswitch model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {asap7/nfet.sym} 0 100 0 0 {name=Nstarve model=nmos_rvt l=40n nfin=4}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VSS}
N -500 0 -60 0 {lab=PREF}
N -60 0 -20 0 {lab=PREF}
N -60 0 -60 -100 {lab=PREF}
N -60 -100 -20 -100 {lab=PREF}
N 20 -70 20 -50 {lab=RAMP}
N 20 -50 20 -30 {lab=RAMP}
N 20 30 20 70 {lab=FOOT}
C {lab_wire.sym} 20 50 0 1 {name=l6 lab=FOOT}
N -500 100 -20 100 {lab=VBNR}
T {Nswitch, 1 fin slvt: PREF sees 2 fins here, which make
PREF 0.20 ps later at tt. A 2-fin switch made it 0.25 ps
and moved no threshold by more than one 0.02 T step.} -460 -70 0 0 0.2 0.2 {}
T {Nstarve, 4 fins at l = 40 nm: 1/32 of the 128-fin
starving device of a ring stage. With 2 fins and the
bank at 1/36 the wire loads took over: the late
threshold passed 0.40 T at tt, 6 GHz, and an aligned
edge was judged out at ss. 8 fins with the bank at 1/9
gave 0.33 T early and 0.21 T late at ss, 6 GHz, on
twice the load. VBNR moves 0.3 to 0.4 mV at PREF.} -460 150 0 0 0.2 0.2 {}

T {BAND BANK AT 1/18 OF THE RING'S} 150 -160 0 0 0.3 0.3 {}
T {Switches to VDD, on while the band bit is low as in the ring, with the
ring's plate resistors times 18. One fin is 8.4 kOhm at tt, which puts R*C
at 0.4 to 3.1 ps against the ring's 2.5 ps, so bit 4 has 2 fins.} 150 -120 0 0 0.2 0.2 {}
N 20 -50 1140 -50 {lab=RAMP}
C {lab_wire.sym} 100 -50 0 0 {name=l7 lab=RAMP}

C {capa.sym} 180 0 0 0 {name=Cbank0 value="\{0.82f/18*cscale\}"}
N 180 -50 180 -30 {lab=RAMP}
N 180 30 180 60 {lab=PLATE0}
N 180 30 240 30 {lab=PLATE0}
C {lab_wire.sym} 210 30 0 0 {name=lp0 lab=PLATE0}
C {asap7/pfet.sym} 160 90 0 0 {name=Nbank0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 90 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 180 120 0 1 {name=l9 lab=VDD}
C {res.sym} 240 60 0 0 {name=Rplate0 value="\{18*250k*rscale\}"}
C {lab_pin.sym} 240 90 0 1 {name=l10 lab=VDD}
N 80 180 140 180 {lab=BAND0}
N 140 180 140 90 {lab=BAND0}

C {capa.sym} 360 0 0 0 {name=Cbank1 value="\{1.64f/18*cscale\}"}
N 360 -50 360 -30 {lab=RAMP}
N 360 30 360 60 {lab=PLATE1}
N 360 30 420 30 {lab=PLATE1}
C {lab_wire.sym} 390 30 0 0 {name=lp1 lab=PLATE1}
C {asap7/pfet.sym} 340 90 0 0 {name=Nbank1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 360 90 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 360 120 0 1 {name=l12 lab=VDD}
C {res.sym} 420 60 0 0 {name=Rplate1 value="\{18*125k*rscale\}"}
C {lab_pin.sym} 420 90 0 1 {name=l13 lab=VDD}
N 260 180 320 180 {lab=BAND1}
N 320 180 320 90 {lab=BAND1}

C {capa.sym} 540 0 0 0 {name=Cbank2 value="\{3.28f/18*cscale\}"}
N 540 -50 540 -30 {lab=RAMP}
N 540 30 540 60 {lab=PLATE2}
N 540 30 600 30 {lab=PLATE2}
C {lab_wire.sym} 570 30 0 0 {name=lp2 lab=PLATE2}
C {asap7/pfet.sym} 520 90 0 0 {name=Nbank2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 90 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 540 120 0 1 {name=l15 lab=VDD}
C {res.sym} 600 60 0 0 {name=Rplate2 value="\{18*62.5k*rscale\}"}
C {lab_pin.sym} 600 90 0 1 {name=l16 lab=VDD}
N 440 180 500 180 {lab=BAND2}
N 500 180 500 90 {lab=BAND2}

C {capa.sym} 720 0 0 0 {name=Cbank3 value="\{6.56f/18*cscale\}"}
N 720 -50 720 -30 {lab=RAMP}
N 720 30 720 60 {lab=PLATE3}
N 720 30 780 30 {lab=PLATE3}
C {lab_wire.sym} 750 30 0 0 {name=lp3 lab=PLATE3}
C {asap7/pfet.sym} 700 90 0 0 {name=Nbank3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 720 90 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 720 120 0 1 {name=l18 lab=VDD}
C {res.sym} 780 60 0 0 {name=Rplate3 value="\{18*31.25k*rscale\}"}
C {lab_pin.sym} 780 90 0 1 {name=l19 lab=VDD}
N 620 180 680 180 {lab=BAND3}
N 680 180 680 90 {lab=BAND3}

C {capa.sym} 900 0 0 0 {name=Cbank4 value="\{13.12f/18*cscale\}"}
N 900 -50 900 -30 {lab=RAMP}
N 900 30 900 60 {lab=PLATE4}
N 900 30 960 30 {lab=PLATE4}
C {lab_wire.sym} 930 30 0 0 {name=lp4 lab=PLATE4}
C {asap7/pfet.sym} 880 90 0 0 {name=Nbank4 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 900 90 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 900 120 0 1 {name=l21 lab=VDD}
C {res.sym} 960 60 0 0 {name=Rplate4 value="\{18*15.625k*rscale\}"}
C {lab_pin.sym} 960 90 0 1 {name=l22 lab=VDD}
N 800 180 860 180 {lab=BAND4}
N 860 180 860 90 {lab=BAND4}

C {capa.sym} 1040 0 0 0 {name=Cfixed value="\{3f/18*cscale\}"}
N 1040 -50 1040 -30 {lab=RAMP}
C {lab_pin.sym} 1040 30 0 1 {name=l23 lab=VSS}
T {Cfixed, 3 fF/18: with 2, 3, 4 and 5 fF/18
the four thresholds spread over 0.23 to 0.31,
0.25 to 0.29, 0.23 to 0.31 and 0.21 to 0.33 T
at tt, ss and ff.} 990 60 0 0 0.2 0.2 {}

T {SAMPLING CLOCK} 1120 -300 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1160 -100 2 1 {name=Nsample_p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1180 -130 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1180 -100 0 1 {name=l25 lab=VDD}
C {asap7/nfet.sym} 1160 0 0 0 {name=Nsample_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1180 0 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1180 30 0 1 {name=l27 lab=VSS}
N 1140 -100 1140 -50 {lab=RAMP}
N 1140 -50 1140 0 {lab=RAMP}
N 1180 -70 1180 -50 {lab=SAMPLE}
N 1180 -50 1180 -30 {lab=SAMPLE}
N 1180 -50 1300 -50 {lab=SAMPLE}
C {lab_wire.sym} 1240 -50 0 0 {name=l28 lab=SAMPLE}
T {2 P, 1 N: RAMP falls slowly. SAMPLE rises
0.34 to 0.46 T after PREF at 6 GHz, in 15 to
30 ps from 20 to 80% (ff to ss).} 1100 -260 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1320 -100 2 1 {name=Nsampleb_p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1340 -130 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1340 -100 0 1 {name=l30 lab=VDD}
C {asap7/nfet.sym} 1320 0 0 0 {name=Nsampleb_n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1340 0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1340 30 0 1 {name=l32 lab=VSS}
N 1300 -100 1300 -50 {lab=SAMPLE}
N 1300 -50 1300 0 {lab=SAMPLE}
N 1340 -70 1340 -50 {lab=SAMPLEB}
N 1340 -50 1340 -30 {lab=SAMPLEB}
N 1340 -50 1460 -50 {lab=SAMPLEB}
C {lab_wire.sym} 1420 -50 0 0 {name=l33 lab=SAMPLEB}
T {2 fins: SAMPLEB falls 5 to 12 ps
after SAMPLE rises (ff to ss)} 1300 60 0 0 0.2 0.2 {}

T {WINDOWED EDGE} -340 250 0 0 0.3 0.3 {}
C {asap7/pfet.sym} -260 400 2 1 {name=Nedge_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -240 370 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -240 400 0 1 {name=l35 lab=VDD}
C {asap7/pfet.sym} -160 400 2 1 {name=Nedge_p2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} -140 370 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} -140 400 0 1 {name=l37 lab=VDD}
C {asap7/nfet.sym} -260 500 0 0 {name=Nedge_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -240 500 0 1 {name=l38 lab=VSS}
C {asap7/nfet.sym} -260 600 0 0 {name=Nedge_n2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} -240 600 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -240 630 0 1 {name=l40 lab=VSS}
N -500 500 -300 500 {lab=NODE}
N -300 500 -280 500 {lab=NODE}
N -300 500 -300 400 {lab=NODE}
N -300 400 -280 400 {lab=NODE}
N -500 600 -330 600 {lab=WIN}
N -330 600 -280 600 {lab=WIN}
N -330 600 -330 330 {lab=WIN}
N -330 330 -200 330 {lab=WIN}
N -200 330 -200 400 {lab=WIN}
N -200 400 -180 400 {lab=WIN}
N -240 430 -240 450 {lab=EDGEB}
N -240 450 -240 470 {lab=EDGEB}
N -240 450 -140 450 {lab=EDGEB}
N -140 430 -140 450 {lab=EDGEB}
N -240 530 -240 570 {lab=EDGE_STACK}
C {lab_wire.sym} -240 550 0 1 {name=l41 lab=EDGE_STACK}
T {1 fin: NODE and WIN see 2 fins each. EDGEB falls
8 to 16 ps after NODE rises (ff to ss). NODE is on the
device next to the output, as in the pfd gate pair.} -470 660 0 0 0.2 0.2 {}

T {MASTER} 60 250 0 0 0.3 0.3 {}
N -140 450 -60 450 {lab=EDGEB}
N -60 450 -60 500 {lab=EDGEB}
N -60 500 70 500 {lab=EDGEB}
C {lab_wire.sym} 0 500 0 0 {name=l42 lab=EDGEB}
C {asap7/pfet.sym} 100 480 1 0 {name=Nin_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 100 460 0 1 {name=l43 lab=SAMPLE}
C {lab_pin.sym} 100 500 0 1 {name=l44 lab=VDD}
C {asap7/nfet.sym} 100 540 3 0 {name=Nin_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 100 560 0 1 {name=l45 lab=SAMPLEB}
C {lab_pin.sym} 100 520 0 1 {name=l46 lab=VSS}
N 70 500 70 520 {lab=EDGEB}
N 130 500 130 510 {lab=MASTER}
N 130 510 130 520 {lab=MASTER}
N 130 510 240 510 {lab=MASTER}
C {lab_wire.sym} 190 510 0 0 {name=l47 lab=MASTER}
T {Input and hold gates 1 fin, and the
latch inverters: OK settles 38 to 79 ps
after SAMPLE rises (ff to ss).} 20 680 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 260 460 2 1 {name=Nmaster_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 280 430 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 280 460 0 1 {name=l49 lab=VDD}
C {asap7/nfet.sym} 260 560 0 0 {name=Nmaster_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 280 560 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 280 590 0 1 {name=l51 lab=VSS}
N 240 340 240 460 {lab=MASTER}
N 240 460 240 510 {lab=MASTER}
N 240 510 240 560 {lab=MASTER}
N 240 560 240 640 {lab=MASTER}
N 280 490 280 510 {lab=MASTERB}
N 280 510 280 530 {lab=MASTERB}
N 280 510 380 510 {lab=MASTERB}
C {lab_wire.sym} 330 510 0 0 {name=l52 lab=MASTERB}
C {asap7/pfet.sym} 400 460 2 1 {name=Nfeedback_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 430 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 420 460 0 1 {name=l54 lab=VDD}
C {asap7/nfet.sym} 400 560 0 0 {name=Nfeedback_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 560 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 590 0 1 {name=l56 lab=VSS}
N 380 460 380 510 {lab=MASTERB}
N 380 510 380 560 {lab=MASTERB}
N 420 490 420 510 {lab=MASTER_FB}
N 420 510 420 530 {lab=MASTER_FB}
N 420 510 460 510 {lab=MASTER_FB}
N 460 510 460 330 {lab=MASTER_FB}
N 460 330 300 330 {lab=MASTER_FB}
C {lab_wire.sym} 400 330 0 0 {name=l57 lab=MASTER_FB}
C {asap7/nfet.sym} 270 300 1 0 {name=Nhold_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 270 280 0 1 {name=l58 lab=SAMPLE}
C {lab_pin.sym} 270 320 0 1 {name=l59 lab=VSS}
C {asap7/pfet.sym} 270 360 3 0 {name=Nhold_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 270 380 0 1 {name=l60 lab=SAMPLEB}
C {lab_pin.sym} 270 340 0 1 {name=l61 lab=VDD}
N 240 320 240 340 {lab=MASTER}
N 300 320 300 330 {lab=MASTER_FB}
N 300 330 300 340 {lab=MASTER_FB}

C {asap7/pfet.sym} 540 460 2 1 {name=Nout_p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 560 430 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 560 460 0 1 {name=l63 lab=VDD}
C {asap7/nfet.sym} 540 560 0 0 {name=Nout_n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 560 560 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 560 590 0 1 {name=l65 lab=VSS}
N 240 640 520 640 {lab=MASTER}
N 520 640 520 560 {lab=MASTER}
N 520 560 520 510 {lab=MASTER}
N 520 510 520 460 {lab=MASTER}
N 560 490 560 510 {lab=MASTER_OUT}
N 560 510 560 530 {lab=MASTER_OUT}
N 560 510 650 510 {lab=MASTER_OUT}
C {lab_wire.sym} 600 510 0 0 {name=l66 lab=MASTER_OUT}
T {Nout, 2 fins: the slave is fed from an inverter of its own, so
its charge stays out of the master's loop. With the slave fed
from MASTERB and held by a clocked feedback, the last verdict
moved the next: the late threshold read 0.31 T in a bisection
and 0.25 T in a plain sweep (ss, 6 GHz).} 300 680 0 0 0.2 0.2 {}

T {SLAVE, CLEARED WHILE EN IS LOW} 560 200 0 0 0.3 0.3 {}
C {asap7/nfet.sym} 680 480 1 0 {name=Npass_n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 680 460 0 1 {name=l67 lab=SAMPLE}
C {lab_pin.sym} 680 500 0 1 {name=l68 lab=VSS}
C {asap7/pfet.sym} 680 540 3 0 {name=Npass_p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 680 560 0 1 {name=l69 lab=SAMPLEB}
C {lab_pin.sym} 680 520 0 1 {name=l70 lab=VDD}
N 650 500 650 510 {lab=MASTER_OUT}
N 650 510 650 520 {lab=MASTER_OUT}
N 710 500 710 510 {lab=SLAVE}
N 710 510 710 520 {lab=SLAVE}
N 710 510 790 510 {lab=SLAVE}
N 790 510 820 510 {lab=SLAVE}
C {lab_wire.sym} 760 510 0 0 {name=l71 lab=SLAVE}
T {Pass gate 2 fins, keeper 1 fin at l = 120 nm:
with a 1-fin drive and pass gate against a
keeper at l = 60 nm SLAVE stalled at 0.25 V.
SLAVE follows SAMPLE by 10 to 23 ps (ff to ss).} 1080 250 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 740 300 2 1 {name=Nkeep_p model=pmos_rvt l=120n nfin=1}
C {lab_pin.sym} 760 270 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 760 300 0 1 {name=l73 lab=VDD}
C {asap7/nfet.sym} 740 400 0 0 {name=Nkeep_n model=nmos_rvt l=120n nfin=1}
C {lab_pin.sym} 760 400 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 760 430 0 1 {name=l75 lab=VSS}
N 760 330 760 350 {lab=SLAVE}
N 760 350 760 370 {lab=SLAVE}
N 760 350 790 350 {lab=SLAVE}
N 790 350 790 510 {lab=SLAVE}
N 720 300 720 350 {lab=OKB}
N 720 350 720 400 {lab=OKB}
N 700 350 720 350 {lab=OKB}
N 700 230 700 350 {lab=OKB}
N 700 230 1040 230 {lab=OKB}
N 1040 230 1040 510 {lab=OKB}
C {asap7/pfet.sym} 840 460 2 1 {name=Nslave_p1 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 860 430 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 860 460 0 1 {name=l77 lab=VDD}
C {asap7/pfet.sym} 940 460 2 1 {name=Nslave_p2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 960 430 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 960 460 0 1 {name=l79 lab=VDD}
C {asap7/nfet.sym} 840 560 0 0 {name=Nslave_n1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 860 560 0 1 {name=l80 lab=VSS}
C {asap7/nfet.sym} 840 660 0 0 {name=Nslave_n2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 860 660 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 860 690 0 1 {name=l82 lab=VSS}
N 820 460 820 510 {lab=SLAVE}
N 820 510 820 560 {lab=SLAVE}
N 860 490 860 510 {lab=OKB}
N 860 510 860 530 {lab=OKB}
N 860 510 960 510 {lab=OKB}
N 960 490 960 510 {lab=OKB}
N 960 510 1040 510 {lab=OKB}
N 1040 510 1060 510 {lab=OKB}
C {lab_wire.sym} 910 510 0 0 {name=l83 lab=OKB}
N 860 590 860 630 {lab=OK_STACK}
C {lab_wire.sym} 860 610 0 1 {name=l84 lab=OK_STACK}
N -500 760 800 760 {lab=EN}
N 800 760 800 660 {lab=EN}
N 800 660 820 660 {lab=EN}
N 800 760 1000 760 {lab=EN}
N 1000 760 1000 400 {lab=EN}
N 1000 400 900 400 {lab=EN}
N 900 400 900 460 {lab=EN}
N 900 460 920 460 {lab=EN}
T {1 fin. EN low holds OK low, and the keeper
clears SLAVE, so no verdict outlives EN.} 840 780 0 0 0.2 0.2 {}

T {OUTPUT} 1080 380 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 1080 460 2 1 {name=Nok_p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1100 430 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1100 460 0 1 {name=l86 lab=VDD}
C {asap7/nfet.sym} 1080 560 0 0 {name=Nok_n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1100 560 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1100 590 0 1 {name=l88 lab=VSS}
N 1060 460 1060 510 {lab=OKB}
N 1060 510 1060 560 {lab=OKB}
N 1100 490 1100 510 {lab=OK}
N 1100 510 1100 530 {lab=OK}
N 1100 510 1300 510 {lab=OK}
T {2 fins into the logic input and its wire.
OK changes 196 to 243 ps after the REF
edge that reads the verdict before it.} 1120 600 0 0 0.2 0.2 {}
