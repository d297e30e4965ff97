.subckt counter CLK NSEL0 NSEL1 NSEL2 RSTN NODE WIN DIVCLK STATE0 STATE1 STATE2 VDD VSS
* reset inverter
NP0 reset RSTN VDD VDD pmos_rvt l=20n nfin=1
NN0 reset RSTN VSS VSS nmos_rvt l=20n nfin=1
* johnson stage 1
NP101 s1_a feedback VDD VDD pmos_rvt l=20n nfin=2
NP102 s1_x CLK s1_a VDD pmos_rvt l=20n nfin=2
NN101 s1_x feedback VSS VSS nmos_rvt l=20n nfin=2
NP103 s1_y CLK VDD VDD pmos_rvt l=20n nfin=2
NN102 s1_y s1_x s1_b VSS nmos_rvt l=20n nfin=2
NN103 s1_b CLK VSS VSS nmos_rvt l=20n nfin=2
NP104 q1_b s1_y VDD VDD pmos_rvt l=20n nfin=2
NN104 q1_b CLK s1_c VSS nmos_rvt l=20n nfin=2
NN105 s1_c s1_y VSS VSS nmos_rvt l=20n nfin=2
NNR1 q1_b reset VSS VSS nmos_rvt l=20n nfin=1
* johnson stage 2
NP201 s2_a q1_b VDD VDD pmos_rvt l=20n nfin=1
NP202 s2_x CLK s2_a VDD pmos_rvt l=20n nfin=1
NN201 s2_x q1_b VSS VSS nmos_rvt l=20n nfin=1
NP203 s2_y CLK VDD VDD pmos_rvt l=20n nfin=1
NN202 s2_y s2_x s2_b VSS nmos_rvt l=20n nfin=1
NN203 s2_b CLK VSS VSS nmos_rvt l=20n nfin=1
NP204 q2 s2_y VDD VDD pmos_rvt l=20n nfin=1
NN204 q2 CLK s2_c VSS nmos_rvt l=20n nfin=1
NN205 s2_c s2_y VSS VSS nmos_rvt l=20n nfin=1
NNR2 q2 reset VSS VSS nmos_rvt l=20n nfin=1
* johnson stage 3
NP301 s3_a q2 VDD VDD pmos_rvt l=20n nfin=1
NP302 s3_x CLK s3_a VDD pmos_rvt l=20n nfin=1
NN301 s3_x q2 VSS VSS nmos_rvt l=20n nfin=1
NP303 s3_y CLK VDD VDD pmos_rvt l=20n nfin=1
NN302 s3_y s3_x s3_b VSS nmos_rvt l=20n nfin=1
NN303 s3_b CLK VSS VSS nmos_rvt l=20n nfin=1
NP304 q3_b s3_y VDD VDD pmos_rvt l=20n nfin=1
NN304 q3_b CLK s3_c VSS nmos_rvt l=20n nfin=1
NN305 s3_c s3_y VSS VSS nmos_rvt l=20n nfin=1
NPR3 q3_b RSTN VDD VDD pmos_rvt l=20n nfin=1
* johnson stage 4
NP401 s4_a q3_b VDD VDD pmos_rvt l=20n nfin=1
NP402 s4_x CLK s4_a VDD pmos_rvt l=20n nfin=1
NN401 s4_x q3_b VSS VSS nmos_rvt l=20n nfin=1
NP403 s4_y CLK VDD VDD pmos_rvt l=20n nfin=1
NN402 s4_y s4_x s4_b VSS nmos_rvt l=20n nfin=1
NN403 s4_b CLK VSS VSS nmos_rvt l=20n nfin=1
NP404 q4 s4_y VDD VDD pmos_rvt l=20n nfin=1
NN404 q4 CLK s4_c VSS nmos_rvt l=20n nfin=1
NN405 s4_c s4_y VSS VSS nmos_rvt l=20n nfin=1
NNR4 q4 reset VSS VSS nmos_rvt l=20n nfin=1
* johnson stage 5
NP501 s5_a q4 VDD VDD pmos_rvt l=20n nfin=1
NP502 s5_x CLK s5_a VDD pmos_rvt l=20n nfin=1
NN501 s5_x q4 VSS VSS nmos_rvt l=20n nfin=1
NP503 s5_y CLK VDD VDD pmos_rvt l=20n nfin=1
NN502 s5_y s5_x s5_b VSS nmos_rvt l=20n nfin=1
NN503 s5_b CLK VSS VSS nmos_rvt l=20n nfin=1
NP504 q5_b s5_y VDD VDD pmos_rvt l=20n nfin=1
NN504 q5_b CLK s5_c VSS nmos_rvt l=20n nfin=1
NN505 s5_c s5_y VSS VSS nmos_rvt l=20n nfin=1
NPR5 q5_b RSTN VDD VDD pmos_rvt l=20n nfin=1
* johnson stage 6
NP601 s6_a q5_b VDD VDD pmos_rvt l=20n nfin=1
NP602 s6_x CLK s6_a VDD pmos_rvt l=20n nfin=1
NN601 s6_x q5_b VSS VSS nmos_rvt l=20n nfin=1
NP603 s6_y CLK VDD VDD pmos_rvt l=20n nfin=1
NN602 s6_y s6_x s6_b VSS nmos_rvt l=20n nfin=1
NN603 s6_b CLK VSS VSS nmos_rvt l=20n nfin=1
NP604 q6 s6_y VDD VDD pmos_rvt l=20n nfin=1
NN604 q6 CLK s6_c VSS nmos_rvt l=20n nfin=1
NN605 s6_c s6_y VSS VSS nmos_rvt l=20n nfin=1
NNR6 q6 reset VSS VSS nmos_rvt l=20n nfin=1
* q5 for the ratio select
NP7 q5 q5_b VDD VDD pmos_rvt l=20n nfin=1
NN7 q5 q5_b VSS VSS nmos_rvt l=20n nfin=1
* ratio select, sel4 for N = 16 and 18
NP10 sel4_p NSEL2 VDD VDD pmos_rvt l=20n nfin=1
NP11 sel4 NSEL1 sel4_p VDD pmos_rvt l=20n nfin=1
NN10 sel4 NSEL2 VSS VSS nmos_rvt l=20n nfin=1
NN11 sel4 NSEL1 VSS VSS nmos_rvt l=20n nfin=1
* sel5 for N = 18, 20 and 22
NP12 nsel_low_p NSEL1 VDD VDD pmos_rvt l=20n nfin=1
NP13 nsel_low NSEL0 nsel_low_p VDD pmos_rvt l=20n nfin=1
NN12 nsel_low NSEL1 VSS VSS nmos_rvt l=20n nfin=1
NN13 nsel_low NSEL0 VSS VSS nmos_rvt l=20n nfin=1
NP14 sel5_p NSEL2 VDD VDD pmos_rvt l=20n nfin=1
NP15 sel5 nsel_low sel5_p VDD pmos_rvt l=20n nfin=1
NN14 sel5 NSEL2 VSS VSS nmos_rvt l=20n nfin=1
NN15 sel5 nsel_low VSS VSS nmos_rvt l=20n nfin=1
* sel6 for N = 22 and 24
NP16 sel6_p NSEL2 VDD VDD pmos_rvt l=20n nfin=1
NP17 sel6_b NSEL1 sel6_p VDD pmos_rvt l=20n nfin=1
NP18 sel6_b NSEL0 sel6_p VDD pmos_rvt l=20n nfin=1
NN16 sel6_b NSEL2 VSS VSS nmos_rvt l=20n nfin=1
NN17 sel6_b NSEL1 sel6_n VSS nmos_rvt l=20n nfin=1
NN18 sel6_n NSEL0 VSS VSS nmos_rvt l=20n nfin=1
NP19 sel6 sel6_b VDD VDD pmos_rvt l=20n nfin=1
NN19 sel6 sel6_b VSS VSS nmos_rvt l=20n nfin=1
* johnson feedback
NP20 feedback_p1 q4 VDD VDD pmos_rvt l=20n nfin=2
NP21 feedback_p1 sel4 VDD VDD pmos_rvt l=20n nfin=2
NP22 feedback_p2 q5 feedback_p1 VDD pmos_rvt l=20n nfin=2
NP23 feedback_p2 sel5 feedback_p1 VDD pmos_rvt l=20n nfin=2
NP24 feedback q6 feedback_p2 VDD pmos_rvt l=20n nfin=2
NP25 feedback sel6 feedback_p2 VDD pmos_rvt l=20n nfin=2
NN20 feedback q4 feedback_n1 VSS nmos_rvt l=20n nfin=1
NN21 feedback_n1 sel4 VSS VSS nmos_rvt l=20n nfin=1
NN22 feedback q5 feedback_n2 VSS nmos_rvt l=20n nfin=1
NN23 feedback_n2 sel5 VSS VSS nmos_rvt l=20n nfin=1
NN24 feedback q6 feedback_n3 VSS nmos_rvt l=20n nfin=1
NN25 feedback_n3 sel6 VSS VSS nmos_rvt l=20n nfin=1
* q1 for the window
NP8 q1 q1_b VDD VDD pmos_rvt l=20n nfin=2
NN8 q1 q1_b VSS VSS nmos_rvt l=20n nfin=2
* sample on NODE falling
NP30 sample_x q1 VDD VDD pmos_rvt l=20n nfin=1
NN30 sample_x NODE sample_n1 VSS nmos_rvt l=20n nfin=1
NN31 sample_n1 q1 VSS VSS nmos_rvt l=20n nfin=1
NN32 sample_y NODE VSS VSS nmos_rvt l=20n nfin=1
NP31 sample_y sample_x sample_p1 VDD pmos_rvt l=20n nfin=1
NP32 sample_p1 NODE VDD VDD pmos_rvt l=20n nfin=1
NN33 sample_b sample_y VSS VSS nmos_rvt l=20n nfin=1
NP33 sample_b NODE sample_p2 VDD pmos_rvt l=20n nfin=1
NP34 sample_p2 sample_y VDD VDD pmos_rvt l=20n nfin=1
* window on NODE falling
NP40 window_x q1 VDD VDD pmos_rvt l=20n nfin=1
NP41 window_x sample_b VDD VDD pmos_rvt l=20n nfin=1
NN40 window_x NODE window_n1 VSS nmos_rvt l=20n nfin=2
NN41 window_n1 q1 window_n2 VSS nmos_rvt l=20n nfin=2
NN42 window_n2 sample_b VSS VSS nmos_rvt l=20n nfin=2
NN43 window_y NODE VSS VSS nmos_rvt l=20n nfin=1
NP42 window_y window_x window_p1 VDD pmos_lvt l=20n nfin=4
NP43 window_p1 NODE VDD VDD pmos_lvt l=20n nfin=4
NN44 window_b window_y window_n3 VSS nmos_lvt l=20n nfin=4
NN45 window_n3 RSTN VSS VSS nmos_lvt l=20n nfin=4
NP44 window_b NODE window_p2 VDD pmos_lvt l=20n nfin=2
NP45 window_p2 window_y VDD VDD pmos_lvt l=20n nfin=2
NP46 window_b RSTN VDD VDD pmos_lvt l=20n nfin=1
NP47 WIN window_b VDD VDD pmos_lvt l=20n nfin=5
NN47 WIN window_b VSS VSS nmos_lvt l=20n nfin=5
* outputs
NP50 DIVCLK q2 VDD VDD pmos_rvt l=20n nfin=1
NN50 DIVCLK q2 VSS VSS nmos_rvt l=20n nfin=1
NP51 STATE0 q1_b VDD VDD pmos_rvt l=20n nfin=1
NN51 STATE0 q1_b VSS VSS nmos_rvt l=20n nfin=1
NP52 STATE1 DIVCLK VDD VDD pmos_rvt l=20n nfin=1
NN52 STATE1 DIVCLK VSS VSS nmos_rvt l=20n nfin=1
NP53 STATE2 q3_b VDD VDD pmos_rvt l=20n nfin=1
NN53 STATE2 q3_b VSS VSS nmos_rvt l=20n nfin=1
.ends
