.subckt stage IN OUT VDD VSS
N1 OUT IN VSS VSS nmos_rvt l=40n nfin=4
N2 OUT IN VDD VDD pmos_rvt l=40n nfin=6
R1 OUT TAP {10k*rscale} m=1
C1 TAP VSS {1f*cscale} m=1
.ends

.subckt chain IN OUT VDD VSS
X1 IN MID VDD VSS stage
X2 MID OUT VDD VSS stage
Rload OUT VSS {1meg*rscale} m=1
.ends
