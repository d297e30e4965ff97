.subckt tspc_div2 CLK RSTN Q QB VDD VSS
* stage 1, transparent while CLK low
NP1 s1_p state_b VDD VDD pmos_rvt l=20n nfin=2
NP2 s1_x CLK s1_p VDD pmos_rvt l=20n nfin=2
NN1 s1_x state_b s1_n VSS nmos_rvt l=20n nfin=2
NN2 s1_n RSTN VSS VSS nmos_rvt l=20n nfin=2
NP3 s1_x RSTN VDD VDD pmos_rvt l=20n nfin=1
* stage 2
NP4 s2_y CLK VDD VDD pmos_rvt l=20n nfin=2
NN3 s2_y s1_x s2_n VSS nmos_rvt l=20n nfin=2
NN4 s2_n CLK VSS VSS nmos_rvt l=20n nfin=2
* stage 3
NP5 state_b s2_y VDD VDD pmos_rvt l=20n nfin=2
NN5 state_b CLK s3_n VSS nmos_rvt l=20n nfin=2
NN6 s3_n s2_y VSS VSS nmos_rvt l=20n nfin=2
NP6 state_b RSTN VDD VDD pmos_rvt l=20n nfin=1
* outputs
NP7 Q state_b VDD VDD pmos_rvt l=20n nfin=4
NN7 Q state_b VSS VSS nmos_rvt l=20n nfin=4
NP8 QB Q VDD VDD pmos_rvt l=20n nfin=1
NN8 QB Q VSS VSS nmos_rvt l=20n nfin=1
.ends
