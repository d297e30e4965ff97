.subckt charge_pump UP UPB DN DNB IREF CPOUT VDD VSS
*.PININFO UP:I UPB:I DN:I DNB:I IREF:B CPOUT:B VDD:B VSS:B
N6 PDIODE VSS VDD VDD pmos_rvt l=20n nfin=4
N5 PBIAS PBIAS PDIODE VDD pmos_sram l=80n nfin=48
N3 PBIAS IREF NCOPY VSS nmos_rvt l=80n nfin=32
N4 NCOPY VDD VSS VSS nmos_rvt l=20n nfin=4
N1 IREF IREF NDIODE VSS nmos_rvt l=80n nfin=32
N2 NDIODE VDD VSS VSS nmos_rvt l=20n nfin=4
N8 PSOURCE UPB VDD VDD pmos_rvt l=20n nfin=4
N7 CPOUT PBIAS PSOURCE VDD pmos_sram l=80n nfin=48
N9 CPOUT IREF NSOURCE VSS nmos_rvt l=80n nfin=32
N10 NSOURCE DN VSS VSS nmos_rvt l=20n nfin=4
Cwire_PDIODE PDIODE VSS {0.15f*cscale*wirescale}
Cwire_PBIAS PBIAS VSS {0.15f*cscale*wirescale}
Cwire_NCOPY NCOPY VSS {0.15f*cscale*wirescale}
Cwire_NDIODE NDIODE VSS {0.15f*cscale*wirescale}
Cwire_PSOURCE PSOURCE VSS {0.15f*cscale*wirescale}
Cwire_NSOURCE NSOURCE VSS {0.15f*cscale*wirescale}
.ends
.subckt pfd PREF NODE WIN EN UP UPB DN DNB VDD VSS
*.PININFO PREF:I NODE:I WIN:I EN:I UP:O UPB:O DN:O DNB:O VDD:B VSS:B
xup_and PREF EN CLKUP VDD VSS pfd_and
xdn_and NODE WIN CLKDN VDD VSS pfd_and
xup CLKUP RST SETUPB UP VDD VSS pfd_flop
xdn CLKDN RST SETDNB DN VDD VSS pfd_flop
N26 RST_STACK SETDNB VDD VDD pmos_rvt l=20n nfin=4
N25 RST SETUPB RST_STACK VDD pmos_rvt l=20n nfin=4
N28 RST SETUPB RST_ENABLE VSS nmos_rvt l=20n nfin=2
N29 RST SETDNB RST_ENABLE VSS nmos_rvt l=20n nfin=2
N30 RST_ENABLE EN VSS VSS nmos_rvt l=20n nfin=4
N27 RST EN VDD VDD pmos_rvt l=20n nfin=2
N14n UPB UP VSS VSS nmos_rvt l=20n nfin=4
N14p UPB UP VDD VDD pmos_rvt l=20n nfin=4
N24p DNB DN VDD VDD pmos_rvt l=20n nfin=2
N24n DNB DN VSS VSS nmos_rvt l=20n nfin=2
Cwire_CLKUP CLKUP VSS {0.15f*cscale*wirescale}
Cwire_CLKDN CLKDN VSS {0.15f*cscale*wirescale}
Cwire_RST RST VSS {0.15f*cscale*wirescale}
Cwire_SETUPB SETUPB VSS {0.15f*cscale*wirescale}
Cwire_SETDNB SETDNB VSS {0.15f*cscale*wirescale}
Cwire_RST_STACK RST_STACK VSS {0.15f*cscale*wirescale}
Cwire_RST_ENABLE RST_ENABLE VSS {0.15f*cscale*wirescale}
.ends

* expanding   symbol:  gates/pfd_and.sym # of pins=5
.subckt pfd_and A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
NP1 yb A VDD VDD pmos_rvt l=20n nfin=2
NP2 yb B VDD VDD pmos_rvt l=20n nfin=2
NN1 yb A stack VSS nmos_rvt l=20n nfin=2
NN2 stack B VSS VSS nmos_rvt l=20n nfin=2
NP3 Y yb VDD VDD pmos_rvt l=20n nfin=2
NN3 Y yb VSS VSS nmos_rvt l=20n nfin=2
Cwire_yb yb VSS {0.15f*cscale*wirescale}
Cwire_stack stack VSS {0.15f*cscale*wirescale}
.ends


