* loop filter without its C2
.subckt loop_filter CPOUT VCTRL TRACK PRESET VPRE VSS
NHOLD VCTRL TRACK CPOUT VSS nmos_lvt l=20n nfin=300
R1 VCTRL ZERO {11k*rscale} m=1
C1 ZERO VSS {70p*cscale} m=1
.ends
