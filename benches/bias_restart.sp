girth-lock bias restart after power-down, with the ring and its loads
.include $ROOT/spice/globals.sp

.param tfall=10n

* KIT INVERTER FOR LOADS AND DRIVERS
.subckt load_inv A Y VDD VSS nn=3 np=3
N1 Y A VDD VDD pmos_rvt l=20n nfin={np}
N2 Y A VSS VSS nmos_rvt l=20n nfin={nn}
C1 Y VSS {0.5f*cscale*wirescale}
.ends

* SUPPLIES
Vring vddr 0 pwl(0 0 100p {vdd})
Vbias vddb 0 pwl(0 0 100p {vdd})
Vbuf vddo 0 pwl(0 0 100p {vdd})
Vaux vdda 0 pwl(0 0 100p {vdd})

* CONTROLS
* PD is high from the supply ramp on and falls at tfall. The ring is enabled throughout, so
* it stops while the bias is down and runs again as soon as the bias returns.
Vctrl vctrl_src 0 0.325
Rctrl vctrl_src vctrl 1k
Vpd pd_src 0 pwl(0 0 100p {vdd} {tfall} {vdd} {tfall+15p} 0)
Xpd1 pd_src pd_b vdda 0 load_inv nn=2 np=2
Xpd2 pd_b pd vdda 0 load_inv nn=2 np=3
Vfast fast 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 pwl(0 0 100p {vdd})
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 pwl(0 0 100p {vdd})
Vband4 band4 0 pwl(0 0 100p {vdd})
Ven en_src 0 pwl(0 0 150p 0 165p {vdd})
Xen1 en_src en_b vdda 0 load_inv nn=2 np=2
Xen2 en_b en vdda 0 load_inv nn=4 np=6
Vpulse pulse_src 0 0
Xpl1 pulse_src pulse_b vdda 0 load_inv nn=2 np=3
Xpl2 pulse_b pulse vdda 0 load_inv nn=4 np=6

* DEVICE UNDER TEST
Xbias vctrl pd fast icp0 icp1 icp2 vbn vbp iref vpre vddb 0 bias
Xring vbn vbp band0 band1 band2 band3 band4 pulse en node clk vddr 0 ring_osc
Xbuf clk en out vddo 0 out_buffer
Niref iref iref iref_switch 0 nmos_rvt l=80n nfin=12
Niref_switch iref_switch vdda 0 0 nmos_rvt l=20n nfin=4

* LOADS
* The divider and the counter are held in reset, as in the ring bench.
Vdiv vddd 0 pwl(0 0 100p {vdd})
Vrstn rstn 0 0
Vnsel0 nsel0 0 0
Vnsel1 nsel1 0 0
Vnsel2 nsel2 0 pwl(0 0 100p {vdd})
Vpref pref 0 0
Xdiv clk rstn half halfb vddd 0 tspc_div2
Xcount half nsel0 nsel1 nsel2 rstn node win divclk state0 state1 state2 vddd 0 counter
Xpfd pref node win en up upb dn dnb vddd 0 pfd
Ctree out 0 {50f*cscale}

* WIRES BETWEEN BLOCKS
Cw_vctrl vctrl 0 {1f*cscale*wirescale}
Cw_pd pd 0 {1f*cscale*wirescale}
Cw_vbn vbn 0 {1f*cscale*wirescale}
Cw_vbp vbp 0 {1f*cscale*wirescale}
Cw_iref iref 0 {1f*cscale*wirescale}
Cw_vpre vpre 0 {1f*cscale*wirescale}
Cw_pulse pulse 0 {1f*cscale*wirescale}
Cw_en en 0 {1f*cscale*wirescale}
Cw_node node 0 {1f*cscale*wirescale}
Cw_clk clk 0 {1f*cscale*wirescale}
Cw_out out 0 {1f*cscale*wirescale}
Cw_half half 0 {1f*cscale*wirescale}
Cw_halfb halfb 0 {1f*cscale*wirescale}
Cw_win win 0 {1f*cscale*wirescale}
Cw_up up 0 {1f*cscale*wirescale}
Cw_dn dn 0 {1f*cscale*wirescale}

.options method=trap

.control
set noaskquit
* The run ends 16 ns after PD falls. Its stop time is 1 ps off the 2 ps step grid, because at
* 32 ns, on the grid, every run stalled on the sliver left before the stop time.
tran 2p 26.101n 0 2p uic
let tlast = time[length(time) - 1]
if tlast < 26.1e-9
  echo "restart bench: transient stopped at $&tlast"
  quit 1
end

* WAVEFORMS
* The restart error and the draw while PD is high are taken from these by the post script.
set wr_singlescale
set wr_vecnames
wrdata restart.txt v(node) v(pd) i(vbias)

* CPU TIME
* ngspice keeps no CPU time in a vector, so the process time is read back from ps
echo cpu time > cpu_time.ctl
echo .control >> cpu_time.ctl
shell grep PPid /proc/self/status | cut -f2 | xargs -I% grep PPid /proc/%/status | cut -f2 | xargs -I% ps h -o times -p % | xargs echo let cpu_time = | dd of=cpu_time.ctl oflag=append conv=notrunc status=none
echo .endc >> cpu_time.ctl
source cpu_time.ctl
echo "cpu_s = $&cpu_time"
quit 0
.endc
.end
