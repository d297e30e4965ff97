* girth-lock core loop
* Every net between blocks carries the estimated 1.0 fF wire load.

.subckt girth_core REF EN INJ BAND0 BAND1 BAND2 BAND3 BAND4 NSEL0 NSEL1 NSEL2
+ ICP0 ICP1 ICP2 FAST TRACK PRESET PD RSTN CLKOUT DIVCLK STATE0 STATE1 STATE2 VDD VSS

* REFERENCE SIDE
xpulse REF EN INJ VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 PULSE PREF VDD VSS pulse_gen
xpfd PREF NODE WIN EN UP UPB DN DNB VDD VSS pfd
xpump UP UPB DN DNB IREF CPOUT VDD VSS charge_pump
xfilter CPOUT VCTRL TRACK PRESET VPRE VSS loop_filter
xbias VCTRL PD FAST ICP0 ICP1 ICP2 VBN VBP IREF VPRE VDD VSS bias

* OSCILLATOR AND DIVIDER
xring VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 PULSE EN NODE CLK VDD VSS ring_osc
xdiv CLK RSTN HALF HALFB VDD VSS tspc_div2
xcount HALF NSEL0 NSEL1 NSEL2 RSTN NODE WIN DIVCLK STATE0 STATE1 STATE2 VDD VSS counter
xout CLK EN CLKOUT VDD VSS out_buffer

* WIRE LOADS BETWEEN BLOCKS
cw_pulse PULSE VSS {1f*cscale*wirescale}
cw_pref PREF VSS {1f*cscale*wirescale}
cw_node NODE VSS {1f*cscale*wirescale}
cw_win WIN VSS {1f*cscale*wirescale}
cw_up UP VSS {1f*cscale*wirescale}
cw_upb UPB VSS {1f*cscale*wirescale}
cw_dn DN VSS {1f*cscale*wirescale}
cw_dnb DNB VSS {1f*cscale*wirescale}
cw_iref IREF VSS {1f*cscale*wirescale}
cw_cpout CPOUT VSS {1f*cscale*wirescale}
cw_vctrl VCTRL VSS {1f*cscale*wirescale}
cw_vpre VPRE VSS {1f*cscale*wirescale}
cw_vbn VBN VSS {1f*cscale*wirescale}
cw_vbp VBP VSS {1f*cscale*wirescale}
cw_clk CLK VSS {1f*cscale*wirescale}
cw_half HALF VSS {1f*cscale*wirescale}
cw_halfb HALFB VSS {1f*cscale*wirescale}
cw_clkout CLKOUT VSS {1f*cscale*wirescale}
cw_divclk DIVCLK VSS {1f*cscale*wirescale}
cw_state0 STATE0 VSS {1f*cscale*wirescale}
cw_state1 STATE1 VSS {1f*cscale*wirescale}
cw_state2 STATE2 VSS {1f*cscale*wirescale}
.ends girth_core