* expanding   symbol:  gates/pfd_flop.sym # of pins=6
.subckt pfd_flop CLK RST SETB Q VDD VSS
*.PININFO CLK:I RST:I Q:O SETB:O VDD:B VSS:B
NP1 arm_stack CLK VDD VDD pmos_rvt l=20n nfin=2
NP2 arm RST arm_stack VDD pmos_rvt l=20n nfin=2
NN1 arm RST VSS VSS nmos_rvt l=20n nfin=2
NP3 SETB arm VDD VDD pmos_rvt l=20n nfin=2
NN2 SETB CLK set_stack VSS nmos_rvt l=20n nfin=3
NN3 set_stack arm VSS VSS nmos_rvt l=20n nfin=3
NP5 Q SETB VDD VDD pmos_rvt l=20n nfin=4
NN5 Q SETB VSS VSS nmos_rvt l=20n nfin=4
NP4 SETB Q VDD VDD pmos_rvt l=60n nfin=1
NN4 SETB Q VSS VSS nmos_rvt l=60n nfin=1
Cwire_arm_stack arm_stack VSS {0.15f*cscale*wirescale}
Cwire_arm arm VSS {0.15f*cscale*wirescale}
Cwire_set_stack set_stack VSS {0.15f*cscale*wirescale}
.ends

