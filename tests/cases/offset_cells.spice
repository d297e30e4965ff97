.subckt inverter A Y VDD VSS
Np Y A VDD VDD pmos_rvt l=20n nfin=2
Nn Y A VSS VSS nmos_rvt l=20n nfin=2
.ends

.subckt mirror IN OUT VDD VSS
N1 IN IN VSS VSS nmos_rvt l=80n
+ nfin=12
N2 OUT IN VSS VSS nmos_rvt l=80n nfin=12
xbuffer IN BUF VDD VSS inverter
Cload OUT VSS {1f*cscale} m=1
Cwire_BUF BUF VSS {0.15f*cscale*wirescale}
.ends
