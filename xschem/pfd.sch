v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=PREF}
C {ipin.sym} -300 700 0 0 {name=p2 lab=NODE}
C {ipin.sym} -300 740 0 0 {name=p3 lab=WIN}
C {ipin.sym} -300 0 0 0 {name=p4 lab=EN}
C {opin.sym} 1300 -20 0 0 {name=p5 lab=UP}
C {opin.sym} 1300 -170 0 0 {name=p6 lab=UPB}
C {opin.sym} 1300 720 0 0 {name=p7 lab=DN}
C {opin.sym} 1300 870 0 0 {name=p8 lab=DNB}
C {iopin.sym} -300 -400 0 1 {name=p9 lab=VDD}
C {iopin.sym} -300 -370 0 1 {name=p10 lab=VSS}
T {MATCHED GATE PAIR} -120 -300 0 0 0.3 0.3 {}
T {One cell for both halves, with PREF and NODE
on the input next to the output} -120 -260 0 0 0.2 0.2 {}
C {gates/pfd_and.sym} 0 -20 0 0 {name=xup_and}
C {lab_pin.sym} 0 -80 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 40 0 1 {name=l2 lab=VSS}
C {gates/pfd_and.sym} 0 720 0 0 {name=xdn_and}
C {lab_pin.sym} 0 660 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 0 780 0 1 {name=l4 lab=VSS}
N -300 -40 -60 -40 {lab=PREF}
N -300 0 -60 0 {lab=EN}
N -300 700 -60 700 {lab=NODE}
N -300 740 -60 740 {lab=WIN}
T {RESETTABLE FLIP-FLOPS} 240 -300 0 0 0.3 0.3 {}
C {gates/pfd_flop.sym} 300 0 0 0 {name=xup}
C {lab_pin.sym} 300 -80 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 80 0 1 {name=l6 lab=VSS}
C {gates/pfd_flop.sym} 300 700 2 1 {name=xdn}
C {lab_pin.sym} 300 780 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 620 0 1 {name=l8 lab=VSS}
N 60 -20 220 -20 {lab=CLKUP}
C {lab_wire.sym} 140 -20 0 0 {name=l9 lab=CLKUP}
N 60 720 220 720 {lab=CLKDN}
C {lab_wire.sym} 140 720 0 0 {name=l10 lab=CLKDN}
T {RESET NOR OF THE SET NODES} 600 40 0 0 0.3 0.3 {}
C {asap7/pfet.sym} 700 180 2 1 {name=N26 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 720 150 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 720 180 0 1 {name=l12 lab=VDD}
C {asap7/pfet.sym} 700 280 2 1 {name=N25 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 720 280 0 1 {name=l13 lab=VDD}
N 720 210 720 250 {lab=RST_STACK}
C {lab_pin.sym} 720 230 0 1 {name=l14 lab=RST_STACK}
C {asap7/nfet.sym} 700 380 0 0 {name=N28 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 720 380 0 1 {name=l15 lab=VSS}
C {asap7/nfet.sym} 900 380 0 1 {name=N29 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 880 380 0 0 {name=l16 lab=VSS}
C {asap7/nfet.sym} 700 480 0 0 {name=N30 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 720 480 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 720 510 0 1 {name=l18 lab=VSS}
T {4 fins in series
with the release path} 790 480 0 0 0.2 0.2 {}
N 720 410 720 450 {lab=RST_ENABLE}
N 720 430 880 430 {lab=RST_ENABLE}
N 880 410 880 430 {lab=RST_ENABLE}
C {lab_wire.sym} 800 430 0 0 {name=l19 lab=RST_ENABLE}
C {asap7/pfet.sym} 1000 280 2 0 {name=N27 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 250 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 980 280 0 0 {name=l21 lab=VDD}
N 720 310 720 350 {lab=RST}
N 720 330 980 330 {lab=RST}
N 880 330 880 350 {lab=RST}
N 980 310 980 330 {lab=RST}
N 280 80 280 620 {lab=RST}
N 280 330 720 330 {lab=RST}
C {lab_wire.sym} 450 330 0 0 {name=l22 lab=RST}
T {N25, N26 at 4 fins: the reset comes from both set
nodes in one gate, and UP and DN overlap 27 ps at tt,
40 ps at ss and 20 ps at ff. A NAND2 and inverter
from UP and DN gave 47 ps at tt.} 1100 120 0 0 0.2 0.2 {}
T {N27: EN low holds both flip-flops in reset,
so a late NODE edge cannot leave DN high} 1100 250 0 0 0.2 0.2 {}
T {N28, N29 at 2 fins: pull-down of the reset NOR} 1100 360 0 0 0.2 0.2 {}
N 380 20 600 20 {lab=SETUPB}
N 600 20 600 380 {lab=SETUPB}
N 600 280 680 280 {lab=SETUPB}
N 600 380 680 380 {lab=SETUPB}
C {lab_wire.sym} 500 20 0 0 {name=l23 lab=SETUPB}
N 380 680 960 680 {lab=SETDNB}
N 960 680 960 110 {lab=SETDNB}
N 960 380 920 380 {lab=SETDNB}
N 960 110 640 110 {lab=SETDNB}
N 640 110 640 180 {lab=SETDNB}
N 640 180 680 180 {lab=SETDNB}
C {lab_wire.sym} 500 680 0 0 {name=l24 lab=SETDNB}
N -100 0 -100 480 {lab=EN}
N -100 480 680 480 {lab=EN}
N 640 480 640 560 {lab=EN}
N 640 560 1060 560 {lab=EN}
N 1060 560 1060 280 {lab=EN}
N 1060 280 1020 280 {lab=EN}
T {OUTPUTS} 1060 -330 0 0 0.3 0.3 {}
N 380 -20 1300 -20 {lab=UP}
C {asap7/nfet.sym} 1120 -120 0 0 {name=N14n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1140 -120 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1140 -90 0 1 {name=l26 lab=VSS}
C {asap7/pfet.sym} 1120 -220 2 1 {name=N14p model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1140 -250 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1140 -220 0 1 {name=l28 lab=VDD}
N 1100 -20 1100 -120 {lab=UP}
N 1100 -120 1100 -220 {lab=UP}
N 1140 -190 1140 -150 {lab=UPB}
N 1140 -170 1300 -170 {lab=UPB}
T {4 fins: UPB drives the 4-fin pump switch one stage
after UP, so it is made fast. 2 fins left 0.6 ps more
static offset at tt.} 1200 -300 0 0 0.2 0.2 {}
N 380 720 1300 720 {lab=DN}
C {asap7/pfet.sym} 1120 820 2 1 {name=N24p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1140 790 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1140 820 0 1 {name=l30 lab=VDD}
C {asap7/nfet.sym} 1120 920 0 0 {name=N24n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1140 920 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1140 950 0 1 {name=l32 lab=VSS}
N 1100 720 1100 820 {lab=DN}
N 1100 820 1100 920 {lab=DN}
N 1140 850 1140 890 {lab=DNB}
N 1140 870 1300 870 {lab=DNB}
T {2 fins: DN itself drives the NMOS pump switch} 1200 930 0 0 0.2 0.2 {}
