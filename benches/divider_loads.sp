* RING TAPS
* NODE is node A inverted and CLK is node B inverted, so CLK rises a third of a
* period before NODE. The tap inverters give 12 to 15 ps edges at tt and 18 to
* 25 ps at ss. Swap XTAPS for ring_osc and bias to run on the real taps.
.subckt ring_taps NODE CLK VDD VSS
VNODE node_drive VSS PULSE({vdd} 0 {0.3n} {edge} {edge} {period/2-edge} {period})
VCLK clk_drive VSS PULSE({vdd} 0 {0.3n-period/3} {edge} {edge} {period/2-edge} {period})
NPNODE NODE node_drive VDD VDD pmos_rvt l=20n nfin=2
NNNODE NODE node_drive VSS VSS nmos_rvt l=20n nfin=2
NPCLK CLK clk_drive VDD VDD pmos_rvt l=20n nfin=2
NNCLK CLK clk_drive VSS VSS nmos_rvt l=20n nfin=2
.ends
XTAPS NODE CLK VDD VSS ring_taps

* DIVIDER CHAIN
XDIV CLK RSTN Q QB VDD VSS tspc_div2
XCOUNT Q NSEL0 NSEL1 NSEL2 RSTN NODE WIN DIVCLK STATE0 STATE1 STATE2 VDD VSS counter

* NEXT STAGES
* pfd input gate, NODE AND WIN
NPGATE1 gate_b NODE VDD VDD pmos_rvt l=20n nfin=2
NPGATE2 gate_b WIN VDD VDD pmos_rvt l=20n nfin=2
NNGATE1 gate_b NODE gate_n VSS nmos_rvt l=20n nfin=3
NNGATE2 gate_n WIN VSS VSS nmos_rvt l=20n nfin=3
NPGATE3 GATE gate_b VDD VDD pmos_rvt l=20n nfin=2
NNGATE3 GATE gate_b VSS VSS nmos_rvt l=20n nfin=2
* output buffer input on CLK
NPBUF buffer_in CLK VDD VDD pmos_rvt l=20n nfin=2
NNBUF buffer_in CLK VSS VSS nmos_rvt l=20n nfin=2
* logic inputs
NPLOG0 logic0 DIVCLK VDD VDD pmos_rvt l=20n nfin=1
NNLOG0 logic0 DIVCLK VSS VSS nmos_rvt l=20n nfin=1
NPLOG1 logic1 STATE0 VDD VDD pmos_rvt l=20n nfin=1
NNLOG1 logic1 STATE0 VSS VSS nmos_rvt l=20n nfin=1
NPLOG2 logic2 STATE1 VDD VDD pmos_rvt l=20n nfin=1
NNLOG2 logic2 STATE1 VSS VSS nmos_rvt l=20n nfin=1
NPLOG3 logic3 STATE2 VDD VDD pmos_rvt l=20n nfin=1
NNLOG3 logic3 STATE2 VSS VSS nmos_rvt l=20n nfin=1

* WIRES BETWEEN BLOCKS
CNODE NODE VSS {1f*cscale*wirescale}
CCLK CLK VSS {1f*cscale*wirescale}
CQ Q VSS {1f*cscale*wirescale}
CQB QB VSS {1f*cscale*wirescale}
CWIN WIN VSS {1f*cscale*wirescale}
CDIVCLK DIVCLK VSS {1f*cscale*wirescale}
CSTATE0 STATE0 VSS {1f*cscale*wirescale}
CSTATE1 STATE1 VSS {1f*cscale*wirescale}
CSTATE2 STATE2 VSS {1f*cscale*wirescale}
CRSTN RSTN VSS {1f*cscale*wirescale}
CNSEL0 NSEL0 VSS {1f*cscale*wirescale}
CNSEL1 NSEL1 VSS {1f*cscale*wirescale}
CNSEL2 NSEL2 VSS {1f*cscale*wirescale}
