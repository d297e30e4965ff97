girth-lock closed loop on behavioural blocks, N = 24, 6.0 GHz from 250 MHz
.include $ROOT/spice/globals.sp
.include $ROOT/spice/behavioural.sp

* CELL MAP
* Each wrapper maps a cell name onto its behavioural model. To run a block on transistors,
* delete its wrapper and include its netlist from build/ instead.
.subckt pulse_gen REF EN INJ VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 PULSE PREF VDD VSS
X1 REF EN INJ VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 PULSE PREF VDD VSS pulse_gen_beh
.ends pulse_gen
.subckt pfd PREF NODE WIN EN UP UPB DN DNB VDD VSS
X1 PREF NODE WIN EN UP UPB DN DNB VDD VSS pfd_beh
.ends pfd
.subckt charge_pump UP UPB DN DNB IREF CPOUT VDD VSS
X1 UP UPB DN DNB IREF CPOUT VDD VSS charge_pump_beh
.ends charge_pump
.subckt loop_filter CPOUT VCTRL TRACK PRESET VPRE VSS
X1 CPOUT VCTRL TRACK PRESET VPRE VSS loop_filter_beh
.ends loop_filter
.subckt bias VCTRL PD FAST ICP0 ICP1 ICP2 VBN VBP IREF VPRE VDD VSS
X1 VCTRL PD FAST ICP0 ICP1 ICP2 VBN VBP IREF VPRE VDD VSS bias_beh
.ends bias
.subckt ring_osc VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 PULSE EN NODE CLK VDD VSS
X1 VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 PULSE EN NODE CLK VDD VSS ring_osc_beh hstep={tmax}
.ends ring_osc
.subckt tspc_div2 CLK RSTN Q QB VDD VSS
X1 CLK RSTN Q QB VDD VSS tspc_div2_beh
.ends tspc_div2
.subckt counter CLK NSEL0 NSEL1 NSEL2 RSTN NODE WIN DIVCLK STATE0 STATE1 STATE2 VDD VSS
X1 CLK NSEL0 NSEL1 NSEL2 RSTN NODE WIN DIVCLK STATE0 STATE1 STATE2 VDD VSS counter_beh
.ends counter
.subckt out_buffer IN EN OUT VDD VSS
X1 IN EN OUT VDD VSS out_buffer_beh
.ends out_buffer

* LOOP
.subckt girth_core REF CLKOUT EN INJ TRACK PRESET PD FAST ICP0 ICP1 ICP2
+ BAND0 BAND1 BAND2 BAND3 BAND4 NSEL0 NSEL1 NSEL2 RSTN DIVCLK STATE0 STATE1 STATE2 VDD VSS

Xpulse_gen REF EN INJ VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 PULSE PREF VDD VSS pulse_gen
Xpfd PREF NODE WIN EN UP UPB DN DNB VDD VSS pfd
Xcharge_pump UP UPB DN DNB IREF CPOUT VDD VSS charge_pump
Xloop_filter CPOUT VCTRL TRACK PRESET VPRE VSS loop_filter
Xbias VCTRL PD FAST ICP0 ICP1 ICP2 VBN VBP IREF VPRE VDD VSS bias
Xring_osc VBN VBP BAND0 BAND1 BAND2 BAND3 BAND4 PULSE EN NODE CLK VDD VSS ring_osc
Xtspc_div2 CLK RSTN Q QB VDD VSS tspc_div2
Xcounter Q NSEL0 NSEL1 NSEL2 RSTN NODE WIN DIVCLK STATE0 STATE1 STATE2 VDD VSS counter
Xout_buffer CLK EN CLKOUT VDD VSS out_buffer

* wire loads between blocks
Cw_ref REF VSS {1f*cscale*wirescale}
Cw_pulse PULSE VSS {1f*cscale*wirescale}
Cw_pref PREF VSS {1f*cscale*wirescale}
Cw_node NODE VSS {1f*cscale*wirescale}
Cw_clk CLK VSS {1f*cscale*wirescale}
Cw_q Q VSS {1f*cscale*wirescale}
Cw_qb QB VSS {1f*cscale*wirescale}
Cw_win WIN VSS {1f*cscale*wirescale}
Cw_up UP VSS {1f*cscale*wirescale}
Cw_upb UPB VSS {1f*cscale*wirescale}
Cw_dn DN VSS {1f*cscale*wirescale}
Cw_dnb DNB VSS {1f*cscale*wirescale}
Cw_cpout CPOUT VSS {1f*cscale*wirescale}
Cw_vctrl VCTRL VSS {1f*cscale*wirescale}
Cw_vbn VBN VSS {1f*cscale*wirescale}
Cw_vbp VBP VSS {1f*cscale*wirescale}
Cw_iref IREF VSS {1f*cscale*wirescale}
Cw_vpre VPRE VSS {1f*cscale*wirescale}
Cw_clkout CLKOUT VSS {1f*cscale*wirescale}
Cw_divclk DIVCLK VSS {1f*cscale*wirescale}
Cw_state0 STATE0 VSS {1f*cscale*wirescale}
Cw_state1 STATE1 VSS {1f*cscale*wirescale}
Cw_state2 STATE2 VSS {1f*cscale*wirescale}
Cw_en EN VSS {1f*cscale*wirescale}
Cw_inj INJ VSS {1f*cscale*wirescale}
Cw_track TRACK VSS {1f*cscale*wirescale}
Cw_preset PRESET VSS {1f*cscale*wirescale}
Cw_pd PD VSS {1f*cscale*wirescale}
Cw_fast FAST VSS {1f*cscale*wirescale}
Cw_icp0 ICP0 VSS {1f*cscale*wirescale}
Cw_icp1 ICP1 VSS {1f*cscale*wirescale}
Cw_icp2 ICP2 VSS {1f*cscale*wirescale}
Cw_band0 BAND0 VSS {1f*cscale*wirescale}
Cw_band1 BAND1 VSS {1f*cscale*wirescale}
Cw_band2 BAND2 VSS {1f*cscale*wirescale}
Cw_band3 BAND3 VSS {1f*cscale*wirescale}
Cw_band4 BAND4 VSS {1f*cscale*wirescale}
Cw_nsel0 NSEL0 VSS {1f*cscale*wirescale}
Cw_nsel1 NSEL1 VSS {1f*cscale*wirescale}
Cw_nsel2 NSEL2 VSS {1f*cscale*wirescale}
Cw_rstn RSTN VSS {1f*cscale*wirescale}
.ends girth_core

