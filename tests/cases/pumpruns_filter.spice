* loop filter and a neighbour, as xschem writes them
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
.subckt other A B
R1 A B 1meg
C1 A B 1f
.ends