.subckt loop_filter CPOUT VCTRL TRACK PRESET VPRE VSS
*.PININFO CPOUT:B VCTRL:B TRACK:I PRESET:I VPRE:I VSS:B
NHOLD VCTRL TRACK CPOUT VSS nmos_lvt l=20n nfin=300
NPRESET_VCTRL VPRE PRESET VCTRL VSS nmos_rvt l=20n nfin=24
NPRESET_C1 VPRE PRESET ZERO VSS nmos_rvt l=20n nfin=25
R1 VCTRL ZERO {11k*rscale} m=1
C2 VCTRL VSS {5p*cscale} m=1
C1 ZERO VSS {70p*cscale} m=1
Cwire_ZERO ZERO VSS {0.15f*cscale*wirescale}
.ends
.subckt bias VCTRL PD FAST ICP0 ICP1 ICP2 VBN VBP VBNR VBPR IREF VPRE VDD VSS
*.PININFO VCTRL:I PD:I FAST:I ICP0:I ICP1:I ICP2:I VBN:O VBP:O VBNR:O VBPR:O IREF:O VPRE:O VDD:B VSS:B
N1 PI PI VDD VDD pmos_slvt l=60n nfin=16
N2 B PI VDD VDD pmos_slvt l=60n nfin=24
N3 PI B A VSS nmos_slvt l=60n nfin=16
N4 B A VSS VSS nmos_slvt l=60n nfin=1
R1 A RS {95k*rscale} m=1
N5 RS PDB VSS VSS nmos_rvt l=20n nfin=2
N6 SU PD VDD VDD pmos_rvt l=200n nfin=1
N7 SU B VSS VSS nmos_lvt l=20n nfin=4
N8 SU PD VSS VSS nmos_rvt l=20n nfin=1
N9 PI SU VSS VSS nmos_rvt l=60n nfin=1
N10 B PD VSS VSS nmos_rvt l=20n nfin=2
N11 PI PDB VDD VDD pmos_rvt l=20n nfin=2
N52 HEAD PD VDD VDD pmos_rvt l=20n nfin=2
R2 HEAD TAP {370k*rscale} m=1
R5 TAP VSS {330k*rscale} m=1
N53 MIRROR MIRROR VDD VDD pmos_slvt l=60n nfin=2
N54 GATE MIRROR VDD VDD pmos_slvt l=60n nfin=2
N55 MIRROR TAP TAIL VSS nmos_slvt l=60n nfin=2
N56 GATE VPRE TAIL VSS nmos_slvt l=60n nfin=2
R6 TAIL FOOT {80k*rscale} m=1
N57 FOOT PDB VSS VSS nmos_rvt l=20n nfin=2
C1 GATE VSS {20f*cscale} m=1
N58 GATE PD VSS VSS nmos_rvt l=20n nfin=2
N12 VDD GATE VPRE VSS nmos_slvt l=60n nfin=160
N59 SINK GATE VPRE VSS nmos_slvt l=60n nfin=2
N60 SINK PI VDD VDD pmos_slvt l=60n nfin=1
N61 VPRE SINK RETURN VSS nmos_rvt l=20n nfin=2
N63 RETURN PDB VSS VSS nmos_rvt l=20n nfin=8
N14 VBP PDB VDD VDD pmos_rvt l=20n nfin=2
N15 VBP VBP VDD VDD pmos_slvt l=60n nfin=15
N16 VBN VBP VDD VDD pmos_slvt l=60n nfin=15
N17 G1 VBP VDD VDD pmos_slvt l=60n nfin=4
N18 VBP PDB VSS VSS nmos_rvt l=300n nfin=1
N19 VBP VCTRL SV VSS nmos_slvt l=60n nfin=16
R3 SV SW {46k*rscale} m=1
N20 SW PDB VSS VSS nmos_rvt l=20n nfin=4
N21 VBN VBN VSS VSS nmos_rvt l=60n nfin=15
N22 VBN PD VSS VSS nmos_rvt l=20n nfin=2
N23 G1 G1 VSS VSS nmos_slvt l=60n nfin=4
N24 VBP G1 SQ VSS nmos_slvt l=60n nfin=64
R4 SQ SQW {6.8k*rscale} m=1
N25 SQW PDB VSS VSS nmos_rvt l=20n nfin=4
N26 G1 PD VSS VSS nmos_rvt l=20n nfin=1
N27 IREF PI VDD VDD pmos_slvt l=60n nfin=8
N28 SC0 ICPB0 VDD VDD pmos_rvt l=20n nfin=2
N29 IREF PI SC0 VDD pmos_slvt l=60n nfin=1
N30 SC1 ICPB1 VDD VDD pmos_rvt l=20n nfin=2
N31 IREF PI SC1 VDD pmos_slvt l=60n nfin=2
N32 SC2 ICPB2 VDD VDD pmos_rvt l=20n nfin=2
N33 IREF PI SC2 VDD pmos_slvt l=60n nfin=4
N34 SF FASTB VDD VDD pmos_rvt l=20n nfin=8
N35 IREF PI SF VDD pmos_slvt l=60n nfin=28
N36 SFC0 ICPB0 SF VDD pmos_rvt l=20n nfin=2
N37 IREF PI SFC0 VDD pmos_slvt l=60n nfin=3
N38 SFC1 ICPB1 SF VDD pmos_rvt l=20n nfin=2
N39 IREF PI SFC1 VDD pmos_slvt l=60n nfin=7
N40 SFC2 ICPB2 SF VDD pmos_rvt l=20n nfin=2
N41 IREF PI SFC2 VDD pmos_slvt l=60n nfin=14
N42 PDB PD VDD VDD pmos_rvt l=20n nfin=2
N43 PDB PD VSS VSS nmos_rvt l=20n nfin=2
N44 FASTB FAST VDD VDD pmos_rvt l=20n nfin=2
N45 FASTB FAST VSS VSS nmos_rvt l=20n nfin=2
N46 ICPB0 ICP0 VDD VDD pmos_rvt l=20n nfin=2
N47 ICPB0 ICP0 VSS VSS nmos_rvt l=20n nfin=2
N48 ICPB1 ICP1 VDD VDD pmos_rvt l=20n nfin=2
N49 ICPB1 ICP1 VSS VSS nmos_rvt l=20n nfin=2
N50 ICPB2 ICP2 VDD VDD pmos_rvt l=20n nfin=2
N51 ICPB2 ICP2 VSS VSS nmos_rvt l=20n nfin=2
N64 VBNR VBP VDD VDD pmos_slvt l=60n nfin=30
N65 VBNR VBNR VSS VSS nmos_rvt l=60n nfin=30
N68 VBNR PD VSS VSS nmos_rvt l=20n nfin=2
C2 VBNR VSS {50f*cscale} m=1
N66 VBPR VBNR VSS VSS nmos_rvt l=60n nfin=30
N67 VBPR VBPR VDD VDD pmos_slvt l=60n nfin=30
N69 VBPR PDB VDD VDD pmos_rvt l=20n nfin=2
C3 VBPR VSS {50f*cscale} m=1
Cwire_PI PI VSS {0.15f*cscale*wirescale}
Cwire_B B VSS {0.15f*cscale*wirescale}
Cwire_A A VSS {0.15f*cscale*wirescale}
Cwire_RS RS VSS {0.15f*cscale*wirescale}
Cwire_PDB PDB VSS {0.15f*cscale*wirescale}
Cwire_SU SU VSS {0.15f*cscale*wirescale}
Cwire_HEAD HEAD VSS {0.15f*cscale*wirescale}
Cwire_TAP TAP VSS {0.15f*cscale*wirescale}
Cwire_MIRROR MIRROR VSS {0.15f*cscale*wirescale}
Cwire_GATE GATE VSS {0.15f*cscale*wirescale}
Cwire_TAIL TAIL VSS {0.15f*cscale*wirescale}
Cwire_FOOT FOOT VSS {0.15f*cscale*wirescale}
Cwire_SINK SINK VSS {0.15f*cscale*wirescale}
Cwire_RETURN RETURN VSS {0.15f*cscale*wirescale}
Cwire_G1 G1 VSS {0.15f*cscale*wirescale}
Cwire_SV SV VSS {0.15f*cscale*wirescale}
Cwire_SW SW VSS {0.15f*cscale*wirescale}
Cwire_SQ SQ VSS {0.15f*cscale*wirescale}
Cwire_SQW SQW VSS {0.15f*cscale*wirescale}
Cwire_SC0 SC0 VSS {0.15f*cscale*wirescale}
Cwire_ICPB0 ICPB0 VSS {0.15f*cscale*wirescale}
Cwire_SC1 SC1 VSS {0.15f*cscale*wirescale}
Cwire_ICPB1 ICPB1 VSS {0.15f*cscale*wirescale}
Cwire_SC2 SC2 VSS {0.15f*cscale*wirescale}
Cwire_ICPB2 ICPB2 VSS {0.15f*cscale*wirescale}
Cwire_SF SF VSS {0.15f*cscale*wirescale}
Cwire_FASTB FASTB VSS {0.15f*cscale*wirescale}
Cwire_SFC0 SFC0 VSS {0.15f*cscale*wirescale}
Cwire_SFC1 SFC1 VSS {0.15f*cscale*wirescale}
Cwire_SFC2 SFC2 VSS {0.15f*cscale*wirescale}
.ends
.subckt pulse_gen REF EN INJ VBNR VBPR BAND0 BAND1 BAND2 BAND3 BAND4 PULSE PREF VDD VSS
*.PININFO REF:I EN:I INJ:I VBNR:I VBPR:I BAND0:I BAND1:I BAND2:I BAND3:I BAND4:I PULSE:O PREF:O VDD:B VSS:B
N1p REFB REF VDD VDD pmos_slvt l=20n nfin=8
N1n REFB REF VSS VSS nmos_slvt l=20n nfin=8
N2p REFI REFB VDD VDD pmos_slvt l=20n nfin=4
N2n REFI REFB VSS VSS nmos_slvt l=20n nfin=4
Nah net1 VBPR VDD VDD pmos_slvt l=40n nfin=96
Nap RA REFI net1 VDD pmos_slvt l=40n nfin=48
Nan RA REFI net2 VSS nmos_slvt l=40n nfin=32
Nas net2 VDD net3 VSS nmos_slvt l=20n nfin=64
Naf net3 VBNR VSS VSS nmos_rvt l=40n nfin=64
Caf RA VSS {0.5*5.5f*cscale} m=1
Ca0 RA net4 {0.5*0.82f*cscale} m=1
Na0 net4 BB0 VSS VSS nmos_rvt l=20n nfin=1
Ra0 net4 BAND0 {250k*rscale} m=1
Ca1 RA net5 {0.5*1.64f*cscale} m=1
Na1 net5 BB1 VSS VSS nmos_rvt l=20n nfin=2
Ra1 net5 BAND1 {125k*rscale} m=1
Ca2 RA net6 {0.5*3.28f*cscale} m=1
Na2 net6 BB2 VSS VSS nmos_rvt l=20n nfin=4
Ra2 net6 BAND2 {62.5k*rscale} m=1
Ca3 RA net7 {0.5*6.56f*cscale} m=1
Na3 net7 BB3 VSS VSS nmos_rvt l=20n nfin=8
Ra3 net7 BAND3 {31.25k*rscale} m=1
Ca4 RA net8 {0.5*13.12f*cscale} m=1
Na4 net8 BB4 VSS VSS nmos_rvt l=20n nfin=16
Ra4 net8 BAND4 {15.625k*rscale} m=1
Nbh net9 VBPR VDD VDD pmos_slvt l=40n nfin=134
Nbp RW RA net9 VDD pmos_slvt l=40n nfin=72
Nbn RW RA net10 VSS nmos_slvt l=40n nfin=48
Nbs net10 VDD net11 VSS nmos_slvt l=20n nfin=96
Nbf net11 VBNR VSS VSS nmos_rvt l=40n nfin=89
Nlp RL RW VDD VDD pmos_slvt l=40n nfin=8
Nln RL RW VSS VSS nmos_slvt l=40n nfin=6
Cl RL VSS {0.5f*cscale} m=1
Cbf RW VSS {5.5f*cscale} m=1
Cb0 RW net12 {0.82f*cscale} m=1
Nb0 net12 BB0 VSS VSS nmos_rvt l=20n nfin=2
Rb0 net12 BAND0 {250k*rscale} m=1
Cb1 RW net13 {1.64f*cscale} m=1
Nb1 net13 BB1 VSS VSS nmos_rvt l=20n nfin=4
Rb1 net13 BAND1 {125k*rscale} m=1
Cb2 RW net14 {3.28f*cscale} m=1
Nb2 net14 BB2 VSS VSS nmos_rvt l=20n nfin=8
Rb2 net14 BAND2 {62.5k*rscale} m=1
Cb3 RW net15 {6.56f*cscale} m=1
Nb3 net15 BB3 VSS VSS nmos_rvt l=20n nfin=16
Rb3 net15 BAND3 {31.25k*rscale} m=1
Cb4 RW net16 {13.12f*cscale} m=1
Nb4 net16 BB4 VSS VSS nmos_rvt l=20n nfin=32
Rb4 net16 BAND4 {15.625k*rscale} m=1
N7p1 net17 RA VDD VDD pmos_slvt l=20n nfin=6
N7p2 PW RW net17 VDD pmos_slvt l=20n nfin=6
N7n1 PW RA VSS VSS nmos_slvt l=20n nfin=3
N7n2 PW RW VSS VSS nmos_slvt l=20n nfin=3
N8p1 PULSEB PW VDD VDD pmos_slvt l=20n nfin=4
N8p2 PULSEB INJ VDD VDD pmos_slvt l=20n nfin=4
N8n1 PULSEB PW net18 VSS nmos_slvt l=20n nfin=4
N8n2 net18 INJ VSS VSS nmos_slvt l=20n nfin=4
N9p PULSE PULSEB VDD VDD pmos_slvt l=20n nfin=10
N9n PULSE PULSEB VSS VSS nmos_slvt l=20n nfin=10
Nt1p D1 RW VDD VDD pmos_rvt l=20n nfin=4
Nt1n D1 RW VSS VSS nmos_rvt l=20n nfin=4
Nt2p D2 D1 VDD VDD pmos_rvt l=20n nfin=3
Nt2n D2 D1 VSS VSS nmos_rvt l=20n nfin=4
N11p1 PREFB D2 VDD VDD pmos_slvt l=20n nfin=4
N11p2 PREFB EN VDD VDD pmos_slvt l=20n nfin=4
N11n1 PREFB D2 net19 VSS nmos_slvt l=20n nfin=4
N11n2 net19 EN VSS VSS nmos_slvt l=20n nfin=4
N12p PREF PREFB VDD VDD pmos_slvt l=20n nfin=5
N12n PREF PREFB VSS VSS nmos_slvt l=20n nfin=5
Ni0p BB0 BAND0 VDD VDD pmos_rvt l=20n nfin=1
Ni0n BB0 BAND0 VSS VSS nmos_rvt l=20n nfin=1
Ni1p BB1 BAND1 VDD VDD pmos_rvt l=20n nfin=1
Ni1n BB1 BAND1 VSS VSS nmos_rvt l=20n nfin=1
Ni2p BB2 BAND2 VDD VDD pmos_rvt l=20n nfin=1
Ni2n BB2 BAND2 VSS VSS nmos_rvt l=20n nfin=1
Ni3p BB3 BAND3 VDD VDD pmos_rvt l=20n nfin=1
Ni3n BB3 BAND3 VSS VSS nmos_rvt l=20n nfin=1
Ni4p BB4 BAND4 VDD VDD pmos_rvt l=20n nfin=1
Ni4n BB4 BAND4 VSS VSS nmos_rvt l=20n nfin=1
Cwire_REFB REFB VSS {0.15f*cscale*wirescale}
Cwire_REFI REFI VSS {0.15f*cscale*wirescale}
Cwire_net1 net1 VSS {0.15f*cscale*wirescale}
Cwire_RA RA VSS {0.15f*cscale*wirescale}
Cwire_net2 net2 VSS {0.15f*cscale*wirescale}
Cwire_net3 net3 VSS {0.15f*cscale*wirescale}
Cwire_net4 net4 VSS {0.15f*cscale*wirescale}
Cwire_BB0 BB0 VSS {0.15f*cscale*wirescale}
Cwire_net5 net5 VSS {0.15f*cscale*wirescale}
Cwire_BB1 BB1 VSS {0.15f*cscale*wirescale}
Cwire_net6 net6 VSS {0.15f*cscale*wirescale}
Cwire_BB2 BB2 VSS {0.15f*cscale*wirescale}
Cwire_net7 net7 VSS {0.15f*cscale*wirescale}
Cwire_BB3 BB3 VSS {0.15f*cscale*wirescale}
Cwire_net8 net8 VSS {0.15f*cscale*wirescale}
Cwire_BB4 BB4 VSS {0.15f*cscale*wirescale}
Cwire_net9 net9 VSS {0.15f*cscale*wirescale}
Cwire_RW RW VSS {0.15f*cscale*wirescale}
Cwire_net10 net10 VSS {0.15f*cscale*wirescale}
Cwire_net11 net11 VSS {0.15f*cscale*wirescale}
Cwire_RL RL VSS {0.15f*cscale*wirescale}
Cwire_net12 net12 VSS {0.15f*cscale*wirescale}
Cwire_net13 net13 VSS {0.15f*cscale*wirescale}
Cwire_net14 net14 VSS {0.15f*cscale*wirescale}
Cwire_net15 net15 VSS {0.15f*cscale*wirescale}
Cwire_net16 net16 VSS {0.15f*cscale*wirescale}
Cwire_net17 net17 VSS {0.15f*cscale*wirescale}
Cwire_PW PW VSS {0.15f*cscale*wirescale}
Cwire_PULSEB PULSEB VSS {0.15f*cscale*wirescale}
Cwire_net18 net18 VSS {0.15f*cscale*wirescale}
Cwire_D1 D1 VSS {0.15f*cscale*wirescale}
Cwire_D2 D2 VSS {0.15f*cscale*wirescale}
Cwire_PREFB PREFB VSS {0.15f*cscale*wirescale}
Cwire_net19 net19 VSS {0.15f*cscale*wirescale}
.ends