* BENCH
* tfirst puts the first PREF on a NODE rise of the preset ring, and trelease starts the counter so
* that its first window holds that rise. Both follow from the ring's starting phase.
.param tmax=2p tref=4n nsettle=16 nafter=64 tstep={0.2/6.0g} tfirst=5.0143n trelease=1.4n
.csparam nsettle={nsettle}
.csparam nafter={nafter}
.csparam tref={tref}
.csparam tfirst={tfirst}

Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vrstn rstn 0 pwl(0 0 {trelease} 0 {trelease + 20p} {vdd})

* reference with a phase step of 0.2 output periods after nsettle cycles
Vref_early refmid 0 pulse(0 {vdd} {tfirst} 15p 15p {tref/2 - 15p} {tref} {nsettle})
Vref_late refsrc refmid pulse(0 {vdd} {tfirst + nsettle*tref + tstep} 15p 15p {tref/2 - 15p} {tref})
Rref refsrc ref 1k

* BAND 22, NSEL 4 and ICP 4 for N = 24
Xcore ref clkout high high high low low low low low high
+ low high high low high low low high rstn divclk state0 state1 state2 vdd 0 girth_core
Cload clkout 0 50f

.ic v(xcore.vctrl)=0.325
.tran {tmax} {(nsettle + nafter)*tref + tfirst} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
rusage cputime

* an aborted transient can still exit 0
let t_final = time[length(time) - 1]
let t_wanted = tfirst + (nsettle + nafter)*tref
if t_final < t_wanted - 1p
  echo "transient stopped at $&t_final s"
  quit 1
end

* TIMING ERROR PER CYCLE
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2
let ncycles = nsettle + nafter
let error = vector(ncycles)*0
let vctrl = vector(ncycles)*0
let cycle = 0
while cycle < ncycles
  let rise = cycle + 1
  meas tran pref_rise when v(xcore.pref)=$&half rise=$&rise
  let look = pref_rise - tref/(2*24)
  meas tran delay trig v(xcore.pref) val=$&half rise=$&rise targ v(xcore.node) val=$&half rise=1 td=$&look
  let error[cycle] = delay
  meas tran vctrl_now find v(xcore.vctrl) at=$&pref_rise
  let vctrl[cycle] = vctrl_now
  let cycle = cycle + 1
end

* LOCK OVER THE LAST 64 CYCLES
let t_last = tfirst + (ncycles - 64)*tref - tref/2
let t_end = t_last + 64*tref
let nodehigh = v(xcore.node) gt half
let dnhigh = v(xcore.dn) gt half
let last = length(nodehigh) - 1
let before_last = last - 1
let span = (time ge t_last) and (time lt t_end)
let node_rises = mean((nodehigh[1,$&last] - nodehigh[0,$&before_last] gt 0.5) and span[1,$&last])*last
let dn_rises = mean((dnhigh[1,$&last] - dnhigh[0,$&before_last] gt 0.5) and span[1,$&last])*last
let tail = error[ncycles-32,ncycles-1]
let worst_tail = vecmax(abs(tail))
let locked = (node_rises eq 64*24) and (dn_rises eq 64) and (worst_tail lt 10p)

* STEP RESPONSE AND DRIFT
let step_first = error[nsettle]
let settled = mean(tail)
let before = error[nsettle-16,nsettle-1]
let t_a = tfirst + (nsettle - 8)*tref
let t_b = tfirst + nsettle*tref
let t_c = tfirst + (ncycles - 8)*tref
let t_d = tfirst + ncycles*tref
meas tran vctrl_before avg v(xcore.vctrl) from=$&t_a to=$&t_b
meas tran vctrl_after avg v(xcore.vctrl) from=$&t_c to=$&t_d
let drift_mv_per_us = (vctrl_after - vctrl_before)/((ncycles - nsettle)*tref)*1e-3
let before_ps = mean(before)*1e12
let step_first_ps = step_first*1e12
let settled_ps = settled*1e12
let worst_ps = worst_tail*1e12

echo "node_rises_last64 = $&node_rises"
echo "window_rises_last64 = $&dn_rises"
echo "locked = $&locked"
echo "error_before_step_ps = $&before_ps"
echo "step_error_first_ps = $&step_first_ps"
echo "settled_error_ps = $&settled_ps"
echo "worst_settled_error_ps = $&worst_ps"
echo "vctrl_v = $&vctrl_after"
echo "vctrl_drift_mv_per_us = $&drift_mv_per_us"

* PER-CYCLE RECORD
set tranplot = $curplot
setplot new
let count = {$tranplot}.ncycles
let cycle = vector(count)
let error_ps = {$tranplot}.error*1e12
let vctrl_v = {$tranplot}.vctrl
setscale cycle
wrdata loop_behavioural_cycles.txt error_ps vctrl_v
.endc
.end
