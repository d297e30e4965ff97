.subckt mirror IN OUT VDD VSS
N1 IN IN VSS VSS nmos_rvt l=80n
N2 OUT IN VSS VSS nmos_rvt l=80n nfin=12
.ends
